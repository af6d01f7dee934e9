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

MACRO fl_tiehi
  CLASS CORE TIEHIGH ;
  FOREIGN fl_tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.380800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 5.775 1.140 5.985 ;
        RECT 0.895 4.360 1.055 5.775 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 4.000 0.545 5.300 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 0.220 0.545 1.370 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.440 7.780 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.590 1.600 1.055 1.760 ;
        RECT 0.895 0.770 1.055 1.600 ;
  END
END fl_tiehi

MACRO fl_tielo
  CLASS CORE TIELOW ;
  FOREIGN fl_tielo ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.251600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 5.985 1.055 6.790 ;
        RECT 0.300 5.775 1.140 5.985 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
        RECT 0.385 2.080 0.545 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.440 7.780 ;
        RECT 0.385 6.190 0.545 7.340 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.895 1.760 1.055 2.340 ;
        RECT 0.590 1.600 1.055 1.760 ;
  END
END fl_tielo

MACRO fl_inv_1
  CLASS CORE ;
  FOREIGN fl_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 4.515 1.140 4.725 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 1.785 1.055 3.200 ;
        RECT 0.300 1.575 1.140 1.785 ;
        RECT 0.895 0.770 1.055 1.575 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
        RECT 0.385 2.260 0.545 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 0.220 0.545 1.370 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.440 7.780 ;
    END
  END VSS
END fl_inv_1

MACRO fl_bufrc_ee_4
  CLASS CORE ;
  FOREIGN fl_bufrc_ee_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.480 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.972400 ;
    PORT
      LAYER Metal1 ;
        RECT 8.990 1.570 10.225 1.830 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.413600 ;
    PORT
      LAYER Metal1 ;
        RECT 5.855 1.810 6.115 3.105 ;
        RECT 6.875 1.810 7.135 3.105 ;
        RECT 5.855 1.550 7.135 1.810 ;
        RECT 5.855 0.660 6.115 1.550 ;
        RECT 6.875 0.660 7.135 1.550 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 6.250 4.000 6.510 5.395 ;
        RECT 10.040 4.000 10.300 5.465 ;
        RECT 0.000 3.560 12.480 4.000 ;
        RECT 5.345 2.165 5.605 3.560 ;
        RECT 6.365 2.165 6.625 3.560 ;
        RECT 7.385 2.165 7.645 3.560 ;
        RECT 7.970 2.165 8.230 3.560 ;
        RECT 8.990 2.165 9.250 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 5.345 0.220 5.605 1.260 ;
        RECT 6.365 0.220 6.625 1.260 ;
        RECT 7.385 0.220 7.645 1.260 ;
        RECT 7.970 0.220 8.230 1.260 ;
        RECT 8.990 0.220 9.250 1.260 ;
        RECT 0.000 -0.220 12.480 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 12.480 7.780 ;
        RECT 4.690 6.250 4.950 7.340 ;
        RECT 8.480 6.300 8.740 7.340 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 5.200 6.860 6.510 7.120 ;
        RECT 5.200 6.250 5.460 6.860 ;
        RECT 5.710 6.070 5.970 6.510 ;
        RECT 4.945 5.910 5.970 6.070 ;
        RECT 5.710 5.205 5.970 5.910 ;
        RECT 6.250 5.780 6.510 6.860 ;
        RECT 6.760 4.380 7.020 6.510 ;
        RECT 7.970 4.380 8.230 6.900 ;
        RECT 8.480 4.860 8.740 6.080 ;
        RECT 9.020 5.810 9.280 6.510 ;
        RECT 9.020 5.650 10.045 5.810 ;
        RECT 9.020 5.205 9.280 5.650 ;
        RECT 9.530 4.860 9.790 5.465 ;
        RECT 8.480 4.600 9.790 4.860 ;
        RECT 6.760 4.220 7.390 4.380 ;
        RECT 7.670 4.220 8.230 4.380 ;
        RECT 8.480 0.450 8.740 3.105 ;
      LAYER Metal2 ;
        RECT 6.180 5.730 6.580 6.130 ;
        RECT 8.410 5.730 8.810 6.130 ;
        RECT 8.410 0.400 8.810 0.800 ;
      LAYER Metal3 ;
        RECT 6.180 5.730 6.580 6.130 ;
        RECT 8.410 5.730 8.810 6.130 ;
        RECT 8.410 0.400 8.810 0.800 ;
      LAYER Metal4 ;
        RECT 6.180 6.450 6.580 6.750 ;
        RECT 6.230 6.130 6.530 6.450 ;
        RECT 6.180 5.730 6.580 6.130 ;
        RECT 8.410 5.730 8.810 6.130 ;
        RECT 8.410 0.750 8.810 0.800 ;
        RECT 6.600 0.480 8.810 0.750 ;
        RECT 6.550 0.400 8.810 0.480 ;
        RECT 6.550 0.180 8.760 0.400 ;
      LAYER Metal5 ;
        RECT 0.180 5.450 5.780 5.850 ;
        RECT 6.070 5.780 6.690 6.750 ;
        RECT 8.460 5.780 9.790 6.400 ;
        RECT 0.180 0.180 12.260 5.450 ;
      LAYER TopMetal1 ;
        RECT 0.180 3.660 3.560 5.850 ;
      LAYER TopMetal1 ;
        RECT 3.560 3.660 7.010 6.720 ;
      LAYER TopMetal1 ;
        RECT 7.010 3.660 8.660 5.450 ;
        RECT 0.180 3.260 8.660 3.660 ;
      LAYER TopMetal1 ;
        RECT 8.660 3.260 10.300 6.720 ;
      LAYER TopMetal1 ;
        RECT 10.300 3.260 12.260 5.450 ;
        RECT 0.180 0.250 12.260 3.260 ;
  END
END fl_bufrc_ee_4

MACRO fl_bufrc_ee_8
  CLASS CORE ;
  FOREIGN fl_bufrc_ee_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.788800 ;
    PORT
      LAYER Metal1 ;
        RECT 9.530 1.570 10.705 1.830 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.827200 ;
    PORT
      LAYER Metal1 ;
        RECT 3.335 1.810 3.595 3.105 ;
        RECT 4.355 1.810 4.615 3.105 ;
        RECT 5.375 1.810 5.635 3.105 ;
        RECT 6.395 1.810 6.655 3.105 ;
        RECT 3.335 1.550 6.655 1.810 ;
        RECT 3.335 0.660 3.595 1.550 ;
        RECT 4.355 0.660 4.615 1.550 ;
        RECT 5.375 0.660 5.635 1.550 ;
        RECT 6.395 0.660 6.655 1.550 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 3.190 4.000 3.450 5.395 ;
        RECT 5.770 4.000 6.030 5.395 ;
        RECT 9.560 4.000 9.820 5.390 ;
        RECT 11.600 4.000 11.860 5.390 ;
        RECT 0.000 3.560 13.920 4.000 ;
        RECT 2.825 2.165 3.085 3.560 ;
        RECT 3.845 2.165 4.105 3.560 ;
        RECT 4.865 2.165 5.125 3.560 ;
        RECT 5.885 2.165 6.145 3.560 ;
        RECT 6.905 2.165 7.165 3.560 ;
        RECT 7.490 2.165 7.750 3.560 ;
        RECT 8.510 2.165 8.770 3.560 ;
        RECT 9.530 2.165 9.790 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 2.825 0.220 3.085 1.260 ;
        RECT 3.845 0.220 4.105 1.260 ;
        RECT 4.865 0.220 5.125 1.260 ;
        RECT 5.885 0.220 6.145 1.260 ;
        RECT 6.905 0.220 7.165 1.260 ;
        RECT 7.490 0.220 7.750 1.260 ;
        RECT 8.510 0.220 8.770 1.260 ;
        RECT 9.530 0.220 9.790 1.260 ;
        RECT 0.000 -0.220 13.920 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 13.920 7.780 ;
        RECT 2.170 6.250 2.430 7.340 ;
        RECT 4.210 6.250 4.470 7.340 ;
        RECT 8.000 6.300 8.260 7.340 ;
        RECT 10.580 6.300 10.840 7.340 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 3.190 7.120 3.450 7.140 ;
        RECT 5.770 7.120 6.030 7.140 ;
        RECT 2.680 6.860 3.450 7.120 ;
        RECT 2.680 6.250 2.940 6.860 ;
        RECT 3.190 6.250 3.450 6.860 ;
        RECT 4.720 6.860 6.030 7.120 ;
        RECT 2.425 6.065 2.685 6.070 ;
        RECT 2.330 5.855 2.780 6.065 ;
        RECT 3.700 4.455 3.960 6.510 ;
        RECT 4.720 6.250 4.980 6.860 ;
        RECT 5.230 6.070 5.490 6.510 ;
        RECT 5.770 6.250 6.030 6.860 ;
        RECT 4.465 6.065 5.490 6.070 ;
        RECT 4.370 5.910 5.490 6.065 ;
        RECT 4.370 5.855 4.820 5.910 ;
        RECT 5.230 5.205 5.490 5.910 ;
        RECT 6.280 4.380 6.540 6.510 ;
        RECT 7.490 4.380 7.750 6.900 ;
        RECT 8.540 5.810 8.800 6.510 ;
        RECT 9.210 5.810 9.660 5.865 ;
        RECT 8.540 5.655 9.660 5.810 ;
        RECT 8.540 5.650 9.565 5.655 ;
        RECT 8.000 4.860 8.260 5.415 ;
        RECT 8.540 5.205 8.800 5.650 ;
        RECT 9.050 4.860 9.310 5.390 ;
        RECT 10.070 5.155 10.330 6.900 ;
        RECT 11.250 5.655 11.700 5.865 ;
        RECT 11.345 5.650 11.605 5.655 ;
        RECT 8.000 4.600 9.310 4.860 ;
        RECT 10.580 4.860 10.840 5.415 ;
        RECT 11.090 4.860 11.350 5.390 ;
        RECT 10.580 4.600 11.350 4.860 ;
        RECT 8.000 4.580 8.260 4.600 ;
        RECT 10.580 4.580 10.840 4.600 ;
        RECT 6.280 4.220 6.910 4.380 ;
        RECT 7.190 4.220 7.750 4.380 ;
        RECT 8.000 1.730 8.260 3.105 ;
        RECT 9.020 1.730 9.280 3.105 ;
        RECT 8.000 1.470 9.280 1.730 ;
        RECT 8.000 0.450 8.260 1.470 ;
        RECT 9.020 0.660 9.280 1.470 ;
      LAYER Metal2 ;
        RECT 3.170 6.860 6.050 7.120 ;
        RECT 7.470 6.470 10.350 6.730 ;
        RECT 2.405 5.830 4.745 6.090 ;
        RECT 9.285 5.630 11.625 5.890 ;
        RECT 3.680 4.570 6.560 4.830 ;
        RECT 7.980 4.600 10.860 4.860 ;
        RECT 7.930 0.400 8.330 0.800 ;
      LAYER Metal3 ;
        RECT 5.650 6.790 6.050 7.190 ;
        RECT 7.980 4.530 8.380 4.930 ;
        RECT 7.930 0.400 8.330 0.800 ;
      LAYER Metal4 ;
        RECT 5.650 2.350 6.050 7.190 ;
        RECT 7.120 5.210 8.380 5.610 ;
        RECT 7.980 4.530 8.380 5.210 ;
        RECT 5.650 1.950 7.520 2.350 ;
        RECT 7.930 0.750 8.330 0.800 ;
        RECT 7.560 0.480 8.330 0.750 ;
        RECT 7.510 0.400 8.330 0.480 ;
        RECT 7.510 0.180 8.280 0.400 ;
      LAYER Metal5 ;
        RECT 0.120 1.090 6.620 7.440 ;
        RECT 7.010 5.260 7.630 6.230 ;
        RECT 7.010 1.330 7.630 2.300 ;
        RECT 8.020 1.090 13.770 7.440 ;
        RECT 0.120 0.120 13.770 1.090 ;
      LAYER TopMetal1 ;
        RECT 0.120 6.740 13.770 7.440 ;
        RECT 0.120 5.100 6.690 6.740 ;
      LAYER TopMetal1 ;
        RECT 6.690 5.100 10.210 6.740 ;
      LAYER TopMetal1 ;
        RECT 10.210 5.100 13.770 6.740 ;
        RECT 0.120 2.460 13.770 5.100 ;
        RECT 0.120 0.820 4.430 2.460 ;
      LAYER TopMetal1 ;
        RECT 4.430 0.820 7.950 2.460 ;
      LAYER TopMetal1 ;
        RECT 7.950 0.820 13.770 2.460 ;
        RECT 0.120 0.120 13.770 0.820 ;
  END
END fl_bufrc_ee_8

MACRO fl_bufrc_ee_16
  CLASS CORE ;
  FOREIGN fl_bufrc_ee_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.520 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.421600 ;
    PORT
      LAYER Metal1 ;
        RECT 16.370 1.570 17.425 1.830 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.654400 ;
    PORT
      LAYER Metal1 ;
        RECT 4.055 1.810 4.315 3.105 ;
        RECT 5.075 1.810 5.335 3.105 ;
        RECT 6.095 1.810 6.355 3.105 ;
        RECT 7.115 1.810 7.375 3.105 ;
        RECT 8.135 1.810 8.395 3.105 ;
        RECT 9.155 1.810 9.415 3.105 ;
        RECT 10.175 1.810 10.435 3.105 ;
        RECT 11.195 1.810 11.455 3.105 ;
        RECT 4.055 1.550 11.455 1.810 ;
        RECT 4.055 0.660 4.315 1.550 ;
        RECT 5.075 0.660 5.335 1.550 ;
        RECT 6.095 0.660 6.355 1.550 ;
        RECT 7.115 0.660 7.375 1.550 ;
        RECT 8.135 0.660 8.395 1.550 ;
        RECT 9.155 0.660 9.415 1.550 ;
        RECT 10.175 0.660 10.435 1.550 ;
        RECT 11.195 0.660 11.455 1.550 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 3.910 4.000 4.170 5.395 ;
        RECT 5.950 4.000 6.210 5.395 ;
        RECT 7.990 4.000 8.250 5.395 ;
        RECT 10.570 4.000 10.830 5.395 ;
        RECT 14.360 4.000 14.620 5.390 ;
        RECT 16.400 4.000 16.660 5.390 ;
        RECT 18.440 4.000 18.700 5.390 ;
        RECT 20.480 4.000 20.740 5.390 ;
        RECT 0.000 3.560 23.520 4.000 ;
        RECT 3.545 2.165 3.805 3.560 ;
        RECT 4.565 2.165 4.825 3.560 ;
        RECT 5.585 2.165 5.845 3.560 ;
        RECT 6.605 2.165 6.865 3.560 ;
        RECT 7.625 2.165 7.885 3.560 ;
        RECT 8.645 2.165 8.905 3.560 ;
        RECT 9.665 2.165 9.925 3.560 ;
        RECT 10.685 2.165 10.945 3.560 ;
        RECT 11.705 2.165 11.965 3.560 ;
        RECT 12.290 2.165 12.550 3.560 ;
        RECT 13.310 2.165 13.570 3.560 ;
        RECT 14.330 2.165 14.590 3.560 ;
        RECT 15.350 2.165 15.610 3.560 ;
        RECT 16.370 2.165 16.630 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 3.545 0.220 3.805 1.260 ;
        RECT 4.565 0.220 4.825 1.260 ;
        RECT 5.585 0.220 5.845 1.260 ;
        RECT 6.605 0.220 6.865 1.260 ;
        RECT 7.625 0.220 7.885 1.260 ;
        RECT 8.645 0.220 8.905 1.260 ;
        RECT 9.665 0.220 9.925 1.260 ;
        RECT 10.685 0.220 10.945 1.260 ;
        RECT 11.705 0.220 11.965 1.260 ;
        RECT 12.290 0.220 12.550 1.260 ;
        RECT 13.310 0.220 13.570 1.260 ;
        RECT 14.330 0.220 14.590 1.260 ;
        RECT 15.350 0.220 15.610 1.260 ;
        RECT 16.370 0.220 16.630 1.260 ;
        RECT 0.000 -0.220 23.520 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 23.520 7.780 ;
        RECT 2.890 6.250 3.150 7.340 ;
        RECT 4.930 6.250 5.190 7.340 ;
        RECT 6.970 6.250 7.230 7.340 ;
        RECT 9.010 6.250 9.270 7.340 ;
        RECT 12.800 6.300 13.060 7.340 ;
        RECT 15.380 6.300 15.640 7.340 ;
        RECT 17.420 6.300 17.680 7.340 ;
        RECT 19.460 6.300 19.720 7.340 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 3.910 7.120 4.170 7.140 ;
        RECT 5.950 7.120 6.210 7.140 ;
        RECT 7.990 7.120 8.250 7.140 ;
        RECT 10.570 7.120 10.830 7.140 ;
        RECT 3.400 6.860 4.170 7.120 ;
        RECT 3.400 6.250 3.660 6.860 ;
        RECT 3.910 6.250 4.170 6.860 ;
        RECT 5.440 6.860 6.210 7.120 ;
        RECT 3.145 6.065 3.405 6.070 ;
        RECT 3.050 5.855 3.500 6.065 ;
        RECT 4.420 4.455 4.680 6.510 ;
        RECT 5.440 6.250 5.700 6.860 ;
        RECT 5.950 6.250 6.210 6.860 ;
        RECT 7.480 6.860 8.250 7.120 ;
        RECT 5.185 6.065 5.445 6.070 ;
        RECT 5.090 5.855 5.540 6.065 ;
        RECT 6.460 4.455 6.720 6.510 ;
        RECT 7.480 6.250 7.740 6.860 ;
        RECT 7.990 6.250 8.250 6.860 ;
        RECT 9.520 6.860 10.830 7.120 ;
        RECT 7.225 6.065 7.485 6.070 ;
        RECT 7.130 5.855 7.580 6.065 ;
        RECT 8.500 4.455 8.760 6.510 ;
        RECT 9.520 6.250 9.780 6.860 ;
        RECT 10.030 6.070 10.290 6.510 ;
        RECT 10.570 6.250 10.830 6.860 ;
        RECT 9.265 6.065 10.290 6.070 ;
        RECT 9.170 5.910 10.290 6.065 ;
        RECT 9.170 5.855 9.620 5.910 ;
        RECT 10.030 5.205 10.290 5.910 ;
        RECT 11.080 4.380 11.340 6.510 ;
        RECT 12.290 4.380 12.550 6.900 ;
        RECT 13.340 5.810 13.600 6.510 ;
        RECT 14.010 5.810 14.460 5.865 ;
        RECT 13.340 5.655 14.460 5.810 ;
        RECT 13.340 5.650 14.365 5.655 ;
        RECT 12.800 4.860 13.060 5.415 ;
        RECT 13.340 5.205 13.600 5.650 ;
        RECT 13.850 4.860 14.110 5.390 ;
        RECT 14.870 5.155 15.130 6.900 ;
        RECT 16.050 5.655 16.500 5.865 ;
        RECT 16.145 5.650 16.405 5.655 ;
        RECT 12.800 4.600 14.110 4.860 ;
        RECT 15.380 4.860 15.640 5.415 ;
        RECT 15.890 4.860 16.150 5.390 ;
        RECT 16.910 5.155 17.170 6.900 ;
        RECT 18.090 5.655 18.540 5.865 ;
        RECT 18.185 5.650 18.445 5.655 ;
        RECT 15.380 4.600 16.150 4.860 ;
        RECT 17.420 4.860 17.680 5.415 ;
        RECT 17.930 4.860 18.190 5.390 ;
        RECT 18.950 5.155 19.210 6.900 ;
        RECT 20.130 5.655 20.580 5.865 ;
        RECT 20.225 5.650 20.485 5.655 ;
        RECT 17.420 4.600 18.190 4.860 ;
        RECT 19.460 4.860 19.720 5.415 ;
        RECT 19.970 4.860 20.230 5.390 ;
        RECT 19.460 4.600 20.230 4.860 ;
        RECT 12.800 4.580 13.060 4.600 ;
        RECT 15.380 4.580 15.640 4.600 ;
        RECT 17.420 4.580 17.680 4.600 ;
        RECT 19.460 4.580 19.720 4.600 ;
        RECT 11.080 4.220 11.710 4.380 ;
        RECT 11.990 4.220 12.550 4.380 ;
        RECT 12.800 1.730 13.060 3.105 ;
        RECT 13.820 1.730 14.080 3.105 ;
        RECT 14.840 1.730 15.100 3.105 ;
        RECT 15.860 1.730 16.120 3.105 ;
        RECT 12.800 1.470 16.120 1.730 ;
        RECT 12.800 0.450 13.060 1.470 ;
        RECT 13.820 0.660 14.080 1.470 ;
        RECT 14.840 0.660 15.100 1.470 ;
        RECT 15.860 0.660 16.120 1.470 ;
      LAYER Metal2 ;
        RECT 3.890 6.860 10.850 7.120 ;
        RECT 12.270 6.470 19.230 6.730 ;
        RECT 3.125 5.830 9.545 6.090 ;
        RECT 14.085 5.630 20.505 5.890 ;
        RECT 4.400 4.570 11.360 4.830 ;
        RECT 12.780 4.600 19.740 4.860 ;
        RECT 12.730 0.400 13.130 0.800 ;
      LAYER Metal3 ;
        RECT 10.450 6.790 10.850 7.190 ;
        RECT 12.970 4.530 13.370 4.930 ;
        RECT 12.730 0.400 13.130 0.800 ;
      LAYER Metal4 ;
        RECT 10.450 2.350 10.850 7.190 ;
        RECT 12.320 5.210 13.370 5.610 ;
        RECT 12.970 4.530 13.370 5.210 ;
        RECT 10.450 1.950 12.720 2.350 ;
        RECT 12.730 0.480 13.130 0.800 ;
        RECT 12.710 0.400 13.130 0.480 ;
        RECT 12.710 0.180 13.110 0.400 ;
      LAYER Metal5 ;
        RECT 0.120 1.090 11.820 7.440 ;
        RECT 12.210 5.260 12.830 6.230 ;
        RECT 12.210 1.330 12.830 2.300 ;
        RECT 13.220 1.090 23.370 7.440 ;
        RECT 0.120 0.120 23.370 1.090 ;
      LAYER TopMetal1 ;
        RECT 0.120 6.740 23.370 7.440 ;
        RECT 0.120 5.100 11.890 6.740 ;
      LAYER TopMetal1 ;
        RECT 11.890 5.100 15.410 6.740 ;
      LAYER TopMetal1 ;
        RECT 15.410 5.100 23.370 6.740 ;
        RECT 0.120 2.460 23.370 5.100 ;
        RECT 0.120 0.820 9.630 2.460 ;
      LAYER TopMetal1 ;
        RECT 9.630 0.820 13.150 2.460 ;
      LAYER TopMetal1 ;
        RECT 13.150 0.820 23.370 2.460 ;
        RECT 0.120 0.120 23.370 0.820 ;
  END
END fl_bufrc_ee_16

MACRO fl_bufrc_conv_4
  CLASS CORE ;
  FOREIGN fl_bufrc_conv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.480 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.816400 ;
    PORT
      LAYER Metal1 ;
        RECT 8.520 1.570 9.745 1.830 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.413600 ;
    PORT
      LAYER Metal1 ;
        RECT 4.075 1.810 4.335 3.105 ;
        RECT 5.095 1.810 5.355 3.105 ;
        RECT 4.075 1.550 5.355 1.810 ;
        RECT 4.075 0.660 4.335 1.550 ;
        RECT 5.095 0.660 5.355 1.550 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 6.230 4.000 6.490 5.395 ;
        RECT 0.000 3.560 12.480 4.000 ;
        RECT 3.565 2.165 3.825 3.560 ;
        RECT 4.585 2.165 4.845 3.560 ;
        RECT 5.605 2.165 5.865 3.560 ;
        RECT 7.500 2.165 7.760 3.560 ;
        RECT 8.520 2.165 8.780 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 3.565 0.220 3.825 1.260 ;
        RECT 4.585 0.220 4.845 1.260 ;
        RECT 5.605 0.220 5.865 1.260 ;
        RECT 7.500 0.220 7.760 1.260 ;
        RECT 8.520 0.220 8.780 1.260 ;
        RECT 0.000 -0.220 12.480 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 12.480 7.780 ;
        RECT 6.930 6.300 7.190 7.340 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 5.720 4.380 5.980 6.510 ;
        RECT 6.230 5.780 6.490 6.510 ;
        RECT 6.930 5.130 7.190 6.080 ;
        RECT 7.470 4.380 7.730 6.900 ;
        RECT 5.350 4.220 5.980 4.380 ;
        RECT 7.030 4.220 7.730 4.380 ;
        RECT 6.580 1.860 6.840 2.130 ;
        RECT 8.010 1.860 8.270 3.105 ;
        RECT 6.580 1.600 8.270 1.860 ;
        RECT 8.010 0.450 8.270 1.600 ;
      LAYER Metal2 ;
        RECT 6.160 5.730 6.560 6.130 ;
        RECT 6.860 5.730 7.260 6.130 ;
        RECT 7.940 0.400 8.340 0.800 ;
      LAYER Metal3 ;
        RECT 6.160 5.730 6.560 6.130 ;
        RECT 6.860 5.730 7.260 6.130 ;
        RECT 7.940 0.400 8.340 0.800 ;
      LAYER Metal4 ;
        RECT 6.160 6.450 6.560 6.750 ;
        RECT 6.210 6.130 6.510 6.450 ;
        RECT 6.160 5.730 6.560 6.130 ;
        RECT 6.860 5.730 7.260 6.130 ;
        RECT 7.940 0.750 8.340 0.800 ;
        RECT 6.580 0.480 8.340 0.750 ;
        RECT 6.530 0.400 8.340 0.480 ;
        RECT 6.530 0.180 8.290 0.400 ;
      LAYER Metal5 ;
        RECT 0.160 5.450 5.760 5.850 ;
        RECT 6.050 5.780 6.670 6.750 ;
        RECT 6.910 5.780 9.770 6.400 ;
        RECT 0.160 0.180 12.240 5.450 ;
      LAYER TopMetal1 ;
        RECT 0.160 3.660 3.540 5.850 ;
      LAYER TopMetal1 ;
        RECT 3.540 3.660 6.990 6.720 ;
      LAYER TopMetal1 ;
        RECT 6.990 3.660 8.640 5.450 ;
        RECT 0.160 3.260 8.640 3.660 ;
      LAYER TopMetal1 ;
        RECT 8.640 3.260 10.280 6.720 ;
      LAYER TopMetal1 ;
        RECT 10.280 3.260 12.240 5.450 ;
        RECT 0.160 0.250 12.240 3.260 ;
  END
END fl_bufrc_conv_4

MACRO fl_bufrc_conv_8
  CLASS CORE ;
  FOREIGN fl_bufrc_conv_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.480 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.632800 ;
    PORT
      LAYER Metal1 ;
        RECT 10.810 1.570 11.665 1.830 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.827200 ;
    PORT
      LAYER Metal1 ;
        RECT 1.555 1.810 1.815 3.105 ;
        RECT 2.575 1.810 2.835 3.105 ;
        RECT 3.595 1.810 3.855 3.105 ;
        RECT 4.615 1.810 4.875 3.105 ;
        RECT 1.555 1.550 4.875 1.810 ;
        RECT 1.555 0.660 1.815 1.550 ;
        RECT 2.575 0.660 2.835 1.550 ;
        RECT 3.595 0.660 3.855 1.550 ;
        RECT 4.615 0.660 4.875 1.550 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 5.750 4.000 6.010 5.395 ;
        RECT 8.230 4.000 8.490 5.395 ;
        RECT 0.000 3.560 12.480 4.000 ;
        RECT 1.045 2.165 1.305 3.560 ;
        RECT 2.065 2.165 2.325 3.560 ;
        RECT 3.085 2.165 3.345 3.560 ;
        RECT 4.105 2.165 4.365 3.560 ;
        RECT 5.125 2.165 5.385 3.560 ;
        RECT 8.770 2.165 9.030 3.560 ;
        RECT 9.790 2.165 10.050 3.560 ;
        RECT 10.810 2.165 11.070 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.045 0.220 1.305 1.260 ;
        RECT 2.065 0.220 2.325 1.260 ;
        RECT 3.085 0.220 3.345 1.260 ;
        RECT 4.105 0.220 4.365 1.260 ;
        RECT 5.125 0.220 5.385 1.260 ;
        RECT 8.770 0.220 9.030 1.260 ;
        RECT 9.790 0.220 10.050 1.260 ;
        RECT 10.810 0.220 11.070 1.260 ;
        RECT 0.000 -0.220 12.480 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 12.480 7.780 ;
        RECT 6.450 6.300 6.710 7.340 ;
        RECT 7.530 6.300 7.790 7.340 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 5.240 4.380 5.500 6.510 ;
        RECT 5.750 6.200 6.010 6.560 ;
        RECT 6.450 5.105 6.710 5.465 ;
        RECT 6.990 4.380 7.250 6.900 ;
        RECT 8.230 6.200 8.490 6.560 ;
        RECT 7.530 5.105 7.790 5.465 ;
        RECT 8.740 4.455 9.000 6.510 ;
        RECT 4.870 4.220 5.500 4.380 ;
        RECT 6.550 4.220 7.250 4.380 ;
        RECT 6.100 1.860 6.360 2.130 ;
        RECT 7.880 1.860 8.140 2.130 ;
        RECT 9.280 1.860 9.540 3.105 ;
        RECT 6.100 1.730 9.540 1.860 ;
        RECT 10.300 1.730 10.560 3.105 ;
        RECT 6.100 1.600 10.560 1.730 ;
        RECT 9.280 1.470 10.560 1.600 ;
        RECT 9.280 0.450 9.540 1.470 ;
        RECT 10.300 0.660 10.560 1.470 ;
      LAYER Metal2 ;
        RECT 5.730 6.250 8.510 6.510 ;
        RECT 6.430 5.155 7.810 5.415 ;
        RECT 5.220 4.570 9.020 4.830 ;
        RECT 9.210 0.400 9.610 0.800 ;
      LAYER Metal3 ;
        RECT 5.810 6.180 6.210 6.580 ;
        RECT 7.110 5.085 7.510 5.485 ;
        RECT 9.210 0.400 9.610 0.800 ;
      LAYER Metal4 ;
        RECT 5.810 2.350 6.210 6.580 ;
        RECT 6.460 5.210 7.510 5.610 ;
        RECT 7.110 5.085 7.510 5.210 ;
        RECT 5.810 1.950 6.860 2.350 ;
        RECT 9.210 0.750 9.610 0.800 ;
        RECT 6.900 0.480 9.610 0.750 ;
        RECT 6.850 0.400 9.610 0.480 ;
        RECT 6.850 0.180 9.560 0.400 ;
      LAYER Metal5 ;
        RECT 0.160 1.090 5.960 7.440 ;
        RECT 6.350 5.260 6.970 6.230 ;
        RECT 6.350 1.330 6.970 2.300 ;
        RECT 7.360 1.090 12.360 7.440 ;
        RECT 0.160 0.120 12.360 1.090 ;
      LAYER TopMetal1 ;
        RECT 0.160 6.740 12.360 7.440 ;
        RECT 0.160 5.100 6.030 6.740 ;
      LAYER TopMetal1 ;
        RECT 6.030 5.100 9.550 6.740 ;
      LAYER TopMetal1 ;
        RECT 9.550 5.100 12.360 6.740 ;
        RECT 0.160 2.460 12.360 5.100 ;
        RECT 0.160 0.820 3.770 2.460 ;
      LAYER TopMetal1 ;
        RECT 3.770 0.820 7.290 2.460 ;
      LAYER TopMetal1 ;
        RECT 7.290 0.820 12.360 2.460 ;
        RECT 0.160 0.120 12.360 0.820 ;
  END
END fl_bufrc_conv_8

MACRO fl_bufrc_conv_16
  CLASS CORE ;
  FOREIGN fl_bufrc_conv_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.080 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.265600 ;
    PORT
      LAYER Metal1 ;
        RECT 20.190 1.570 21.265 1.830 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.654400 ;
    PORT
      LAYER Metal1 ;
        RECT 1.315 1.810 1.575 3.105 ;
        RECT 2.335 1.810 2.595 3.105 ;
        RECT 3.355 1.810 3.615 3.105 ;
        RECT 4.375 1.810 4.635 3.105 ;
        RECT 5.395 1.810 5.655 3.105 ;
        RECT 6.415 1.810 6.675 3.105 ;
        RECT 7.435 1.810 7.695 3.105 ;
        RECT 8.455 1.810 8.715 3.105 ;
        RECT 1.315 1.550 8.715 1.810 ;
        RECT 1.315 0.660 1.575 1.550 ;
        RECT 2.335 0.660 2.595 1.550 ;
        RECT 3.355 0.660 3.615 1.550 ;
        RECT 4.375 0.660 4.635 1.550 ;
        RECT 5.395 0.660 5.655 1.550 ;
        RECT 6.415 0.660 6.675 1.550 ;
        RECT 7.435 0.660 7.695 1.550 ;
        RECT 8.455 0.660 8.715 1.550 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 9.590 4.000 9.850 5.395 ;
        RECT 12.070 4.000 12.330 5.395 ;
        RECT 13.090 4.000 13.350 5.395 ;
        RECT 15.570 4.000 15.830 5.395 ;
        RECT 0.000 3.560 22.080 4.000 ;
        RECT 0.805 2.165 1.065 3.560 ;
        RECT 1.825 2.165 2.085 3.560 ;
        RECT 2.845 2.165 3.105 3.560 ;
        RECT 3.865 2.165 4.125 3.560 ;
        RECT 4.885 2.165 5.145 3.560 ;
        RECT 5.905 2.165 6.165 3.560 ;
        RECT 6.925 2.165 7.185 3.560 ;
        RECT 7.945 2.165 8.205 3.560 ;
        RECT 8.965 2.165 9.225 3.560 ;
        RECT 16.110 2.165 16.370 3.560 ;
        RECT 17.130 2.165 17.390 3.560 ;
        RECT 18.150 2.165 18.410 3.560 ;
        RECT 19.170 2.165 19.430 3.560 ;
        RECT 20.190 2.165 20.450 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 0.220 1.065 1.260 ;
        RECT 1.825 0.220 2.085 1.260 ;
        RECT 2.845 0.220 3.105 1.260 ;
        RECT 3.865 0.220 4.125 1.260 ;
        RECT 4.885 0.220 5.145 1.260 ;
        RECT 5.905 0.220 6.165 1.260 ;
        RECT 6.925 0.220 7.185 1.260 ;
        RECT 7.945 0.220 8.205 1.260 ;
        RECT 8.965 0.220 9.225 1.260 ;
        RECT 16.110 0.220 16.370 1.260 ;
        RECT 17.130 0.220 17.390 1.260 ;
        RECT 18.150 0.220 18.410 1.260 ;
        RECT 19.170 0.220 19.430 1.260 ;
        RECT 20.190 0.220 20.450 1.260 ;
        RECT 0.000 -0.220 22.080 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 22.080 7.780 ;
        RECT 10.290 6.300 10.550 7.340 ;
        RECT 11.370 6.300 11.630 7.340 ;
        RECT 13.790 6.300 14.050 7.340 ;
        RECT 14.870 6.300 15.130 7.340 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 9.080 4.380 9.340 6.510 ;
        RECT 9.590 6.200 9.850 6.560 ;
        RECT 10.290 5.105 10.550 5.465 ;
        RECT 10.830 4.380 11.090 6.900 ;
        RECT 12.070 6.200 12.330 6.560 ;
        RECT 11.370 5.105 11.630 5.465 ;
        RECT 12.580 4.455 12.840 6.510 ;
        RECT 13.090 6.200 13.350 6.560 ;
        RECT 13.790 5.105 14.050 5.465 ;
        RECT 14.330 5.155 14.590 6.900 ;
        RECT 15.570 6.200 15.830 6.560 ;
        RECT 14.870 5.105 15.130 5.465 ;
        RECT 16.080 4.455 16.340 6.510 ;
        RECT 8.710 4.220 9.340 4.380 ;
        RECT 10.390 4.220 11.090 4.380 ;
        RECT 9.940 1.860 10.200 2.130 ;
        RECT 11.720 1.860 11.980 2.130 ;
        RECT 13.440 1.860 13.700 2.130 ;
        RECT 15.220 1.860 15.480 2.130 ;
        RECT 16.620 1.860 16.880 3.105 ;
        RECT 9.940 1.730 16.880 1.860 ;
        RECT 17.640 1.730 17.900 3.105 ;
        RECT 18.660 1.730 18.920 3.105 ;
        RECT 19.680 1.730 19.940 3.105 ;
        RECT 9.940 1.600 19.940 1.730 ;
        RECT 16.620 1.470 19.940 1.600 ;
        RECT 16.620 0.450 16.880 1.470 ;
        RECT 17.640 0.660 17.900 1.470 ;
        RECT 18.660 0.660 18.920 1.470 ;
        RECT 19.680 0.660 19.940 1.470 ;
      LAYER Metal2 ;
        RECT 9.570 6.250 15.850 6.510 ;
        RECT 10.810 5.720 14.610 5.980 ;
        RECT 10.270 5.155 15.150 5.415 ;
        RECT 9.060 4.570 16.360 4.830 ;
        RECT 16.550 0.400 16.950 0.800 ;
      LAYER Metal3 ;
        RECT 10.810 6.180 11.210 6.580 ;
        RECT 12.110 5.085 12.510 5.485 ;
        RECT 16.550 0.400 16.950 0.800 ;
      LAYER Metal4 ;
        RECT 10.810 2.350 11.210 6.580 ;
        RECT 11.460 5.210 12.510 5.610 ;
        RECT 12.110 5.085 12.510 5.210 ;
        RECT 10.810 1.950 11.860 2.350 ;
        RECT 16.550 0.750 16.950 0.800 ;
        RECT 11.900 0.480 16.950 0.750 ;
        RECT 11.850 0.400 16.950 0.480 ;
        RECT 11.850 0.180 16.900 0.400 ;
      LAYER Metal5 ;
        RECT 0.160 1.090 10.960 7.440 ;
        RECT 11.350 5.260 11.970 6.230 ;
        RECT 11.350 1.330 11.970 2.300 ;
        RECT 12.360 1.090 21.960 7.440 ;
        RECT 0.160 0.120 21.960 1.090 ;
      LAYER TopMetal1 ;
        RECT 0.160 6.740 21.960 7.440 ;
        RECT 0.160 5.100 11.030 6.740 ;
      LAYER TopMetal1 ;
        RECT 11.030 5.100 14.550 6.740 ;
      LAYER TopMetal1 ;
        RECT 14.550 5.100 21.960 6.740 ;
        RECT 0.160 2.460 21.960 5.100 ;
        RECT 0.160 0.820 8.770 2.460 ;
      LAYER TopMetal1 ;
        RECT 8.770 0.820 12.290 2.460 ;
      LAYER TopMetal1 ;
        RECT 12.290 0.820 21.960 2.460 ;
        RECT 0.160 0.120 21.960 0.820 ;
  END
END fl_bufrc_conv_16

MACRO fl_bufrc_plain_16
  CLASS CORE ;
  FOREIGN fl_bufrc_plain_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.628600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 1.995 2.755 2.205 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 6.094400 ;
    PORT
      LAYER Metal1 ;
        RECT 2.935 6.435 3.095 6.875 ;
        RECT 2.935 6.275 3.230 6.435 ;
        RECT 3.070 5.985 3.230 6.275 ;
        RECT 3.955 5.985 4.115 6.875 ;
        RECT 4.975 5.985 5.135 6.875 ;
        RECT 3.070 5.775 6.155 5.985 ;
        RECT 3.070 4.910 3.230 5.775 ;
        RECT 2.935 4.750 3.230 4.910 ;
        RECT 2.935 4.310 3.095 4.750 ;
        RECT 3.955 4.310 4.115 5.775 ;
        RECT 4.975 4.310 5.135 5.775 ;
        RECT 5.995 4.310 6.155 5.775 ;
        RECT 2.935 2.810 3.095 3.250 ;
        RECT 2.935 2.650 3.230 2.810 ;
        RECT 3.070 1.785 3.230 2.650 ;
        RECT 3.955 1.785 4.115 3.250 ;
        RECT 4.975 1.785 5.135 3.250 ;
        RECT 5.995 1.785 6.155 3.250 ;
        RECT 3.070 1.575 6.480 1.785 ;
        RECT 3.070 1.285 3.230 1.575 ;
        RECT 2.935 1.125 3.230 1.285 ;
        RECT 2.935 0.685 3.095 1.125 ;
        RECT 3.955 0.685 4.115 1.575 ;
        RECT 4.975 0.685 5.135 1.575 ;
        RECT 5.995 0.680 6.155 1.575 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 4.000 0.515 5.350 ;
        RECT 1.375 4.000 1.535 5.425 ;
        RECT 2.395 4.000 2.555 5.425 ;
        RECT 3.445 4.000 3.605 4.930 ;
        RECT 4.465 4.000 4.625 4.930 ;
        RECT 5.485 4.000 5.645 4.930 ;
        RECT 0.000 3.560 6.720 4.000 ;
        RECT 0.355 2.535 0.515 3.560 ;
        RECT 1.375 2.445 1.535 3.560 ;
        RECT 2.395 2.445 2.555 3.560 ;
        RECT 3.445 2.630 3.605 3.560 ;
        RECT 4.465 2.630 4.625 3.560 ;
        RECT 5.485 2.630 5.645 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 0.220 0.515 1.260 ;
        RECT 1.375 0.220 1.535 1.260 ;
        RECT 2.395 0.220 2.555 1.260 ;
        RECT 3.445 0.220 3.605 1.285 ;
        RECT 4.465 0.220 4.625 1.285 ;
        RECT 5.485 0.220 5.645 1.285 ;
        RECT 0.000 -0.220 6.720 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 6.720 7.780 ;
        RECT 0.355 6.300 0.515 7.340 ;
        RECT 1.375 6.300 1.535 7.340 ;
        RECT 2.395 6.300 2.555 7.340 ;
        RECT 3.445 6.275 3.605 7.340 ;
        RECT 4.465 6.275 4.625 7.340 ;
        RECT 5.485 6.275 5.645 7.340 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.865 5.820 1.025 6.900 ;
        RECT 1.885 5.820 2.045 6.900 ;
        RECT 0.865 5.660 2.890 5.820 ;
        RECT 0.865 4.410 1.025 5.660 ;
        RECT 1.885 4.190 2.045 5.660 ;
        RECT 0.865 1.600 2.890 1.760 ;
        RECT 0.865 0.660 1.025 1.600 ;
        RECT 1.885 0.660 2.045 1.600 ;
  END
END fl_bufrc_plain_16

MACRO fl_bufrc_plain_8
  CLASS CORE ;
  FOREIGN fl_bufrc_plain_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.203800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 1.995 1.675 2.205 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.131600 ;
    PORT
      LAYER Metal1 ;
        RECT 1.855 6.400 2.015 6.840 ;
        RECT 1.855 6.240 2.150 6.400 ;
        RECT 1.990 5.985 2.150 6.240 ;
        RECT 2.875 5.985 3.035 6.840 ;
        RECT 1.990 5.775 3.035 5.985 ;
        RECT 1.990 4.830 2.150 5.775 ;
        RECT 1.855 4.670 2.150 4.830 ;
        RECT 1.855 4.230 2.015 4.670 ;
        RECT 2.875 4.455 3.035 5.775 ;
        RECT 1.855 2.890 2.015 3.330 ;
        RECT 1.855 2.730 2.150 2.890 ;
        RECT 1.990 1.785 2.150 2.730 ;
        RECT 2.875 1.785 3.035 3.105 ;
        RECT 1.990 1.575 3.600 1.785 ;
        RECT 1.990 1.315 2.150 1.575 ;
        RECT 1.855 1.155 2.150 1.315 ;
        RECT 1.855 0.715 2.015 1.155 ;
        RECT 2.875 0.720 3.035 1.575 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 4.000 0.455 5.350 ;
        RECT 1.315 4.000 1.475 5.425 ;
        RECT 2.365 4.000 2.525 4.760 ;
        RECT 3.385 4.000 3.545 5.300 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 0.295 2.535 0.455 3.560 ;
        RECT 1.315 2.445 1.475 3.560 ;
        RECT 2.365 2.800 2.525 3.560 ;
        RECT 3.385 2.260 3.545 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 0.220 0.455 1.290 ;
        RECT 1.315 0.220 1.475 1.290 ;
        RECT 2.365 0.220 2.525 1.315 ;
        RECT 3.385 0.220 3.545 1.320 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 3.840 7.780 ;
        RECT 0.295 6.270 0.455 7.340 ;
        RECT 1.315 6.270 1.475 7.340 ;
        RECT 2.365 6.240 2.525 7.340 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.805 5.820 0.965 6.870 ;
        RECT 0.805 5.660 1.810 5.820 ;
        RECT 0.805 4.410 0.965 5.660 ;
        RECT 0.805 1.600 1.810 1.760 ;
        RECT 0.805 0.690 0.965 1.600 ;
  END
END fl_bufrc_plain_8

MACRO fl_bufrc_plain_4
  CLASS CORE ;
  FOREIGN fl_bufrc_plain_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE FlDoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.490100 ;
    PORT
      LAYER Metal1 ;
        RECT 0.290 5.775 1.210 5.985 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.577600 ;
    PORT
      LAYER Metal1 ;
        RECT 1.390 6.425 1.550 6.525 ;
        RECT 1.390 6.265 1.690 6.425 ;
        RECT 1.530 4.900 1.690 6.265 ;
        RECT 1.390 4.740 1.690 4.900 ;
        RECT 1.390 4.300 1.550 4.740 ;
        RECT 1.390 3.085 1.550 3.265 ;
        RECT 1.335 2.825 1.550 3.085 ;
        RECT 1.335 2.795 1.685 2.825 ;
        RECT 1.390 2.665 1.685 2.795 ;
        RECT 1.525 1.785 1.685 2.665 ;
        RECT 1.525 1.575 2.160 1.785 ;
        RECT 1.525 1.260 1.685 1.575 ;
        RECT 1.390 1.100 1.685 1.260 ;
        RECT 1.390 0.660 1.550 1.100 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.850 4.000 1.010 4.540 ;
        RECT 1.900 4.000 2.060 5.050 ;
        RECT 0.000 3.560 2.400 4.000 ;
        RECT 0.850 2.210 1.010 3.560 ;
        RECT 1.900 2.205 2.060 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.850 0.220 1.010 1.320 ;
        RECT 1.900 0.220 2.060 1.260 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 2.400 7.780 ;
        RECT 0.850 6.230 1.010 7.340 ;
        RECT 1.900 6.265 2.060 7.340 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.290 7.000 0.550 7.160 ;
        RECT 0.340 6.230 0.500 7.000 ;
        RECT 1.190 5.530 1.350 5.580 ;
        RECT 0.340 5.370 1.350 5.530 ;
        RECT 0.340 4.410 0.500 5.370 ;
        RECT 1.190 5.320 1.350 5.370 ;
        RECT 0.340 1.760 0.500 3.150 ;
        RECT 0.340 1.600 1.345 1.760 ;
        RECT 0.340 0.720 0.500 1.600 ;
  END
END fl_bufrc_plain_4

END LIBRARY
