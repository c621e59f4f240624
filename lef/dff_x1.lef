# written by scolt/lef.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dff_x1 0 0 ;
  SIZE 7.680 BY 10.920 ;
  SYMMETRY X Y ;
  SITE ScoltSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2550 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 0.500 2.000 3.085 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.665 1.340 1.065 2.200 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.165 0.590 7.325 3.100 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.680 4.000 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.080 7.680 6.520 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.680 0.220 ;
        RECT 0.000 10.700 7.680 11.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.310 0.500 0.470 0.940 ;
      RECT 0.310 0.940 0.975 1.100 ;
      RECT 0.310 1.100 0.470 2.900 ;
      RECT 0.770 0.550 1.030 0.710 ;
      RECT 0.770 2.690 1.030 2.850 ;
      RECT 0.820 0.220 0.980 0.550 ;
      RECT 0.820 2.850 0.980 3.560 ;
      RECT 0.975 0.890 1.135 1.150 ;
      RECT 1.330 0.500 1.490 2.900 ;
      RECT 1.490 2.030 1.640 2.290 ;
      RECT 2.180 1.280 4.970 1.440 ;
      RECT 2.180 1.440 2.340 2.290 ;
      RECT 2.520 0.500 2.680 1.100 ;
      RECT 2.520 2.300 2.680 2.900 ;
      RECT 2.625 1.960 4.685 2.120 ;
      RECT 2.680 0.940 3.705 1.100 ;
      RECT 2.680 2.300 3.705 2.460 ;
      RECT 3.125 1.620 4.205 1.780 ;
      RECT 3.290 0.550 3.550 0.710 ;
      RECT 3.290 2.690 3.550 2.850 ;
      RECT 3.340 0.220 3.500 0.550 ;
      RECT 3.340 2.850 3.500 3.560 ;
      RECT 3.945 0.940 4.205 1.100 ;
      RECT 3.945 2.300 4.205 2.460 ;
      RECT 3.995 0.500 4.155 0.940 ;
      RECT 3.995 2.460 4.155 2.900 ;
      RECT 4.475 1.120 4.635 1.280 ;
      RECT 4.815 0.500 4.975 0.940 ;
      RECT 4.815 0.940 5.790 1.100 ;
      RECT 4.815 2.300 5.790 2.460 ;
      RECT 4.815 2.460 4.975 2.900 ;
      RECT 4.920 1.960 5.180 2.120 ;
      RECT 4.970 1.280 5.130 1.960 ;
      RECT 5.445 1.620 6.145 1.780 ;
      RECT 5.585 0.550 5.845 0.710 ;
      RECT 5.585 2.690 5.845 2.850 ;
      RECT 5.635 0.220 5.795 0.550 ;
      RECT 5.635 2.850 5.795 3.560 ;
      RECT 5.790 0.890 5.950 1.150 ;
      RECT 5.790 2.250 5.950 2.510 ;
      RECT 6.145 0.500 6.305 2.900 ;
      RECT 6.655 0.220 6.815 1.190 ;
      RECT 6.655 2.160 6.815 3.560 ;
  END
END dff_x1

END LIBRARY
