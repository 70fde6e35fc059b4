VERSION 5.8 ;
MACRO rhff_dice_1
    CLASS CORE  ;
    FOREIGN rhff_dice_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 26.68 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN CLK
        DIRECTION INPUT ;
        USE CLOCK ;
        PORT
            LAYER li1 ;
                RECT 11.995 0.765 13.1 0.935 ;
                RECT 11.175 1.105 12.165 1.275 ;
                RECT 11.175 0.765 11.345 1.615 ;
                RECT 11.995 0.765 12.165 1.275 ;
                RECT 12.93 0.765 13.1 1.275 ;
                RECT 15.87 0.765 16.04 1.275 ;
                RECT 18.81 0.765 18.98 1.275 ;
                RECT 21.75 0.765 21.92 1.275 ;
                RECT 11.095 1.105 11.425 1.275 ;
                RECT 11.575 1.105 11.905 1.275 ;
                RECT 12.85 1.105 13.18 1.275 ;
                RECT 15.79 1.105 16.12 1.275 ;
                RECT 18.73 1.105 19.06 1.275 ;
                RECT 21.67 1.105 22 1.275 ;
            LAYER met1 ;
                RECT 12.945 0.78 21.905 0.92 ;
                RECT 12.87 0.735 13.16 0.965 ;
                RECT 15.81 0.735 16.1 0.965 ;
                RECT 18.75 0.735 19.04 0.965 ;
                RECT 21.69 0.735 21.98 0.965 ;
        END
    END CLK
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.615 0.765 0.785 1.615 ;
                RECT 3.67 0.765 3.84 1.275 ;
                RECT 0.535 1.105 0.865 1.275 ;
                RECT 3.59 1.105 3.92 1.275 ;
                RECT 8.595 1.105 8.925 1.275 ;
            LAYER met1 ;
                RECT 0.63 0.78 8.83 0.92 ;
                RECT 8.69 0.78 8.83 1.26 ;
                RECT 0.555 0.735 0.845 0.965 ;
                RECT 3.61 0.735 3.9 0.965 ;
                RECT 8.615 1.075 8.905 1.305 ;
        END
    END D
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 25.65 0.765 26.24 0.935 ;
                RECT 25.65 0.425 25.82 0.935 ;
                RECT 26.07 0.765 26.24 2.295 ;
                RECT 25.57 0.425 25.9 0.595 ;
                RECT 25.99 1.785 26.32 1.955 ;
                RECT 25.99 2.125 26.32 2.295 ;
        END
    END Q
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 26.68 0.24 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 26.68 0.95 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.305 26.87 2.91 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 2.48 26.68 2.96 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.195 2.125 0.365 2.72 ;
            RECT 1.67 2.125 1.84 2.72 ;
            RECT 4.175 2.125 4.345 2.72 ;
            RECT 6.675 2.125 6.845 2.72 ;
            RECT 9.175 2.125 9.345 2.72 ;
            RECT 11.175 2.125 11.345 2.72 ;
            RECT 12.93 2.125 13.1 2.72 ;
            RECT 15.87 2.125 16.04 2.72 ;
            RECT 18.81 2.125 18.98 2.72 ;
            RECT 21.75 2.125 21.92 2.72 ;
            RECT 24.19 1.785 24.36 2.72 ;
            RECT 0.955 0 1.125 0.595 ;
            RECT 3.09 0 3.26 0.595 ;
            RECT 5.39 0 5.56 0.595 ;
            RECT 7.89 0 8.06 0.595 ;
            RECT 10.39 0 10.56 0.595 ;
            RECT 12.215 0 12.385 0.595 ;
            RECT 14.365 0 14.535 0.595 ;
            RECT 17.305 0 17.475 0.595 ;
            RECT 20.245 0 20.415 0.595 ;
            RECT 23.185 0 23.355 0.595 ;
            RECT 0.875 0.425 1.205 0.595 ;
            RECT 3.01 0.425 3.34 0.595 ;
            RECT 5.31 0.425 5.64 0.595 ;
            RECT 7.81 0.425 8.14 0.595 ;
            RECT 10.31 0.425 10.64 0.595 ;
            RECT 12.135 0.425 12.465 0.595 ;
            RECT 14.285 0.425 14.615 0.595 ;
            RECT 17.225 0.425 17.555 0.595 ;
            RECT 20.165 0.425 20.495 0.595 ;
            RECT 23.105 0.425 23.435 0.595 ;
            RECT 24.19 1.785 24.36 2.295 ;
            RECT 0.115 2.125 0.445 2.295 ;
            RECT 1.59 2.125 1.92 2.295 ;
            RECT 4.095 2.125 4.425 2.295 ;
            RECT 6.595 2.125 6.925 2.295 ;
            RECT 9.095 2.125 9.425 2.295 ;
            RECT 11.095 2.125 11.425 2.295 ;
            RECT 12.85 2.125 13.18 2.295 ;
            RECT 15.79 2.125 16.12 2.295 ;
            RECT 18.73 2.125 19.06 2.295 ;
            RECT 21.67 2.125 22 2.295 ;
            RECT 24.11 1.785 24.44 1.955 ;
            RECT 24.11 2.125 24.44 2.295 ;
            RECT 3.09 1.445 4.345 1.615 ;
            RECT 1.67 1.785 3.26 1.955 ;
            RECT 1.67 1.105 1.84 1.955 ;
            RECT 3.09 1.445 3.26 1.955 ;
            RECT 4.175 1.105 4.345 1.615 ;
            RECT 6.675 1.105 6.845 1.615 ;
            RECT 9.175 0.765 9.345 1.955 ;
            RECT 11.655 0.425 11.825 0.935 ;
            RECT 11.87 1.785 12.04 2.295 ;
            RECT 1.59 1.105 1.92 1.275 ;
            RECT 4.095 1.105 4.425 1.275 ;
            RECT 6.595 1.105 6.925 1.275 ;
            RECT 9.095 1.105 9.425 1.275 ;
            RECT 11.575 0.425 11.905 0.595 ;
            RECT 11.79 2.125 12.12 2.295 ;
            RECT 0.955 1.445 1.34 1.615 ;
            RECT 0.195 1.785 1.125 1.955 ;
            RECT 0.195 0.425 0.365 1.955 ;
            RECT 0.955 1.445 1.125 2.295 ;
            RECT 1.17 1.105 1.34 1.615 ;
            RECT 0.115 0.425 0.445 0.595 ;
            RECT 0.875 2.125 1.205 2.295 ;
            RECT 1.09 1.105 1.42 1.275 ;
            RECT 6.095 1.105 6.425 1.275 ;
            RECT 2.17 0.425 2.34 1.615 ;
            RECT 10.175 1.105 10.345 2.295 ;
            RECT 18.31 1.105 18.48 2.295 ;
            RECT 2.09 0.425 2.42 0.595 ;
            RECT 2.09 1.105 2.42 1.275 ;
            RECT 10.095 1.105 10.425 1.275 ;
            RECT 10.095 2.125 10.425 2.295 ;
            RECT 18.23 1.105 18.56 1.275 ;
            RECT 3.67 1.785 4.845 1.955 ;
            RECT 2.67 2.125 3.84 2.295 ;
            RECT 2.67 0.425 2.84 1.275 ;
            RECT 3.67 1.785 3.84 2.295 ;
            RECT 4.675 0.425 4.845 1.955 ;
            RECT 21.25 1.105 21.42 1.615 ;
            RECT 2.59 1.105 2.92 1.275 ;
            RECT 2.59 2.125 2.92 2.295 ;
            RECT 4.595 0.425 4.925 0.595 ;
            RECT 4.595 1.105 4.925 1.275 ;
            RECT 21.17 1.105 21.5 1.275 ;
            RECT 6.325 0.425 7.345 0.595 ;
            RECT 5.175 0.765 6.495 0.935 ;
            RECT 5.175 0.765 5.345 2.295 ;
            RECT 6.325 0.425 6.495 0.935 ;
            RECT 7.175 0.425 7.345 1.615 ;
            RECT 12.43 1.105 12.6 1.615 ;
            RECT 5.095 1.105 5.425 1.275 ;
            RECT 5.095 2.125 5.425 2.295 ;
            RECT 7.095 0.425 7.425 0.595 ;
            RECT 7.095 1.105 7.425 1.275 ;
            RECT 12.35 1.105 12.68 1.275 ;
            RECT 8.825 0.425 9.845 0.595 ;
            RECT 7.675 0.765 8.995 0.935 ;
            RECT 7.675 0.765 7.845 2.295 ;
            RECT 8.825 0.425 8.995 0.935 ;
            RECT 9.675 0.425 9.845 1.275 ;
            RECT 7.595 1.105 7.925 1.275 ;
            RECT 7.595 2.125 7.925 2.295 ;
            RECT 9.595 0.425 9.925 0.595 ;
            RECT 9.595 1.105 9.925 1.275 ;
            RECT 15.29 1.105 15.62 1.275 ;
            RECT 21.4 0.425 22.53 0.595 ;
            RECT 20.03 0.765 21.57 0.935 ;
            RECT 20.03 0.765 20.2 2.295 ;
            RECT 21.4 0.425 21.57 0.935 ;
            RECT 22.36 0.425 22.53 1.275 ;
            RECT 19.95 1.105 20.28 1.275 ;
            RECT 19.95 2.125 20.28 2.295 ;
            RECT 22.28 0.425 22.61 0.595 ;
            RECT 22.28 1.105 22.61 1.275 ;
            RECT 22.97 1.105 24.84 1.275 ;
            RECT 13.54 0.425 13.71 1.955 ;
            RECT 22.97 1.105 23.14 2.295 ;
            RECT 13.46 0.425 13.79 0.595 ;
            RECT 13.46 1.105 13.79 1.275 ;
            RECT 22.89 1.105 23.22 1.275 ;
            RECT 22.89 2.125 23.22 2.295 ;
            RECT 24.11 1.105 24.44 1.275 ;
            RECT 24.59 1.105 24.92 1.275 ;
            RECT 15.52 0.425 16.65 0.595 ;
            RECT 14.15 0.765 15.69 0.935 ;
            RECT 14.15 0.765 14.32 2.295 ;
            RECT 15.52 0.425 15.69 0.935 ;
            RECT 16.48 0.425 16.65 1.275 ;
            RECT 14.07 1.105 14.4 1.275 ;
            RECT 14.07 2.125 14.4 2.295 ;
            RECT 16.4 0.425 16.73 0.595 ;
            RECT 16.4 1.105 16.73 1.275 ;
            RECT 18.46 0.425 19.59 0.595 ;
            RECT 17.09 0.765 18.63 0.935 ;
            RECT 25.17 1.105 25.82 1.275 ;
            RECT 17.09 0.765 17.26 2.295 ;
            RECT 18.46 0.425 18.63 0.935 ;
            RECT 19.42 0.425 19.59 1.275 ;
            RECT 17.01 1.105 17.34 1.275 ;
            RECT 17.01 2.125 17.34 2.295 ;
            RECT 19.34 0.425 19.67 0.595 ;
            RECT 19.34 1.105 19.67 1.275 ;
            RECT 25.09 1.105 25.42 1.275 ;
            RECT 25.57 1.105 25.9 1.275 ;
            RECT 0 -0.085 26.68 0.085 ;
            RECT 0 2.635 26.68 2.805 ;
        LAYER met1 ;
            RECT 9.19 0.78 11.81 0.92 ;
            RECT 4.19 1.46 6.83 1.6 ;
            RECT 6.69 1.8 12.025 1.94 ;
            RECT 6.69 1.46 6.83 1.94 ;
            RECT 4.115 1.415 4.405 1.645 ;
            RECT 6.615 1.415 6.905 1.645 ;
            RECT 9.115 0.735 9.405 0.965 ;
            RECT 9.115 1.755 9.405 1.985 ;
            RECT 11.595 0.735 11.885 0.965 ;
            RECT 11.81 1.755 12.1 1.985 ;
            RECT 1.185 1.12 6.33 1.26 ;
            RECT 1.11 1.075 1.4 1.305 ;
            RECT 6.115 1.075 6.405 1.305 ;
            RECT 2.185 1.46 3.975 1.6 ;
            RECT 3.835 1.8 6.48 1.94 ;
            RECT 6.34 2.14 18.465 2.28 ;
            RECT 3.835 1.46 3.975 1.94 ;
            RECT 6.34 1.8 6.48 2.28 ;
            RECT 2.11 1.415 2.4 1.645 ;
            RECT 10.115 2.095 10.405 2.325 ;
            RECT 18.25 2.095 18.54 2.325 ;
            RECT 2.685 0.44 26.225 0.58 ;
            RECT 21.265 1.46 26.225 1.6 ;
            RECT 26.085 0.44 26.225 1.6 ;
            RECT 2.61 0.395 2.9 0.625 ;
            RECT 4.615 0.395 4.905 0.625 ;
            RECT 21.19 1.415 21.48 1.645 ;
            RECT 7.19 1.46 12.585 1.6 ;
            RECT 7.115 1.415 7.405 1.645 ;
            RECT 12.37 1.415 12.66 1.645 ;
            RECT 9.69 1.12 15.525 1.26 ;
            RECT 9.615 1.075 9.905 1.305 ;
            RECT 15.31 1.075 15.6 1.305 ;
            RECT 13.555 1.8 23.125 1.94 ;
            RECT 13.48 1.755 13.77 1.985 ;
            RECT 22.91 1.755 23.2 1.985 ;
            RECT 19.435 1.12 25.805 1.26 ;
            RECT 19.36 1.075 19.65 1.305 ;
            RECT 25.59 1.075 25.88 1.305 ;
    END
END rhff_dice_1
END LIBRARY

