MACRO swbufh_x1
  CLASS CORE ;
  SIZE 0.960 BY 10.920 ;
END swbufh_x1
