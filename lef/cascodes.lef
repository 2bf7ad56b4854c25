VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO cascodes ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 16.725 BY 17.750 ;
    PIN F1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 15.925 13.285 16.725 13.685 ; 
        END 
    END F1 
    PIN F2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 15.925 14.885 16.725 15.285 ; 
        END 
    END F2 
    PIN N1A 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 15.925 11.685 16.725 12.085 ; 
        END 
    END N1A 
    PIN NCAS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 15.925 3.845 16.725 4.245 ; 
        END 
    END NCAS 
    PIN V1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 15.925 12.485 16.725 12.885 ; 
        END 
    END V1 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 15.925 1.325 16.725 1.725 ; 
        END 
    END VSS 
    PIN XS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 15.925 15.685 16.725 16.085 ; 
        END 
    END XS 
    PIN YS 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 15.925 14.085 16.725 14.485 ; 
        END 
    END YS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 13.625 17.625 ; 
        LAYER met1 ;
            RECT 0.125 0.125 13.625 17.625 ; 
        LAYER met2 ;
            RECT 0.125 1.325 16.725 16.085 ; 
        LAYER met3 ;
            RECT 14.325 1.325 15.525 11.285 ; 
    END 
END cascodes 
END LIBRARY 

