VERSION 5.8 ;
MACRO tuff_1
    CLASS CORE  ;
    FOREIGN tuff_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 9.66 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN CLK
        DIRECTION INPUT ;
        USE CLOCK ;
        PORT
            LAYER li1 ;
                RECT 0.615 0.765 0.785 1.615 ;
                RECT 0.535 1.105 0.865 1.275 ;
        END
    END CLK
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.875 0.765 3.045 1.615 ;
                RECT 2.795 1.105 3.125 1.275 ;
        END
    END D
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 9.18 0.425 9.35 2.295 ;
                RECT 9.1 0.425 9.43 0.595 ;
                RECT 9.1 1.785 9.43 1.955 ;
                RECT 9.1 2.125 9.43 2.295 ;
        END
    END Q
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 9.66 0.24 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 9.66 0.95 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.305 9.85 2.91 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 2.48 9.66 2.96 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.83 2.125 1 2.72 ;
            RECT 2.535 2.125 2.705 2.72 ;
            RECT 4.93 2.125 5.1 2.72 ;
            RECT 7.415 1.785 7.585 2.72 ;
            RECT 8.545 2.125 8.715 2.72 ;
            RECT 0.83 0 1 0.595 ;
            RECT 1.89 0 2.06 0.595 ;
            RECT 4.43 0 4.6 0.595 ;
            RECT 6.915 0 7.085 0.595 ;
            RECT 8.545 0 8.715 0.595 ;
            RECT 0.75 0.425 1.08 0.595 ;
            RECT 1.81 0.425 2.14 0.595 ;
            RECT 4.35 0.425 4.68 0.595 ;
            RECT 6.835 0.425 7.165 0.595 ;
            RECT 8.465 0.425 8.795 0.595 ;
            RECT 7.415 1.785 7.585 2.295 ;
            RECT 0.75 2.125 1.08 2.295 ;
            RECT 2.455 2.125 2.785 2.295 ;
            RECT 4.85 2.125 5.18 2.295 ;
            RECT 7.335 1.785 7.665 1.955 ;
            RECT 7.335 2.125 7.665 2.295 ;
            RECT 8.465 2.125 8.795 2.295 ;
            RECT 1.89 1.445 2.06 2.295 ;
            RECT 3.715 1.105 3.885 1.615 ;
            RECT 5.715 1.105 5.885 1.615 ;
            RECT 1.81 2.125 2.14 2.295 ;
            RECT 3.635 1.105 3.965 1.275 ;
            RECT 5.635 1.105 5.965 1.275 ;
            RECT 7.335 0.425 7.665 0.595 ;
            RECT 6.915 1.445 7.3 1.615 ;
            RECT 0.195 0.425 0.365 2.295 ;
            RECT 2.32 1.105 2.49 1.955 ;
            RECT 4.715 1.105 4.885 1.955 ;
            RECT 6.915 1.445 7.085 2.295 ;
            RECT 7.13 1.105 7.3 1.615 ;
            RECT 0.115 0.425 0.445 0.595 ;
            RECT 0.115 2.125 0.445 2.295 ;
            RECT 2.24 1.105 2.57 1.275 ;
            RECT 4.635 1.105 4.965 1.275 ;
            RECT 7.05 1.105 7.38 1.275 ;
            RECT 6.145 1.105 6.745 1.275 ;
            RECT 1.33 1.445 1.5 2.295 ;
            RECT 1.25 0.425 1.58 0.595 ;
            RECT 1.25 2.125 1.58 2.295 ;
            RECT 4.135 1.105 4.465 1.275 ;
            RECT 6.495 1.105 6.825 1.275 ;
            RECT 2.535 0.425 3.465 0.595 ;
            RECT 1.33 0.765 2.705 0.935 ;
            RECT 1.115 1.105 1.5 1.275 ;
            RECT 3.295 2.125 4.1 2.295 ;
            RECT 1.33 0.765 1.5 1.275 ;
            RECT 2.535 0.425 2.705 0.935 ;
            RECT 3.295 0.425 3.465 2.295 ;
            RECT 1.035 1.105 1.365 1.275 ;
            RECT 3.215 0.425 3.545 0.595 ;
            RECT 3.85 2.125 4.18 2.295 ;
            RECT 5.215 0.765 8.145 0.935 ;
            RECT 7.55 1.445 8.145 1.615 ;
            RECT 5.215 0.765 5.385 1.275 ;
            RECT 7.55 0.765 7.72 1.615 ;
            RECT 7.975 0.425 8.145 0.935 ;
            RECT 7.975 1.445 8.145 2.295 ;
            RECT 5.135 1.105 5.465 1.275 ;
            RECT 7.895 0.425 8.225 0.595 ;
            RECT 7.895 2.125 8.225 2.295 ;
            RECT 8.19 1.105 8.93 1.275 ;
            RECT 6.145 2.125 6.745 2.295 ;
            RECT 6.575 1.445 6.745 2.295 ;
            RECT 5.35 0.425 5.68 0.595 ;
            RECT 6.065 2.125 6.395 2.295 ;
            RECT 8.11 1.105 8.44 1.275 ;
            RECT 8.68 1.105 9.01 1.275 ;
            RECT 0 -0.085 9.66 0.085 ;
            RECT 0 2.635 9.66 2.805 ;
        LAYER met1 ;
            RECT 7.43 0.78 8.7 0.92 ;
            RECT 1.905 1.46 6.3 1.6 ;
            RECT 6.16 1.8 8.7 1.94 ;
            RECT 6.16 1.46 6.3 1.94 ;
            RECT 7.43 0.44 7.57 0.92 ;
            RECT 8.56 0.78 8.7 1.94 ;
            RECT 1.83 1.415 2.12 1.645 ;
            RECT 3.655 1.415 3.945 1.645 ;
            RECT 5.655 1.415 5.945 1.645 ;
            RECT 7.355 0.395 7.645 0.625 ;
            RECT 0.21 1.8 5.87 1.94 ;
            RECT 5.73 2.14 7.07 2.28 ;
            RECT 5.73 1.8 5.87 2.28 ;
            RECT 0.135 1.755 0.425 1.985 ;
            RECT 2.26 1.755 2.55 1.985 ;
            RECT 4.655 1.755 4.945 1.985 ;
            RECT 6.855 2.095 7.145 2.325 ;
            RECT 1.345 1.12 6.3 1.26 ;
            RECT 1.345 0.44 1.485 1.6 ;
            RECT 1.27 0.395 1.56 0.625 ;
            RECT 1.27 1.415 1.56 1.645 ;
            RECT 4.155 1.075 4.445 1.305 ;
            RECT 6.085 1.075 6.375 1.305 ;
            RECT 5.445 0.44 6.73 0.58 ;
            RECT 6.59 1.12 8.345 1.26 ;
            RECT 6.59 0.44 6.73 1.6 ;
            RECT 5.37 0.395 5.66 0.625 ;
            RECT 6.515 1.415 6.805 1.645 ;
            RECT 8.13 1.075 8.42 1.305 ;
    END
END tuff_1
END LIBRARY

