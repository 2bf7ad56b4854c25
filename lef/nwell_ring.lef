VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO nwell_ring ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.680 BY 8.360 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 9.880 6.280 10.680 6.680 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 9.880 5.480 10.680 5.880 ; 
        END 
    END G 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 9.880 1.380 10.680 1.780 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 0.180 0.180 9.180 8.180 ; 
        LAYER met1 ;
            RECT 0.180 0.180 9.180 8.180 ; 
        LAYER met2 ;
            RECT 0.180 1.380 10.680 6.680 ; 
    END 
END nwell_ring 
END LIBRARY 

