VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO output ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 64.680 BY 49.770 ;
    PIN OUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.880 9.695 64.680 10.095 ; 
        END 
    END OUT 
    PIN PBIAS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.880 31.490 64.680 31.890 ; 
        END 
    END PBIAS 
    PIN V1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.880 46.345 64.680 46.745 ; 
        END 
    END V1 
    PIN V2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.880 8.895 64.680 9.295 ; 
        END 
    END V2 
    PIN VA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.880 33.090 64.680 33.490 ; 
        END 
    END VA 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 63.880 23.810 64.680 24.210 ; 
        END 
    END VDD 
    PIN VI 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 63.880 47.945 64.680 48.345 ; 
        END 
    END VI 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 63.880 1.325 64.680 1.725 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.180 0.125 59.980 49.590 ; 
        LAYER met1 ;
            RECT 0.180 0.125 59.980 49.590 ; 
        LAYER met2 ;
            RECT 0.180 1.325 64.680 48.345 ; 
        LAYER met3 ;
            RECT 60.680 8.895 63.480 47.545 ; 
    END 
END output 
END LIBRARY 

