VERSION 5.8 ;

MACRO hv_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.360 BY 10.920 ;
END hv_case

END LIBRARY
