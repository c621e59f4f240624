VERSION 5.8 ;

SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO kit_inv_2
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END kit_inv_2

MACRO kit_dff
  CLASS CORE ;
  SIZE 13.92 BY 3.78 ;
END kit_dff

MACRO kit_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
  END A
END kit_inv

MACRO kit_tiehi
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END kit_tiehi

MACRO kit_tielo
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END kit_tielo

END LIBRARY
