MACRO swnand2_x1
  CLASS CORE ;
  SIZE 1.440 BY 10.920 ;
END swnand2_x1
