# written by scolt/lef.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x4 0 0 ;
  SIZE 2.880 BY 10.920 ;
  SYMMETRY X Y ;
  SITE ScoltSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.0192 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 1.035 0.560 2.330 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4896 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.910 0.590 1.070 1.600 ;
        RECT 0.910 1.600 1.930 1.760 ;
        RECT 0.910 1.760 1.070 3.100 ;
        RECT 1.930 0.590 2.090 3.100 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 2.880 6.520 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 0.000 10.700 2.880 11.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 0.220 0.560 0.855 ;
      RECT 0.400 2.510 0.560 3.560 ;
      RECT 1.420 0.220 1.580 1.190 ;
      RECT 1.420 2.160 1.580 3.560 ;
      RECT 2.440 0.220 2.600 1.190 ;
      RECT 2.440 2.160 2.600 3.560 ;
  END
END inv_x4

END LIBRARY
