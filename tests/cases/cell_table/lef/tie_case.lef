VERSION 5.8 ;

MACRO tie_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 10.920 ;
END tie_case

END LIBRARY
