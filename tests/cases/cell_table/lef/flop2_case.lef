VERSION 5.8 ;

MACRO flop2_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 15.840 BY 10.920 ;
END flop2_case

END LIBRARY
