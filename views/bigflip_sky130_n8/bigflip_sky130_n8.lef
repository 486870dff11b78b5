# bigflip_sky130_n8: written by bigflip tile from the kit file and the leaf cells; do not edit.
VERSION 5.8 ; 
MACRO bigflip_sky130_n8 ; 
    CLASS BLOCK  ;
    FOREIGN bigflip_sky130_n8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 858.5 BY 1005.8 ;
    PIN VP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 1.5 1 3.5 ; 
        END 
    END VP 
    PIN VN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0 4.5 1 6.5 ; 
        END 
    END VN 
    PIN VREC 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 742.8 0 743.8 1 ; 
        END 
    END VREC 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met4 ;
                RECT 0 7.5 1 9.5 ; 
        END 
    END VSS 
    PIN VDD_HV 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met4 ;
                RECT 0 10.5 1 12.5 ; 
        END 
    END VDD_HV 
    PIN VDD_LV 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met4 ;
                RECT 0 13.5 1 15.5 ; 
        END 
    END VDD_LV 
    PIN PHI_P1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 8.2 0 9.2 1 ; 
        END 
    END PHI_P1 
    PIN PHI_P2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 90 0 91 1 ; 
        END 
    END PHI_P2 
    PIN PHI_P3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 171.8 0 172.8 1 ; 
        END 
    END PHI_P3 
    PIN PHI_P4 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 253.6 0 254.6 1 ; 
        END 
    END PHI_P4 
    PIN PHI_P5 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 335.4 0 336.4 1 ; 
        END 
    END PHI_P5 
    PIN PHI_P6 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 417.2 0 418.2 1 ; 
        END 
    END PHI_P6 
    PIN PHI_P7 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 499 0 500 1 ; 
        END 
    END PHI_P7 
    PIN PHI_P8 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 580.8 0 581.8 1 ; 
        END 
    END PHI_P8 
    PIN PHI_N1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 49.1 0 50.1 1 ; 
        END 
    END PHI_N1 
    PIN PHI_N2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 130.9 0 131.9 1 ; 
        END 
    END PHI_N2 
    PIN PHI_N3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 212.7 0 213.7 1 ; 
        END 
    END PHI_N3 
    PIN PHI_N4 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 294.5 0 295.5 1 ; 
        END 
    END PHI_N4 
    PIN PHI_N5 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 376.3 0 377.3 1 ; 
        END 
    END PHI_N5 
    PIN PHI_N6 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 458.1 0 459.1 1 ; 
        END 
    END PHI_N6 
    PIN PHI_N7 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 539.9 0 540.9 1 ; 
        END 
    END PHI_N7 
    PIN PHI_N8 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 621.7 0 622.7 1 ; 
        END 
    END PHI_N8 
    PIN PHI_0P 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 662.6 0 663.6 1 ; 
        END 
    END PHI_0P 
    PIN PHI_0N 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 703.5 0 704.5 1 ; 
        END 
    END PHI_0N 
    OBS 
        LAYER li1 ;
            RECT 0 0 858.5 1005.8 ; 
        LAYER met1 ;
            RECT 0 0 858.5 1005.8 ; 
        LAYER met2 ;
            RECT 0 0 858.5 1005.8 ; 
        LAYER met3 ;
            RECT 0 0 858.5 1005.8 ; 
        LAYER met4 ;
            RECT 0 0 858.5 1005.8 ; 
        LAYER met5 ;
            RECT 0 0 858.5 1005.8 ; 
    END 
END bigflip_sky130_n8 
END LIBRARY 

