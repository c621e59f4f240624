# written by scolt/lef.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bufhv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bufhv_x2 0 0 ;
  SIZE 3.360 BY 10.920 ;
  SYMMETRY X Y ;
  SITE ScoltSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE2 ;
      ANTENNAGATEAREA 0.4050 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 8.740 2.520 8.900 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5700 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.910 7.150 1.170 9.740 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.360 4.000 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 3.360 6.520 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
        RECT 0.000 10.700 3.360 11.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 6.520 0.340 8.090 ;
      RECT 0.180 9.480 0.340 10.700 ;
      RECT 1.700 8.270 1.860 8.320 ;
      RECT 1.700 8.320 2.700 8.480 ;
      RECT 1.700 8.480 1.860 8.530 ;
      RECT 1.840 6.520 2.000 8.090 ;
      RECT 1.840 9.480 2.000 10.700 ;
      RECT 2.700 7.690 2.860 9.640 ;
  END
END bufhv_x2

END LIBRARY
