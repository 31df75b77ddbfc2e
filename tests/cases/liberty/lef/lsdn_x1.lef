VERSION 5.7 ;

MACRO lsdn_x1
  CLASS CORE ;
  SIZE 6.24 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN X
    DIRECTION OUTPUT ;
  END X
  PIN VDD
    DIRECTION INOUT ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
  END VSS
END lsdn_x1

END LIBRARY
