MACRO swff2_x1
  CLASS CORE ;
  SIZE 5.760 BY 10.920 ;
END swff2_x1
