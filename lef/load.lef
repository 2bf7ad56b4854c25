VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO load ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 88.680 BY 10.360 ;
    PIN N1A 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 87.880 7.480 88.680 7.880 ; 
        END 
    END N1A 
    PIN V1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 87.880 8.280 88.680 8.680 ; 
        END 
    END V1 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 87.880 1.380 88.680 1.780 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 0.180 0.180 87.180 10.180 ; 
        LAYER met1 ;
            RECT 0.180 0.180 87.180 10.180 ; 
        LAYER met2 ;
            RECT 0.180 1.380 88.680 8.680 ; 
    END 
END load 
END LIBRARY 

