VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO startup ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 109.580 BY 24.660 ;
    PIN KICK 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 108.780 13.075 109.580 13.475 ; 
        END 
    END KICK 
    PIN NCAS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 108.780 4.825 109.580 5.225 ; 
        END 
    END NCAS 
    PIN NGATE 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 108.780 14.675 109.580 15.075 ; 
        END 
    END NGATE 
    PIN PGATE 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 108.780 13.875 109.580 14.275 ; 
        END 
    END PGATE 
    PIN RS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 108.780 5.625 109.580 6.025 ; 
        END 
    END RS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 108.780 4.025 109.580 4.425 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 108.780 1.325 109.580 1.725 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.180 0.125 105.680 24.480 ; 
        LAYER met1 ;
            RECT 0.180 0.125 105.680 24.480 ; 
        LAYER met2 ;
            RECT 0.180 1.325 109.580 22.900 ; 
        LAYER met3 ;
            RECT 106.380 1.325 108.380 22.900 ; 
    END 
END startup 
END LIBRARY 

