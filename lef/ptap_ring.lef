VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO ptap_ring ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.150 BY 7.950 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 9.350 6.225 10.150 6.625 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 9.350 5.425 10.150 5.825 ; 
        END 
    END G 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 9.025 0.625 ; 
                RECT 0.125 7.325 9.025 7.825 ; 
                RECT 0.125 0.625 0.625 7.325 ; 
                RECT 8.525 0.625 9.025 7.325 ; 
            LAYER met2 ;
                RECT 9.350 1.325 10.150 1.725 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 9.025 7.825 ; 
        LAYER met1 ;
            RECT 1.415 1.365 7.735 6.585 ; 
        LAYER met2 ;
            RECT 0.125 1.325 9.350 6.625 ; 
    END 
END ptap_ring 
END LIBRARY 

