# written by scolt/lef.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsup_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lsup_x1 0 0 ;
  SIZE 9.120 BY 10.920 ;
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
        RECT 8.590 7.000 8.830 10.160 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.120 4.000 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 9.120 6.520 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.120 0.220 ;
        RECT 0.000 10.700 9.120 11.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.130 8.320 2.880 8.480 ;
      RECT 0.180 8.480 0.340 10.140 ;
      RECT 0.470 1.600 0.990 1.760 ;
      RECT 0.990 0.590 1.150 3.100 ;
      RECT 1.010 9.540 1.170 10.700 ;
      RECT 1.290 6.520 1.450 8.100 ;
      RECT 1.580 0.220 1.740 0.890 ;
      RECT 1.580 2.500 1.740 3.560 ;
      RECT 1.840 8.480 2.000 10.140 ;
      RECT 2.620 6.750 5.880 6.910 ;
      RECT 2.670 6.910 2.830 8.320 ;
      RECT 2.670 9.390 2.830 10.700 ;
      RECT 3.500 7.840 3.660 9.990 ;
      RECT 4.010 7.840 4.170 9.990 ;
      RECT 4.790 8.740 8.390 8.900 ;
      RECT 4.840 7.110 5.000 8.740 ;
      RECT 4.840 9.390 5.000 10.700 ;
      RECT 5.670 8.900 5.830 10.140 ;
      RECT 6.220 6.520 6.380 8.100 ;
      RECT 6.500 9.540 6.660 10.700 ;
      RECT 7.330 8.900 7.490 10.140 ;
      RECT 7.840 6.520 8.000 8.090 ;
      RECT 7.840 9.480 8.000 10.700 ;
  END
END lsup_x1

END LIBRARY
