# bigflip_case: written for tests/test_datasheet.py; do not edit.
VERSION 5.8 ;
MACRO bigflip_case ;
    CLASS BLOCK ;
    SIZE 644.5 BY 682.4 ;
    PIN VP
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 0 1.5 1 3.5 ;
        END
    END VP
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met4 ;
                RECT 0 4.5 1 6.5 ;
        END
    END VSS
    PIN PHI_P1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 10 0 11 1 ;
        END
    END PHI_P1
    PIN PHI_P2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 12 0 13 1 ;
        END
    END PHI_P2
END bigflip_case
END LIBRARY
