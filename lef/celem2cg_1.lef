VERSION 5.8 ; 
MACRO celem2cg_1 ; 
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
                RECT 3.555 1.105 4.145 1.275 ; 
                RECT 0.195 0.425 0.365 2.295 ; 
                RECT 0.115 0.425 0.445 0.595 ; 
                RECT 0.115 1.785 0.445 1.955 ; 
                RECT 0.115 2.125 0.445 2.295 ; 
                RECT 3.895 1.105 4.225 1.275 ; 
        END 
    END Y 
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.455 0.765 1.625 1.615 ; 
                RECT 4.825 0.765 4.995 1.275 ; 
                RECT 1.375 1.105 1.705 1.275 ; 
                RECT 4.745 1.105 5.075 1.275 ; 
        END 
    END A 
    PIN B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 6.095 1.105 6.695 1.275 ; 
                RECT 3.135 1.445 6.265 1.615 ; 
                RECT 3.135 0.765 3.305 1.615 ; 
                RECT 6.095 1.105 6.265 1.615 ; 
                RECT 3.055 1.105 3.385 1.275 ; 
                RECT 6.445 1.105 6.775 1.275 ; 
        END 
    END B 
    PIN CLK 
        DIRECTION INPUT ; 
        USE CLOCK ; 
        PORT 
            LAYER li1 ;
                RECT 5.675 0.765 7.545 0.935 ; 
                RECT 5.675 0.765 5.845 1.275 ; 
                RECT 7.375 0.765 7.545 1.615 ; 
                RECT 5.595 1.105 5.925 1.275 ; 
                RECT 7.295 1.105 7.625 1.275 ; 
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
            RECT 1.035 1.785 1.205 2.72 ; 
            RECT 5.04 2.125 5.21 2.72 ; 
            RECT 6.74 2.125 6.91 2.72 ; 
            RECT 1.035 0 1.205 0.595 ; 
            RECT 2.715 0 2.885 0.595 ; 
            RECT 6.74 0 6.91 0.595 ; 
            RECT 0.955 0.425 1.285 0.595 ; 
            RECT 2.635 0.425 2.965 0.595 ; 
            RECT 6.66 0.425 6.99 0.595 ; 
            RECT 1.035 1.785 1.205 2.295 ; 
            RECT 0.955 1.785 1.285 1.955 ; 
            RECT 0.955 2.125 1.285 2.295 ; 
            RECT 4.96 2.125 5.29 2.295 ; 
            RECT 6.66 2.125 6.99 2.295 ; 
            RECT 2.295 1.785 4.145 1.955 ; 
            RECT 7.375 2.125 7.965 2.295 ; 
            RECT 2.295 1.105 2.465 1.955 ; 
            RECT 3.975 1.785 4.145 2.295 ; 
            RECT 7.795 0.425 7.965 2.295 ; 
            RECT 2.215 1.105 2.545 1.275 ; 
            RECT 7.715 0.425 8.045 0.595 ; 
            RECT 7.715 2.125 8.045 2.295 ; 
            RECT 4.395 1.785 5.845 1.955 ; 
            RECT 5.675 2.125 6.265 2.295 ; 
            RECT 4.395 1.785 4.565 2.295 ; 
            RECT 5.675 1.785 5.845 2.295 ; 
            RECT 4.315 2.125 4.645 2.295 ; 
            RECT 6.015 2.125 6.345 2.295 ; 
            RECT 1.67 0.425 2.465 0.595 ; 
            RECT 3.135 0.425 3.725 0.595 ; 
            RECT 1.59 0.425 1.92 0.595 ; 
            RECT 3.475 0.425 3.805 0.595 ; 
            RECT 3.135 2.125 3.725 2.295 ; 
            RECT 0.615 1.105 0.785 2.295 ; 
            RECT 4.395 0.425 4.565 1.275 ; 
            RECT 0.535 1.105 0.865 1.275 ; 
            RECT 3.475 2.125 3.805 2.295 ; 
            RECT 4.315 0.425 4.645 0.595 ; 
            RECT 0 -0.085 8.28 0.085 ; 
            RECT 0 2.635 8.28 2.805 ; 
        LAYER met1 ;
            RECT 1.47 0.78 4.98 0.92 ; 
            RECT 1.395 0.735 1.685 0.965 ; 
            RECT 4.765 0.735 5.055 0.965 ; 
            RECT 0.21 1.12 3.71 1.26 ; 
            RECT 0.135 1.075 0.425 1.305 ; 
            RECT 3.495 1.075 3.785 1.305 ; 
            RECT 3.99 2.14 7.53 2.28 ; 
            RECT 3.915 2.095 4.205 2.325 ; 
            RECT 7.315 2.095 7.605 2.325 ; 
            RECT 2.31 0.44 3.29 0.58 ; 
            RECT 2.235 0.395 2.525 0.625 ; 
            RECT 3.075 0.395 3.365 0.625 ; 
            RECT 3.57 1.46 4.55 1.6 ; 
            RECT 0.63 2.14 3.71 2.28 ; 
            RECT 3.57 1.46 3.71 2.28 ; 
            RECT 4.41 1.12 4.55 1.6 ; 
            RECT 0.555 2.095 0.845 2.325 ; 
            RECT 3.075 2.095 3.365 2.325 ; 
            RECT 4.335 1.075 4.625 1.305 ; 
    END 
END celem2cg_1 
END LIBRARY 

