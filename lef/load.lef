VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO load ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 76.260 BY 11.640 ;
    PIN N1A 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 75.460 9.060 76.260 9.460 ; 
        END 
    END N1A 
    PIN V1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 75.460 9.860 76.260 10.260 ; 
        END 
    END V1 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.180 0.180 75.080 0.680 ; 
                RECT 0.180 10.960 75.080 11.460 ; 
                RECT 0.180 0.680 0.680 10.960 ; 
                RECT 74.580 0.680 75.080 10.960 ; 
            LAYER met2 ;
                RECT 75.460 1.380 76.260 1.780 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 0.180 0.180 75.080 11.460 ; 
        LAYER met1 ;
            RECT 1.470 1.420 73.790 10.220 ; 
        LAYER met2 ;
            RECT 0.180 1.380 75.460 10.260 ; 
    END 
END load 
END LIBRARY 

