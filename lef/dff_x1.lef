# written by scolt/lef.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dff_x1 0 0 ;
  SIZE 8.640 BY 10.920 ;
  SYMMETRY X Y ;
  SITE ScoltSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 1.020 2.480 1.800 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.640 1.410 1.065 1.970 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.080 0.590 8.240 3.100 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.640 4.000 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 8.640 6.520 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.640 0.220 ;
        RECT 0.000 10.700 8.640 11.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.235 0.410 0.495 0.570 ;
      RECT 0.285 0.570 0.445 2.360 ;
      RECT 0.745 1.070 1.005 1.230 ;
      RECT 0.745 2.150 1.005 2.310 ;
      RECT 0.795 0.220 0.955 1.070 ;
      RECT 0.795 2.310 0.955 3.560 ;
      RECT 1.255 3.065 1.515 3.225 ;
      RECT 1.305 1.020 1.465 3.065 ;
      RECT 1.790 2.150 2.050 2.310 ;
      RECT 1.840 2.310 2.000 3.560 ;
      RECT 2.180 2.490 2.340 2.540 ;
      RECT 2.180 2.540 2.340 2.750 ;
      RECT 2.295 1.655 2.320 1.800 ;
      RECT 2.295 1.800 2.480 1.945 ;
      RECT 2.340 2.540 3.850 2.700 ;
      RECT 2.480 1.655 2.505 1.945 ;
      RECT 2.830 1.020 2.990 2.360 ;
      RECT 2.990 1.440 4.315 1.600 ;
      RECT 3.200 2.125 3.640 2.335 ;
      RECT 3.430 1.780 4.775 1.940 ;
      RECT 3.800 1.070 4.060 1.230 ;
      RECT 3.850 0.220 4.010 1.070 ;
      RECT 3.850 1.940 4.010 2.700 ;
      RECT 4.310 2.150 4.570 2.310 ;
      RECT 4.360 2.310 4.520 3.560 ;
      RECT 4.700 2.490 4.860 2.540 ;
      RECT 4.700 2.540 4.860 2.750 ;
      RECT 4.775 1.755 5.065 1.965 ;
      RECT 4.840 1.020 5.000 1.755 ;
      RECT 4.860 2.540 6.470 2.700 ;
      RECT 5.350 1.020 5.510 2.360 ;
      RECT 5.510 1.440 6.785 1.600 ;
      RECT 5.720 2.125 6.160 2.335 ;
      RECT 5.950 1.780 6.980 1.940 ;
      RECT 6.320 1.070 6.580 1.230 ;
      RECT 6.370 0.220 6.530 1.070 ;
      RECT 6.470 1.940 6.630 2.700 ;
      RECT 6.930 2.150 7.190 2.310 ;
      RECT 6.980 1.020 7.140 1.940 ;
      RECT 6.980 2.310 7.140 3.560 ;
      RECT 7.570 0.220 7.730 1.190 ;
      RECT 7.570 2.160 7.730 3.560 ;
    LAYER Metal2 ;
      RECT 2.300 1.655 2.500 2.330 ;
      RECT 2.500 2.130 3.565 2.330 ;
      RECT 4.775 1.760 5.065 2.330 ;
      RECT 5.065 2.130 6.085 2.330 ;
  END
END dff_x1

END LIBRARY
