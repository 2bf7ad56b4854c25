VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO load ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 76.680 BY 11.860 ;
    PIN N1A 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 75.880 9.060 76.680 9.460 ; 
        END 
    END N1A 
    PIN V1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 75.880 9.860 76.680 10.260 ; 
        END 
    END V1 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 75.880 1.380 76.680 1.780 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 0.180 0.180 75.180 11.680 ; 
        LAYER met1 ;
            RECT 0.180 0.180 75.180 11.680 ; 
        LAYER met2 ;
            RECT 0.180 1.380 76.680 10.260 ; 
    END 
END load 
END LIBRARY 

