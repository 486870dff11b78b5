# bigflip_sg13g2_n4: written by bigflip tile from the kit file and the leaf cells; do not edit.
VERSION 5.8 ; 
MACRO bigflip_sg13g2_n4 ; 
    CLASS BLOCK  ;
    FOREIGN bigflip_sg13g2_n4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 578.4 BY 632.33 ;
    PIN VP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 0 1.5 1 3.5 ; 
        END 
    END VP 
    PIN VN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 0 4.5 1 6.5 ; 
        END 
    END VN 
    PIN VREC 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 343.55 0 344.55 1 ; 
        END 
    END VREC 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal3 ;
                RECT 0 7.5 1 9.5 ; 
        END 
    END VSS 
    PIN VDD_HV 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 0 10.5 1 12.5 ; 
        END 
    END VDD_HV 
    PIN VDD_LV 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 0 13.5 1 15.5 ; 
        END 
    END VDD_LV 
    PIN PHI_P1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 6.6 0 7.6 1 ; 
        END 
    END PHI_P1 
    PIN PHI_P2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 73.99 0 74.99 1 ; 
        END 
    END PHI_P2 
    PIN PHI_P3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 141.38 0 142.38 1 ; 
        END 
    END PHI_P3 
    PIN PHI_P4 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 208.77 0 209.77 1 ; 
        END 
    END PHI_P4 
    PIN PHI_N1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 40.295 0 41.295 1 ; 
        END 
    END PHI_N1 
    PIN PHI_N2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 107.685 0 108.685 1 ; 
        END 
    END PHI_N2 
    PIN PHI_N3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 175.075 0 176.075 1 ; 
        END 
    END PHI_N3 
    PIN PHI_N4 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 242.465 0 243.465 1 ; 
        END 
    END PHI_N4 
    PIN PHI_0P 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 276.16 0 277.16 1 ; 
        END 
    END PHI_0P 
    PIN PHI_0N 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 309.855 0 310.855 1 ; 
        END 
    END PHI_0N 
    OBS 
        LAYER Metal1 ;
            RECT 0 0 578.4 632.33 ; 
        LAYER Metal2 ;
            RECT 0 0 578.4 632.33 ; 
        LAYER Metal3 ;
            RECT 0 0 578.4 632.33 ; 
        LAYER Metal4 ;
            RECT 0 0 578.4 632.33 ; 
        LAYER Metal5 ;
            RECT 0 0 578.4 632.33 ; 
        LAYER TopMetal1 ;
            RECT 0 0 578.4 632.33 ; 
    END 
END bigflip_sg13g2_n4 
END LIBRARY 

