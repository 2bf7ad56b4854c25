VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO reference ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 72.780 BY 41.510 ;
    PIN KICK 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 71.980 17.115 72.780 17.515 ; 
        END 
    END KICK 
    PIN NBIAS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 71.980 39.530 72.780 39.930 ; 
        END 
    END NBIAS 
    PIN NCAS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 71.980 37.930 72.780 38.330 ; 
        END 
    END NCAS 
    PIN NGATE 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 71.980 15.515 72.780 15.915 ; 
        END 
    END NGATE 
    PIN PGATE 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 71.980 16.315 72.780 16.715 ; 
        END 
    END PGATE 
    PIN RS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 71.980 17.915 72.780 18.315 ; 
        END 
    END RS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 71.980 31.030 72.780 31.430 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 71.980 9.620 72.780 10.020 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.180 0.125 69.680 41.330 ; 
        LAYER met1 ;
            RECT 0.180 0.125 69.680 41.330 ; 
        LAYER met2 ;
            RECT 0.180 1.325 72.780 39.930 ; 
        LAYER met3 ;
            RECT 70.380 15.515 71.580 39.130 ; 
    END 
END reference 
END LIBRARY 

