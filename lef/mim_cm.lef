VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO mim_cm ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 55.360 BY 44.520 ;
    PIN BOT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 0.000 1.000 44.520 ; 
        END 
    END BOT 
    PIN TOP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 1.000 1.000 54.360 43.520 ; 
        END 
    END TOP 
    OBS 
        LAYER met3 ;
            RECT 0.000 0.000 55.360 44.520 ; 
    END 
END mim_cm 
END LIBRARY 

