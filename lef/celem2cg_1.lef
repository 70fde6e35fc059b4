VERSION 5.8 ;
MACRO celem2cg_1
    CLASS CORE  ;
    FOREIGN celem2cg_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 8.28 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.195 0.425 0.365 2.295 ;
                RECT 4.015 0.765 4.185 1.275 ;
                RECT 0.115 0.425 0.445 0.595 ;
                RECT 0.115 1.785 0.445 1.955 ;
                RECT 0.115 2.125 0.445 2.295 ;
                RECT 3.935 1.105 4.265 1.275 ;
            LAYER met1 ;
                RECT 0.21 0.78 4.17 0.92 ;
                RECT 0.135 0.735 0.425 0.965 ;
                RECT 3.955 0.735 4.245 0.965 ;
        END
    END Y
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.465 0.765 1.635 1.615 ;
                RECT 1.385 1.105 1.715 1.275 ;
                RECT 4.795 1.105 5.125 1.275 ;
            LAYER met1 ;
                RECT 1.48 1.12 5.03 1.26 ;
                RECT 1.405 1.075 1.695 1.305 ;
                RECT 4.815 1.075 5.105 1.305 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.165 1.445 6.765 1.615 ;
                RECT 3.165 0.765 3.335 1.615 ;
                RECT 6.595 1.105 6.765 1.615 ;
                RECT 3.085 1.105 3.415 1.275 ;
                RECT 6.515 1.105 6.845 1.275 ;
        END
    END B
    PIN CLK
        DIRECTION INPUT ;
        USE CLOCK ;
        PORT
            LAYER li1 ;
                RECT 5.735 0.765 7.625 0.935 ;
                RECT 5.735 0.765 5.905 1.275 ;
                RECT 7.455 0.765 7.625 1.615 ;
                RECT 5.655 1.105 5.985 1.275 ;
                RECT 7.375 1.105 7.705 1.275 ;
        END
    END CLK
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 8.28 0.24 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 8.28 0.95 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.305 8.47 2.91 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 2.48 8.28 2.96 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.83 1.785 1 2.72 ;
            RECT 5.23 2.125 5.4 2.72 ;
            RECT 6.81 2.125 6.98 2.72 ;
            RECT 0.83 0 1 0.595 ;
            RECT 2.53 0 2.7 0.595 ;
            RECT 6.81 0 6.98 0.595 ;
            RECT 0.75 0.425 1.08 0.595 ;
            RECT 2.45 0.425 2.78 0.595 ;
            RECT 6.73 0.425 7.06 0.595 ;
            RECT 0.83 1.785 1 2.295 ;
            RECT 0.75 1.785 1.08 1.955 ;
            RECT 0.75 2.125 1.08 2.295 ;
            RECT 5.15 2.125 5.48 2.295 ;
            RECT 6.73 2.125 7.06 2.295 ;
            RECT 2.315 1.105 2.485 2.295 ;
            RECT 7.875 0.425 8.045 2.295 ;
            RECT 2.235 1.105 2.565 1.275 ;
            RECT 7.795 0.425 8.125 0.595 ;
            RECT 7.795 2.125 8.125 2.295 ;
            RECT 4.445 1.785 6.12 1.955 ;
            RECT 4.445 1.785 4.615 2.295 ;
            RECT 5.95 1.785 6.12 2.295 ;
            RECT 4.365 2.125 4.695 2.295 ;
            RECT 5.87 2.125 6.2 2.295 ;
            RECT 1.6 0.425 1.93 0.595 ;
            RECT 3.3 0.425 3.63 0.595 ;
            RECT 0.615 1.105 0.785 1.615 ;
            RECT 3.38 1.785 3.55 2.295 ;
            RECT 4.445 0.425 4.615 0.935 ;
            RECT 0.535 1.105 0.865 1.275 ;
            RECT 3.3 2.125 3.63 2.295 ;
            RECT 4.365 0.425 4.695 0.595 ;
            RECT 0 -0.085 8.28 0.085 ;
            RECT 0 2.635 8.28 2.805 ;
        LAYER met1 ;
            RECT 2.33 2.14 8.03 2.28 ;
            RECT 2.255 2.095 2.545 2.325 ;
            RECT 7.815 2.095 8.105 2.325 ;
            RECT 1.695 0.44 3.535 0.58 ;
            RECT 1.62 0.395 1.91 0.625 ;
            RECT 3.32 0.395 3.61 0.625 ;
            RECT 4.46 0.78 5.385 0.92 ;
            RECT 0.63 1.46 5.385 1.6 ;
            RECT 3.395 1.46 3.535 1.94 ;
            RECT 5.245 0.78 5.385 1.6 ;
            RECT 0.555 1.415 0.845 1.645 ;
            RECT 3.32 1.755 3.61 1.985 ;
            RECT 4.385 0.735 4.675 0.965 ;
    END
END celem2cg_1
END LIBRARY

