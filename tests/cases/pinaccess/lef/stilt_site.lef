VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE  CoreSiteDH
    CLASS       CORE ;
    SYMMETRY    X Y ;
    SIZE        0.48 BY 7.56 ;
END  CoreSiteDH

END LIBRARY
