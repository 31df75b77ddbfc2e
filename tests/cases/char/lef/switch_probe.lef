MACRO switch_probe
  CLASS CORE ;
  SIZE 1.92 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN X
    DIRECTION OUTPUT ;
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END switch_probe
