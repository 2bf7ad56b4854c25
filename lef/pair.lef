VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO pair ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 43.185 BY 24.610 ;
    PIN F1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 42.385 20.805 43.185 21.205 ; 
        END 
    END F1 
    PIN F2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 42.385 21.605 43.185 22.005 ; 
        END 
    END F2 
    PIN INN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 42.385 19.205 43.185 19.605 ; 
        END 
    END INN 
    PIN INP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 42.385 20.005 43.185 20.405 ; 
        END 
    END INP 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 42.385 12.105 43.185 12.505 ; 
        END 
    END TAIL 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 42.185 0.625 ; 
                RECT 0.125 23.985 42.185 24.485 ; 
                RECT 0.125 0.625 0.625 23.985 ; 
                RECT 41.685 0.625 42.185 23.985 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 42.185 24.485 ; 
        LAYER met1 ;
            RECT 1.405 1.405 40.905 23.205 ; 
        LAYER met2 ;
            RECT 1.405 2.605 42.385 22.005 ; 
    END 
END pair 
END LIBRARY 

