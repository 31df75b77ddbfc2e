VERSION 5.7 ;

MACRO lsup_xc_x1
  CLASS CORE ;
  SIZE 9.6 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN X
    DIRECTION OUTPUT ;
  END X
  PIN VDDH
    DIRECTION INOUT ;
  END VDDH
  PIN VDD
    DIRECTION INOUT ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
  END VSS
END lsup_xc_x1

END LIBRARY
