VERSION 5.8 ;
MACRO celem2_1
    CLASS CORE  ;
    FOREIGN celem2_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.06 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.195 0.425 0.365 2.295 ;
                RECT 3.245 0.765 3.415 1.275 ;
                RECT 0.115 0.425 0.445 0.595 ;
                RECT 0.115 1.785 0.445 1.955 ;
                RECT 0.115 2.125 0.445 2.295 ;
                RECT 3.165 1.105 3.495 1.275 ;
            LAYER met1 ;
                RECT 0.21 0.44 3.4 0.58 ;
                RECT 3.26 0.44 3.4 0.92 ;
                RECT 0.135 0.395 0.425 0.625 ;
                RECT 3.185 0.735 3.475 0.965 ;
        END
    END Y
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.395 0.765 1.565 1.615 ;
                RECT 1.315 1.105 1.645 1.275 ;
                RECT 3.72 1.105 4.05 1.275 ;
            LAYER met1 ;
                RECT 1.41 1.12 3.955 1.26 ;
                RECT 1.335 1.075 1.625 1.305 ;
                RECT 3.74 1.075 4.03 1.305 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.475 1.445 4.525 1.615 ;
                RECT 2.475 0.765 2.645 1.615 ;
                RECT 4.355 1.105 4.525 1.615 ;
                RECT 2.395 1.105 2.725 1.275 ;
                RECT 4.275 1.105 4.605 1.275 ;
        END
    END B
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 5.06 0.24 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 5.06 0.95 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.305 5.25 2.91 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 2.48 5.06 2.96 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.84 1.785 1.01 2.72 ;
            RECT 4.085 2.125 4.255 2.72 ;
            RECT 0.84 0 1.01 0.595 ;
            RECT 4.085 0 4.255 0.595 ;
            RECT 0.76 0.425 1.09 0.595 ;
            RECT 4.005 0.425 4.335 0.595 ;
            RECT 0.84 1.785 1.01 2.295 ;
            RECT 0.76 1.785 1.09 1.955 ;
            RECT 0.76 2.125 1.09 2.295 ;
            RECT 4.005 2.125 4.335 2.295 ;
            RECT 3.585 1.785 4.86 1.955 ;
            RECT 3.585 1.785 3.755 2.295 ;
            RECT 4.69 1.785 4.86 2.295 ;
            RECT 3.505 2.125 3.835 2.295 ;
            RECT 4.61 2.125 4.94 2.295 ;
            RECT 3.585 0.765 4.86 0.935 ;
            RECT 3.585 0.425 3.755 0.935 ;
            RECT 4.69 0.425 4.86 0.935 ;
            RECT 3.505 0.425 3.835 0.595 ;
            RECT 4.61 0.425 4.94 0.595 ;
            RECT 0.625 0.765 0.795 1.275 ;
            RECT 2.815 0.425 2.985 0.935 ;
            RECT 2.815 1.785 2.985 2.295 ;
            RECT 0.545 1.105 0.875 1.275 ;
            RECT 2.735 0.425 3.065 0.595 ;
            RECT 2.735 2.125 3.065 2.295 ;
            RECT 0 -0.085 5.06 0.085 ;
            RECT 0 2.635 5.06 2.805 ;
        LAYER met1 ;
            RECT 0.64 0.78 2.97 0.92 ;
            RECT 0.855 1.46 2.97 1.6 ;
            RECT 0.855 0.78 0.995 1.6 ;
            RECT 2.83 1.46 2.97 1.94 ;
            RECT 0.565 0.735 0.855 0.965 ;
            RECT 2.755 0.735 3.045 0.965 ;
            RECT 2.755 1.755 3.045 1.985 ;
    END
END celem2_1
END LIBRARY

