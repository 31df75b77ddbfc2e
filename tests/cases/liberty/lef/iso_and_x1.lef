VERSION 5.7 ;

MACRO iso_and_x1
  CLASS CORE ;
  SIZE 1.92 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN EN
    DIRECTION INPUT ;
  END EN
  PIN X
    DIRECTION OUTPUT ;
  END X
  PIN VDD
    DIRECTION INOUT ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
  END VSS
END iso_and_x1

END LIBRARY
