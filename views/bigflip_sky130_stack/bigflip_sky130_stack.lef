# bigflip_sky130_stack: written by bigflip tile from the kit file and the leaf cells; do not edit.
VERSION 5.8 ; 
MACRO bigflip_sky130_stack ; 
    CLASS BLOCK  ;
    FOREIGN bigflip_sky130_stack 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1301.6 BY 1272.8 ;
    PIN TOP1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 0 6 1 8 ; 
        END 
    END TOP1 
    PIN TOP2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 0 13.2 1 15.2 ; 
        END 
    END TOP2 
    PIN TOP3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 0 20.4 1 22.4 ; 
        END 
    END TOP3 
    PIN TOP4 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 0 27.6 1 29.6 ; 
        END 
    END TOP4 
    PIN MID1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 0 9.6 1 11.6 ; 
        END 
    END MID1 
    PIN MID2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 0 16.8 1 18.8 ; 
        END 
    END MID2 
    PIN MID3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 0 24 1 26 ; 
        END 
    END MID3 
    PIN MID4 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met5 ;
                RECT 0 31.2 1 33.2 ; 
        END 
    END MID4 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0 1.5 1 3.5 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0 0 1301.6 1272.8 ; 
        LAYER met1 ;
            RECT 0 0 1301.6 1272.8 ; 
        LAYER met2 ;
            RECT 0 0 1301.6 1272.8 ; 
        LAYER met3 ;
            RECT 0 0 1301.6 1272.8 ; 
        LAYER met4 ;
            RECT 0 0 1301.6 1272.8 ; 
        LAYER met5 ;
            RECT 0 0 1301.6 1272.8 ; 
    END 
END bigflip_sky130_stack 
END LIBRARY 

