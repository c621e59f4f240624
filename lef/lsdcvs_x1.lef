# written by scolt/lef.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsdcvs_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lsdcvs_x1 0 0 ;
  SIZE 8.640 BY 10.920 ;
  SYMMETRY X Y ;
  SITE ScoltSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2548 LAYER Metal1 ;
    ANTENNAMODEL OXIDE2 ;
      ANTENNAGATEAREA 1.7280 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 1.260 1.520 2.100 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5100 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.110 7.000 8.320 10.160 ;
    END
  END X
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
      RECT 0.180 9.540 0.340 10.700 ;
      RECT 0.470 1.600 0.990 1.760 ;
      RECT 0.960 8.320 4.130 8.480 ;
      RECT 0.990 0.590 1.150 3.100 ;
      RECT 1.010 8.480 1.170 10.140 ;
      RECT 1.580 0.220 1.740 0.890 ;
      RECT 1.580 2.500 1.740 3.560 ;
      RECT 1.840 9.540 2.000 10.700 ;
      RECT 2.060 7.840 2.220 8.320 ;
      RECT 2.670 8.480 2.830 10.140 ;
      RECT 3.020 8.740 7.880 8.900 ;
      RECT 3.440 6.520 3.600 8.100 ;
      RECT 3.500 9.540 3.660 10.700 ;
      RECT 4.330 8.900 4.490 10.140 ;
      RECT 4.820 7.840 4.980 8.740 ;
      RECT 5.160 9.540 5.320 10.700 ;
      RECT 5.990 8.900 6.150 10.140 ;
      RECT 6.820 9.540 6.980 10.700 ;
      RECT 7.330 6.520 7.490 8.090 ;
      RECT 7.330 9.480 7.490 10.700 ;
  END
END lsdcvs_x1

END LIBRARY
