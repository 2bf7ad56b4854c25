VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO gain ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 27.125 BY 10.750 ;
    PIN V2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 26.325 8.020 27.125 8.420 ; 
        END 
    END V2 
    PIN VA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 26.325 8.820 27.125 9.220 ; 
        END 
    END VA 
    PIN VI 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 26.325 7.220 27.125 7.620 ; 
        END 
    END VI 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 26.325 1.325 27.125 1.725 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 25.625 10.625 ; 
        LAYER met1 ;
            RECT 0.125 0.125 25.625 10.625 ; 
        LAYER met2 ;
            RECT 0.125 1.325 27.125 9.220 ; 
    END 
END gain 
END LIBRARY 

