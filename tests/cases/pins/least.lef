# One pin short among many (tests/test_pins.sh, section 5), on the tech LEF's tracks (Metal2
# x = k 0.48, Metal1 y = k 0.42) and its Via1 (Metal1 enclosure 0.29 x 0.21): three signal pins
# per cell, A on y 1.68, B on 2.52, Y on 3.36, each a Metal1 bar 0.21 high giving
#   1 point:  x 0.815 .. 1.105 (0.96)
#   2 points: x 0.815 .. 1.585 (0.96, 1.44)
#   3 points: x 0.335 .. 1.585 (0.48, 0.96, 1.44)
# points of A B Y:  many_ok 3 2 3; least_first 1 3 2; least_mid 3 1 2; least_last 2 3 1
#                   first2 2 3 3;  mid2 3 2 3;        last2 3 3 2
# The cells with a 1-point pin fail at 2, on that pin only; the others pass.
VERSION 5.7 ;
MACRO many_ok
  SIZE 2.40 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 1.585 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.415 1.585 2.625 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 3.255 1.585 3.465 ;
    END
  END Y
END many_ok
MACRO least_first
  SIZE 2.40 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.105 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.415 1.585 2.625 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 3.255 1.585 3.465 ;
    END
  END Y
END least_first
MACRO least_mid
  SIZE 2.40 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 1.585 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.415 1.105 2.625 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 3.255 1.585 3.465 ;
    END
  END Y
END least_mid
MACRO least_last
  SIZE 2.40 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.585 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.415 1.585 2.625 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 3.255 1.105 3.465 ;
    END
  END Y
END least_last
MACRO first2
  SIZE 2.40 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.585 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.415 1.585 2.625 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 3.255 1.585 3.465 ;
    END
  END Y
END first2
MACRO mid2
  SIZE 2.40 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 1.585 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.415 1.585 2.625 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 3.255 1.585 3.465 ;
    END
  END Y
END mid2
MACRO last2
  SIZE 2.40 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 1.585 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.415 1.585 2.625 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 3.255 1.585 3.465 ;
    END
  END Y
END last2
END LIBRARY
