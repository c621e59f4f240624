VERSION 5.8 ;

MACRO inv_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 10.920 ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END inv_case

END LIBRARY
