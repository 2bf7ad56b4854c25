VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO ptap_ring ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.625 BY 8.250 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 9.825 6.225 10.625 6.625 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 9.825 5.425 10.625 5.825 ; 
        END 
    END G 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 9.825 1.325 10.625 1.725 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 9.125 8.125 ; 
        LAYER met1 ;
            RECT 0.125 0.125 9.125 8.125 ; 
        LAYER met2 ;
            RECT 0.125 1.325 10.625 6.625 ; 
    END 
END ptap_ring 
END LIBRARY 

