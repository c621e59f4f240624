VERSION 5.8 ;

MACRO nand_case
  CLASS CORE ;
  SIZE 2.400 BY 10.920 ;
END nand_case

END LIBRARY
