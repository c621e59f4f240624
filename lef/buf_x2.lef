# written by scolt/lef.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x2 0 0 ;
  SIZE 2.400 BY 10.920 ;
  SYMMETRY X Y ;
  SITE ScoltSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1612 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 2.680 2.000 3.380 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7448 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.880 0.590 1.040 3.100 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 2.400 6.520 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
        RECT 0.000 10.700 2.400 11.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.370 0.220 0.530 1.190 ;
      RECT 0.370 2.160 0.530 3.560 ;
      RECT 1.250 1.550 1.410 1.600 ;
      RECT 1.250 1.600 1.930 1.760 ;
      RECT 1.250 1.760 1.410 1.810 ;
      RECT 1.390 0.220 1.550 1.190 ;
      RECT 1.390 2.160 1.550 3.560 ;
      RECT 1.930 0.920 2.090 2.500 ;
  END
END buf_x2

END LIBRARY
