VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO pmirror ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 65.180 BY 20.360 ;
    PIN PBIAS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 64.380 17.540 65.180 17.940 ; 
        END 
    END PBIAS 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 64.380 18.340 65.180 18.740 ; 
        END 
    END TAIL 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 64.380 9.860 65.180 10.260 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 0.180 0.180 63.680 20.180 ; 
        LAYER met1 ;
            RECT 0.180 0.180 63.680 20.180 ; 
        LAYER met2 ;
            RECT 0.180 1.380 65.180 18.740 ; 
    END 
END pmirror 
END LIBRARY 

