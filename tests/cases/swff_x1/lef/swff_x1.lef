MACRO swff_x1
  CLASS CORE ;
  SIZE 2.880 BY 10.920 ;
END swff_x1
