VERSION 5.8 ; 
MACRO tuff_1 ; 
    CLASS CORE  ;
    FOREIGN tuff_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 11.04 BY 2.72 ;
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
                RECT 3.285 0.765 3.455 1.615 ; 
                RECT 3.205 1.105 3.535 1.275 ; 
        END 
    END D 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 10.41 0.425 10.58 2.295 ; 
                RECT 10.33 0.425 10.66 0.595 ; 
                RECT 10.33 1.785 10.66 1.955 ; 
                RECT 10.33 2.125 10.66 2.295 ; 
        END 
    END Q 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 11.04 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 11.04 0.95 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.19 1.305 11.23 2.91 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 11.04 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 1.035 2.125 1.205 2.72 ; 
            RECT 2.865 2.125 3.035 2.72 ; 
            RECT 5.485 2.125 5.655 2.72 ; 
            RECT 8.53 1.785 8.7 2.72 ; 
            RECT 9.725 2.125 9.895 2.72 ; 
            RECT 1.035 0 1.205 0.595 ; 
            RECT 2.23 0 2.4 0.595 ; 
            RECT 5.055 0 5.225 0.595 ; 
            RECT 7.69 0 7.86 0.595 ; 
            RECT 9.725 0 9.895 0.595 ; 
            RECT 0.955 0.425 1.285 0.595 ; 
            RECT 2.15 0.425 2.48 0.595 ; 
            RECT 4.975 0.425 5.305 0.595 ; 
            RECT 7.61 0.425 7.94 0.595 ; 
            RECT 9.645 0.425 9.975 0.595 ; 
            RECT 8.53 1.785 8.7 2.295 ; 
            RECT 0.955 2.125 1.285 2.295 ; 
            RECT 2.785 2.125 3.115 2.295 ; 
            RECT 5.405 2.125 5.735 2.295 ; 
            RECT 8.45 1.785 8.78 1.955 ; 
            RECT 8.45 2.125 8.78 2.295 ; 
            RECT 9.645 2.125 9.975 2.295 ; 
            RECT 6.27 1.105 6.795 1.275 ; 
            RECT 2.23 1.785 2.4 2.295 ; 
            RECT 4.125 1.105 4.295 1.955 ; 
            RECT 6.27 1.105 6.44 1.955 ; 
            RECT 8.53 0.425 8.7 1.275 ; 
            RECT 2.15 2.125 2.48 2.295 ; 
            RECT 4.045 1.105 4.375 1.275 ; 
            RECT 6.545 1.105 6.875 1.275 ; 
            RECT 8.45 0.425 8.78 0.595 ; 
            RECT 2.65 1.105 3.035 1.275 ; 
            RECT 5.055 1.105 5.44 1.275 ; 
            RECT 0.195 0.425 0.365 2.295 ; 
            RECT 8.11 0.425 8.28 1.275 ; 
            RECT 0.115 0.425 0.445 0.595 ; 
            RECT 0.115 2.125 0.445 2.295 ; 
            RECT 2.57 1.105 2.9 1.275 ; 
            RECT 5.19 1.105 5.52 1.275 ; 
            RECT 8.03 1.105 8.36 1.275 ; 
            RECT 1.455 0.425 1.84 0.595 ; 
            RECT 1.035 0.765 1.625 0.935 ; 
            RECT 1.035 1.445 1.84 1.615 ; 
            RECT 1.035 0.765 1.205 1.615 ; 
            RECT 1.455 0.425 1.625 0.935 ; 
            RECT 1.67 1.445 1.84 2.295 ; 
            RECT 4.625 1.105 4.795 1.615 ; 
            RECT 7.475 1.105 7.645 1.955 ; 
            RECT 1.59 0.425 1.92 0.595 ; 
            RECT 1.59 2.125 1.92 2.295 ; 
            RECT 4.545 1.105 4.875 1.275 ; 
            RECT 7.395 1.105 7.725 1.275 ; 
            RECT 2.65 0.425 3.875 0.595 ; 
            RECT 1.795 0.765 2.82 0.935 ; 
            RECT 1.455 1.105 1.965 1.275 ; 
            RECT 3.705 2.125 4.51 2.295 ; 
            RECT 1.795 0.765 1.965 1.275 ; 
            RECT 2.65 0.425 2.82 0.935 ; 
            RECT 3.705 0.425 3.875 2.295 ; 
            RECT 1.375 1.105 1.705 1.275 ; 
            RECT 3.625 0.425 3.955 0.595 ; 
            RECT 4.26 2.125 4.59 2.295 ; 
            RECT 5.84 0.765 6.01 1.275 ; 
            RECT 9.09 0.425 9.26 2.295 ; 
            RECT 5.76 1.105 6.09 1.275 ; 
            RECT 9.01 0.425 9.34 0.595 ; 
            RECT 9.01 2.125 9.34 2.295 ; 
            RECT 6.27 0.425 6.795 0.595 ; 
            RECT 6.625 0.765 7.215 0.935 ; 
            RECT 9.51 1.105 10.16 1.275 ; 
            RECT 6.625 0.425 6.795 0.935 ; 
            RECT 7.045 0.765 7.215 2.295 ; 
            RECT 9.51 1.105 9.68 1.615 ; 
            RECT 6.19 0.425 6.52 0.595 ; 
            RECT 6.965 2.125 7.295 2.295 ; 
            RECT 9.43 1.105 9.76 1.275 ; 
            RECT 9.91 1.105 10.24 1.275 ; 
            RECT 0 -0.085 11.04 0.085 ; 
            RECT 0 2.635 11.04 2.805 ; 
        LAYER met1 ;
            RECT 6.285 1.12 8.685 1.26 ; 
            RECT 2.245 1.8 6.425 1.94 ; 
            RECT 2.17 1.755 2.46 1.985 ; 
            RECT 4.065 1.755 4.355 1.985 ; 
            RECT 6.21 1.075 6.5 1.305 ; 
            RECT 6.21 1.755 6.5 1.985 ; 
            RECT 8.47 1.075 8.76 1.305 ; 
            RECT 5.5 0.44 8.265 0.58 ; 
            RECT 0.21 1.12 5.64 1.26 ; 
            RECT 5.5 0.44 5.64 1.26 ; 
            RECT 0.135 1.075 0.425 1.305 ; 
            RECT 2.805 1.075 3.095 1.305 ; 
            RECT 4.995 1.075 5.285 1.305 ; 
            RECT 8.05 0.395 8.34 0.625 ; 
            RECT 1.685 1.46 6.78 1.6 ; 
            RECT 6.64 1.8 7.63 1.94 ; 
            RECT 6.64 1.46 6.78 1.94 ; 
            RECT 1.61 1.415 1.9 1.645 ; 
            RECT 4.565 1.415 4.855 1.645 ; 
            RECT 7.415 1.755 7.705 1.985 ; 
            RECT 5.855 0.78 9.245 0.92 ; 
            RECT 5.78 0.735 6.07 0.965 ; 
            RECT 9.03 0.735 9.32 0.965 ; 
            RECT 7.06 1.46 9.665 1.6 ; 
            RECT 6.985 1.415 7.275 1.645 ; 
            RECT 9.45 1.415 9.74 1.645 ; 
    END 
END tuff_1 
END LIBRARY 

