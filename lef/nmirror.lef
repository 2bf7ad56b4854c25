VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO nmirror ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 76.125 BY 25.250 ;
    PIN NBIAS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 75.325 21.005 76.125 21.405 ; 
        END 
    END NBIAS 
    PIN PBIAS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 75.325 21.805 76.125 22.205 ; 
        END 
    END PBIAS 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 75.325 12.365 76.125 12.765 ; 
        END 
    END VSS 
    PIN XS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 75.325 22.605 76.125 23.005 ; 
        END 
    END XS 
    PIN YS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 75.325 23.405 76.125 23.805 ; 
        END 
    END YS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 74.625 25.125 ; 
        LAYER met1 ;
            RECT 0.125 0.125 74.625 25.125 ; 
        LAYER met2 ;
            RECT 0.125 1.325 76.125 23.805 ; 
    END 
END nmirror 
END LIBRARY 

