# written by scolt/lef.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ScoltSite
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.480 BY 10.920 ;
END ScoltSite

END LIBRARY
