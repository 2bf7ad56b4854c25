VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO pair ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 44.125 BY 35.250 ;
    PIN F1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 43.325 30.805 44.125 31.205 ; 
        END 
    END F1 
    PIN F2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 43.325 31.605 44.125 32.005 ; 
        END 
    END F2 
    PIN INN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 43.325 29.205 44.125 29.605 ; 
        END 
    END INN 
    PIN INP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 43.325 30.005 44.125 30.405 ; 
        END 
    END INP 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 43.325 17.105 44.125 17.505 ; 
        END 
    END TAIL 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 42.625 0.625 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 42.625 35.125 ; 
        LAYER met1 ;
            RECT 0.125 0.625 42.625 35.125 ; 
        LAYER met2 ;
            RECT 1.405 2.605 44.125 32.005 ; 
    END 
END pair 
END LIBRARY 

