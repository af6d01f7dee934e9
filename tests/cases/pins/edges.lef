# Edge cases of the pin access count (tests/test_pins.sh), on the tech LEF's tracks (Metal2
# x = k 0.48, Metal1 y = k 0.42) and its Via1 (Metal1 enclosure 0.29 x 0.21 either way):
#   one_point:  a Metal1 bar 0.29 x 0.21 centred on (0.96, 1.68): one point      -> fails at 2
#   two_points: the bar 0.77 long, centred on (1.20, 1.68): points 0.96 and 1.44 -> passes
#   two_blocked: the same bar with Metal2 OBS 0.20 um (under the 0.21 space) right of the
#                narrower Metal2 pad a via at 1.44 has (x 1.34 .. 1.54): one point -> fails
#   two_spaced:  the OBS exactly 0.21 um from that pad: two points                -> passes
#   two_short:   the bar 1 nm short at its right end: the via at 1.44 overhangs  -> fails
VERSION 5.7 ;
MACRO one_point
  SIZE 2.40 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.105 1.785 ;
    END
  END A
END one_point
MACRO two_points
  SIZE 2.40 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.585 1.785 ;
    END
  END A
END two_points
MACRO two_blocked
  SIZE 2.40 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.585 1.785 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 1.74 1.2 1.94 2.2 ;
  END
END two_blocked
MACRO two_spaced
  SIZE 2.40 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.585 1.785 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 1.75 1.2 1.95 2.2 ;
  END
END two_spaced
MACRO two_short
  SIZE 2.40 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.584 1.785 ;
    END
  END A
END two_short
END LIBRARY
