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
                RECT 4.065 0.765 4.235 1.275 ;
                RECT 0.115 0.425 0.445 0.595 ;
                RECT 0.115 1.785 0.445 1.955 ;
                RECT 0.115 2.125 0.445 2.295 ;
                RECT 3.985 1.105 4.315 1.275 ;
            LAYER met1 ;
                RECT 0.21 1.12 4.22 1.26 ;
                RECT 4.08 0.78 4.22 1.26 ;
                RECT 0.135 1.075 0.425 1.305 ;
                RECT 4.005 0.735 4.295 0.965 ;
        END
    END Y
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.485 0.765 1.655 1.615 ;
                RECT 4.905 1.105 5.075 1.615 ;
                RECT 1.405 1.105 1.735 1.275 ;
                RECT 4.825 1.105 5.155 1.275 ;
            LAYER met1 ;
                RECT 1.5 1.46 5.06 1.6 ;
                RECT 1.425 1.415 1.715 1.645 ;
                RECT 4.845 1.415 5.135 1.645 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.205 0.765 3.375 1.955 ;
                RECT 6.585 1.105 6.755 1.955 ;
                RECT 3.125 1.105 3.455 1.275 ;
                RECT 6.505 1.105 6.835 1.275 ;
            LAYER met1 ;
                RECT 3.22 1.8 6.74 1.94 ;
                RECT 3.145 1.755 3.435 1.985 ;
                RECT 6.525 1.755 6.815 1.985 ;
        END
    END B
    PIN CLK
        DIRECTION INPUT ;
        USE CLOCK ;
        PORT
            LAYER li1 ;
                RECT 5.745 0.765 7.595 0.935 ;
                RECT 5.745 0.765 5.915 1.275 ;
                RECT 7.425 0.765 7.595 1.615 ;
                RECT 5.665 1.105 5.995 1.275 ;
                RECT 7.345 1.105 7.675 1.275 ;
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
            RECT 0.84 1.785 1.01 2.72 ;
            RECT 5.12 2.125 5.29 2.72 ;
            RECT 6.8 2.125 6.97 2.72 ;
            RECT 0.84 0 1.01 0.595 ;
            RECT 2.775 0 2.945 0.595 ;
            RECT 6.8 0 6.97 0.595 ;
            RECT 0.76 0.425 1.09 0.595 ;
            RECT 2.695 0.425 3.025 0.595 ;
            RECT 6.72 0.425 7.05 0.595 ;
            RECT 0.84 1.785 1.01 2.295 ;
            RECT 0.76 1.785 1.09 1.955 ;
            RECT 0.76 2.125 1.09 2.295 ;
            RECT 5.04 2.125 5.37 2.295 ;
            RECT 6.72 2.125 7.05 2.295 ;
            RECT 2.345 1.105 2.515 2.295 ;
            RECT 7.845 0.425 8.015 2.295 ;
            RECT 2.265 1.105 2.595 1.275 ;
            RECT 7.765 0.425 8.095 0.595 ;
            RECT 7.765 2.125 8.095 2.295 ;
            RECT 4.485 1.785 6.13 1.955 ;
            RECT 4.485 1.785 4.655 2.295 ;
            RECT 5.96 1.785 6.13 2.295 ;
            RECT 4.405 2.125 4.735 2.295 ;
            RECT 5.88 2.125 6.21 2.295 ;
            RECT 1.825 0.425 1.995 0.935 ;
            RECT 3.545 0.425 3.715 0.935 ;
            RECT 1.745 0.425 2.075 0.595 ;
            RECT 3.465 0.425 3.795 0.595 ;
            RECT 3.545 1.445 4.655 1.615 ;
            RECT 2.775 2.125 3.715 2.295 ;
            RECT 0.625 1.105 0.795 1.615 ;
            RECT 2.775 1.785 2.945 2.295 ;
            RECT 3.545 1.445 3.715 2.295 ;
            RECT 4.485 0.425 4.655 1.615 ;
            RECT 0.545 1.105 0.875 1.275 ;
            RECT 3.465 2.125 3.795 2.295 ;
            RECT 4.405 0.425 4.735 0.595 ;
            RECT 0 -0.085 8.28 0.085 ;
            RECT 0 2.635 8.28 2.805 ;
        LAYER met1 ;
            RECT 2.36 2.14 8 2.28 ;
            RECT 7.86 1.8 8 2.28 ;
            RECT 2.285 2.095 2.575 2.325 ;
            RECT 7.785 1.755 8.075 1.985 ;
            RECT 1.84 0.78 3.7 0.92 ;
            RECT 1.765 0.735 2.055 0.965 ;
            RECT 3.485 0.735 3.775 0.965 ;
            RECT 0.64 1.46 0.995 1.6 ;
            RECT 0.855 1.8 2.93 1.94 ;
            RECT 0.855 1.46 0.995 1.94 ;
            RECT 0.565 1.415 0.855 1.645 ;
            RECT 2.715 1.755 3.005 1.985 ;
    END
END celem2cg_1
END LIBRARY

