# written by scolt/lef.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tiehilo_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tiehilo_x1 0 0 ;
  SIZE 1.440 BY 10.920 ;
  SYMMETRY X Y ;
  SITE ScoltSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1020 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 1.130 0.560 3.180 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1020 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.910 0.500 1.070 2.650 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 1.440 6.520 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.000 10.700 1.440 11.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 0.220 0.560 0.760 ;
      RECT 0.910 2.920 1.070 3.560 ;
  END
END tiehilo_x1

END LIBRARY
