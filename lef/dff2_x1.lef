# written by scolt/lef.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dff2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dff2_x1 0 0 ;
  SIZE 15.840 BY 10.920 ;
  SYMMETRY X Y ;
  SITE ScoltSite ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.160 1.020 6.320 1.800 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.520 1.020 9.680 1.800 ;
    END
  END D1
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.840 1.410 8.265 1.970 ;
    END
  END CK
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 0.590 0.560 3.100 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.280 0.590 15.440 3.100 ;
    END
  END Q1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 15.840 4.000 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 15.840 6.520 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 15.840 0.220 ;
        RECT 0.000 10.700 15.840 11.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.910 0.220 1.070 1.190 ;
      RECT 0.910 2.160 1.070 3.560 ;
      RECT 1.450 2.150 1.710 2.310 ;
      RECT 1.500 1.020 1.660 1.940 ;
      RECT 1.500 2.310 1.660 3.560 ;
      RECT 1.660 1.780 2.690 1.940 ;
      RECT 1.855 1.440 3.130 1.600 ;
      RECT 2.010 1.940 2.170 2.540 ;
      RECT 2.010 2.540 3.780 2.700 ;
      RECT 2.060 1.070 2.320 1.230 ;
      RECT 2.110 0.220 2.270 1.070 ;
      RECT 2.480 2.125 2.920 2.335 ;
      RECT 3.130 1.020 3.290 2.360 ;
      RECT 3.575 1.755 3.865 1.940 ;
      RECT 3.575 1.940 3.865 1.965 ;
      RECT 3.640 1.020 3.800 1.755 ;
      RECT 3.780 2.490 3.940 2.750 ;
      RECT 3.865 1.780 5.210 1.940 ;
      RECT 4.070 2.150 4.330 2.310 ;
      RECT 4.120 2.310 4.280 3.560 ;
      RECT 4.325 1.440 5.650 1.600 ;
      RECT 4.580 1.070 4.840 1.230 ;
      RECT 4.630 0.220 4.790 1.070 ;
      RECT 4.630 1.940 4.790 2.540 ;
      RECT 4.630 2.540 6.300 2.700 ;
      RECT 5.000 2.125 5.440 2.335 ;
      RECT 5.650 1.020 5.810 2.360 ;
      RECT 6.135 1.655 6.160 1.800 ;
      RECT 6.135 1.800 6.320 1.945 ;
      RECT 6.300 2.490 6.460 2.750 ;
      RECT 6.320 1.655 6.345 1.945 ;
      RECT 6.590 2.150 6.850 2.310 ;
      RECT 6.640 2.310 6.800 3.560 ;
      RECT 7.435 0.410 7.695 0.570 ;
      RECT 7.485 0.570 7.645 2.360 ;
      RECT 7.945 1.070 8.205 1.230 ;
      RECT 7.945 2.150 8.205 2.310 ;
      RECT 7.995 0.220 8.155 1.070 ;
      RECT 7.995 2.310 8.155 3.560 ;
      RECT 8.455 3.065 8.715 3.225 ;
      RECT 8.505 1.020 8.665 3.065 ;
      RECT 8.990 2.150 9.250 2.310 ;
      RECT 9.040 2.310 9.200 3.560 ;
      RECT 9.380 2.490 9.540 2.540 ;
      RECT 9.380 2.540 9.540 2.750 ;
      RECT 9.495 1.655 9.520 1.800 ;
      RECT 9.495 1.800 9.680 1.945 ;
      RECT 9.540 2.540 11.050 2.700 ;
      RECT 9.680 1.655 9.705 1.945 ;
      RECT 10.030 1.020 10.190 2.360 ;
      RECT 10.190 1.440 11.515 1.600 ;
      RECT 10.400 2.125 10.840 2.335 ;
      RECT 10.630 1.780 11.975 1.940 ;
      RECT 11.000 1.070 11.260 1.230 ;
      RECT 11.050 0.220 11.210 1.070 ;
      RECT 11.050 1.940 11.210 2.700 ;
      RECT 11.510 2.150 11.770 2.310 ;
      RECT 11.560 2.310 11.720 3.560 ;
      RECT 11.900 2.490 12.060 2.540 ;
      RECT 11.900 2.540 12.060 2.750 ;
      RECT 11.975 1.755 12.265 1.965 ;
      RECT 12.040 1.020 12.200 1.755 ;
      RECT 12.060 2.540 13.670 2.700 ;
      RECT 12.550 1.020 12.710 2.360 ;
      RECT 12.710 1.440 13.985 1.600 ;
      RECT 12.920 2.125 13.360 2.335 ;
      RECT 13.150 1.780 14.180 1.940 ;
      RECT 13.520 1.070 13.780 1.230 ;
      RECT 13.570 0.220 13.730 1.070 ;
      RECT 13.670 1.940 13.830 2.700 ;
      RECT 14.130 2.150 14.390 2.310 ;
      RECT 14.180 1.020 14.340 1.940 ;
      RECT 14.180 2.310 14.340 3.560 ;
      RECT 14.770 0.220 14.930 1.190 ;
      RECT 14.770 2.160 14.930 3.560 ;
    LAYER Metal2 ;
      RECT 2.555 2.130 3.575 2.330 ;
      RECT 3.575 1.760 3.865 2.330 ;
      RECT 5.075 2.130 6.140 2.330 ;
      RECT 6.140 1.655 6.340 2.330 ;
      RECT 9.500 1.655 9.700 2.330 ;
      RECT 9.700 2.130 10.765 2.330 ;
      RECT 11.975 1.760 12.265 2.330 ;
      RECT 12.265 2.130 13.285 2.330 ;
  END
END dff2_x1

END LIBRARY
