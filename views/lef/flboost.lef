# flboost library LEF: written by layout/make_lef.sh from the Magic layout; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Double-height site: two kit CoreSite rows (0.48 x 3.78), VSS - VDD - VSS.
SITE FlDoubleSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END FlDoubleSite

MACRO fl_bufrc_plain_4
  CLASS CORE ;
  FOREIGN fl_bufrc_plain_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.680 5.600 1.060 6.120 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.413600 ;
    PORT
      LAYER Metal1 ;
        RECT 1.280 1.710 1.540 3.105 ;
        RECT 2.300 1.710 2.560 3.105 ;
        RECT 1.280 1.450 2.560 1.710 ;
        RECT 1.280 0.660 1.540 1.450 ;
        RECT 2.300 0.660 2.560 1.450 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.740 4.000 1.000 5.395 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 0.770 2.165 1.030 3.560 ;
        RECT 1.790 2.165 2.050 3.560 ;
        RECT 2.810 2.165 3.070 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.770 0.220 1.030 1.260 ;
        RECT 1.790 0.220 2.050 1.260 ;
        RECT 2.810 0.220 3.070 1.260 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 3.840 7.780 ;
        RECT 0.740 6.300 1.000 7.340 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.250 4.380 1.510 6.900 ;
        RECT 1.250 4.220 2.815 4.380 ;
  END
END fl_bufrc_plain_4

MACRO fl_tap
  CLASS CORE WELLTAP ;
  FOREIGN fl_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 4.000 0.850 5.450 ;
        RECT 0.000 3.560 1.440 4.000 ;
        RECT 0.590 2.110 0.850 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 0.220 0.850 1.195 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.440 7.780 ;
        RECT 0.590 6.365 0.850 7.340 ;
    END
  END VSS
END fl_tap

MACRO fl_fill_1
  CLASS CORE SPACER ;
  FOREIGN fl_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.480 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 0.480 7.780 ;
    END
  END VSS
END fl_fill_1

MACRO fl_fill_2
  CLASS CORE SPACER ;
  FOREIGN fl_fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 0.960 7.780 ;
    END
  END VSS
END fl_fill_2

END LIBRARY
