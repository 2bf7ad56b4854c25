VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO nwell_ring ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.260 BY 8.060 ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 9.460 6.280 10.260 6.680 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 9.460 5.480 10.260 5.880 ; 
        END 
    END G 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.180 0.180 9.080 0.680 ; 
                RECT 0.180 7.380 9.080 7.880 ; 
                RECT 0.180 0.680 0.680 7.380 ; 
                RECT 8.580 0.680 9.080 7.380 ; 
            LAYER met2 ;
                RECT 9.460 1.380 10.260 1.780 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 0.180 0.180 9.080 7.880 ; 
        LAYER met1 ;
            RECT 1.470 1.420 7.790 6.640 ; 
        LAYER met2 ;
            RECT 0.180 1.380 9.460 6.680 ; 
    END 
END nwell_ring 
END LIBRARY 

