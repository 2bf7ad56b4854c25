VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO sinks ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 157.625 BY 13.750 ;
    PIN F1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 156.825 10.765 157.625 11.165 ; 
        END 
    END F1 
    PIN F2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 156.825 11.565 157.625 11.965 ; 
        END 
    END F2 
    PIN NBIAS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 156.825 9.965 157.625 10.365 ; 
        END 
    END NBIAS 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 156.825 1.325 157.625 1.725 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 156.125 13.625 ; 
        LAYER met1 ;
            RECT 0.125 0.125 156.125 13.625 ; 
        LAYER met2 ;
            RECT 0.125 1.325 157.625 11.965 ; 
    END 
END sinks 
END LIBRARY 

