VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE lucil7t
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.46 BY 2.38 ;
END lucil7t
MACRO tap
    CLASS CORE WELLTAP ;
    FOREIGN tap 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.46 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 0.46 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 0.46 0.2 ;
        END
    END VGND
    OBS
        LAYER li1 ;
            RECT 0 -0.085 0.46 0.085 ;
            RECT 0 2.295 0.46 2.465 ;
            RECT 0.145 0 0.315 0.505 ;
            RECT 0.145 1.83 0.315 2.38 ;
    END
END tap
MACRO inv_x1
    CLASS CORE  ;
    FOREIGN inv_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.38 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.085 0.755 0.435 1.285 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 0.255 0.775 2.125 ;
        END
    END Y
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 1.38 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 1.38 0.2 ;
        END
    END VGND
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 1.19 1.38 2.38 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 1.38 1.19 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0 -0.085 1.38 0.085 ;
            RECT 0 2.295 1.38 2.465 ;
            RECT 0.175 0 0.345 0.585 ;
            RECT 0.175 1.455 0.345 2.38 ;
    END
END inv_x1
MACRO inv_x2
    CLASS CORE  ;
    FOREIGN inv_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.38 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.085 0.755 0.435 1.285 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 0.255 0.775 2.125 ;
        END
    END Y
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 1.38 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 1.38 0.2 ;
        END
    END VGND
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 1.19 1.38 2.38 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 1.38 1.19 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0 -0.085 1.38 0.085 ;
            RECT 0 2.295 1.38 2.465 ;
            RECT 0.175 0 0.345 0.585 ;
            RECT 0.175 1.455 0.345 2.38 ;
            RECT 1.035 0 1.205 0.585 ;
            RECT 1.035 1.455 1.205 2.38 ;
    END
END inv_x2
MACRO inv_x4
    CLASS CORE  ;
    FOREIGN inv_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.3 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.085 0.755 0.435 1.285 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 0.255 0.775 2.125 ;
                RECT 1.465 0.255 1.635 2.125 ;
                RECT 0.605 0.91 1.635 1.08 ;
        END
    END Y
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 2.3 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 2.3 0.2 ;
        END
    END VGND
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 1.19 2.3 2.38 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 2.3 1.19 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0 -0.085 2.3 0.085 ;
            RECT 0 2.295 2.3 2.465 ;
            RECT 0.175 0 0.345 0.585 ;
            RECT 0.175 1.455 0.345 2.38 ;
            RECT 1.035 0 1.205 0.585 ;
            RECT 1.035 1.455 1.205 2.38 ;
            RECT 1.895 0 2.065 0.585 ;
            RECT 1.895 1.455 2.065 2.38 ;
    END
END inv_x4
MACRO buf_x2
    CLASS CORE  ;
    FOREIGN buf_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.3 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.085 0.755 0.405 1.285 ;
        END
    END A
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.46 0.255 1.63 0.585 ;
                RECT 1.55 0.255 1.72 2.125 ;
                RECT 1.46 1.455 1.63 2.125 ;
        END
    END X
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 2.3 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 2.3 0.2 ;
        END
    END VGND
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 1.19 2.3 2.38 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 2.3 1.19 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0 -0.085 2.3 0.085 ;
            RECT 0 2.295 2.3 2.465 ;
            RECT 1.005 0 1.175 0.585 ;
            RECT 1.005 1.455 1.175 2.38 ;
            RECT 1.89 0 2.06 0.585 ;
            RECT 1.89 1.455 2.06 2.38 ;
            RECT 0.575 0.255 0.745 2.125 ;
            RECT 0.575 0.83 1.38 1.16 ;
    END
END buf_x2
MACRO tiehi
    CLASS CORE  ;
    FOREIGN tiehi 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.38 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN HI
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.175 1.33 0.345 2.125 ;
                RECT 0.175 1.33 1.235 1.5 ;
                RECT 0.975 0.83 1.235 1.5 ;
        END
    END HI
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 1.38 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 1.38 0.2 ;
        END
    END VGND
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 1.19 1.38 2.38 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 1.38 1.19 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0 -0.085 1.38 0.085 ;
            RECT 0 2.295 1.38 2.465 ;
            RECT 1.035 0 1.205 0.585 ;
            RECT 0.605 1.795 0.775 2.38 ;
            RECT 0.605 0.255 0.775 1.16 ;
            RECT 0.39 0.83 0.775 1.16 ;
    END
END tiehi
MACRO tielo
    CLASS CORE  ;
    FOREIGN tielo 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.38 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN LO
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 0.255 0.775 1.16 ;
                RECT 0.39 0.83 0.775 1.16 ;
        END
    END LO
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 1.38 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 1.38 0.2 ;
        END
    END VGND
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 1.19 1.38 2.38 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 1.38 1.19 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0 -0.085 1.38 0.085 ;
            RECT 0 2.295 1.38 2.465 ;
            RECT 1.035 0 1.205 0.585 ;
            RECT 0.605 1.795 0.775 2.38 ;
            RECT 0.175 1.33 0.345 2.125 ;
            RECT 0.175 1.33 1.235 1.5 ;
            RECT 0.975 0.83 1.235 1.5 ;
    END
END tielo
MACRO fill1
    CLASS CORE SPACER ;
    FOREIGN fill1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.46 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 0.46 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 0.46 0.2 ;
        END
    END VGND
END fill1
MACRO fill2
    CLASS CORE SPACER ;
    FOREIGN fill2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.92 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 0.92 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 0.92 0.2 ;
        END
    END VGND
END fill2
MACRO fill4
    CLASS CORE SPACER ;
    FOREIGN fill4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.84 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 1.84 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 1.84 0.2 ;
        END
    END VGND
END fill4
MACRO header
    CLASS CORE  ;
    FOREIGN header 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.98 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN C0_B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.235 0.595 0.405 1.16 ;
        END
    END C0_B
    PIN C1_B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.685 0.595 1.855 1.16 ;
        END
    END C1_B
    PIN C2_B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.245 0.595 3.415 1.16 ;
        END
    END C2_B
    PIN VSTARVE
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.905 0.255 5.755 0.425 ;
                RECT 0.905 0.255 1.075 2.125 ;
                RECT 2.465 0.255 2.635 2.125 ;
                RECT 4.025 0.255 4.195 2.125 ;
                RECT 5.585 0.255 5.755 2.125 ;
        END
    END VSTARVE
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 5.98 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 5.98 0.2 ;
        END
    END VGND
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 1.19 5.98 2.38 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 5.98 1.19 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0 -0.085 5.98 0.085 ;
            RECT 0 2.295 5.98 2.465 ;
            RECT 0.175 1.795 0.345 2.38 ;
            RECT 1.685 1.795 1.855 2.38 ;
            RECT 3.245 1.795 3.415 2.38 ;
            RECT 4.805 1.795 4.975 2.38 ;
    END
END header
MACRO csinv_p1
    CLASS CORE  ;
    FOREIGN csinv_p1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.38 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.085 0.755 0.435 1.625 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 0.255 0.975 2.125 ;
        END
    END Y
    PIN VSTARVE
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.175 1.795 0.345 2.125 ;
        END
    END VSTARVE
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 1.38 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 1.38 0.2 ;
        END
    END VGND
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 1.19 1.38 2.38 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 1.38 1.19 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0 -0.085 1.38 0.085 ;
            RECT 0 2.295 1.38 2.465 ;
            RECT 0.175 0 0.345 0.585 ;
    END
END csinv_p1
MACRO csinv_p7
    CLASS CORE  ;
    FOREIGN csinv_p7 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.38 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.085 0.755 0.435 1.285 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 0.255 0.775 1.785 ;
        END
    END Y
    PIN VSTARVE
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.175 1.455 0.345 2.125 ;
                RECT 1.035 1.455 1.205 2.125 ;
                RECT 0.175 1.955 1.205 2.125 ;
        END
    END VSTARVE
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 1.38 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 1.38 0.2 ;
        END
    END VGND
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 1.19 1.38 2.38 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 1.38 1.19 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0 -0.085 1.38 0.085 ;
            RECT 0 2.295 1.38 2.465 ;
            RECT 0.175 0 0.345 0.585 ;
    END
END csinv_p7
MACRO dlat_p
    CLASS CORE  ;
    FOREIGN dlat_p 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.52 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.995 0.37 1.165 1.16 ;
        END
    END D
    PIN GATE
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.515 0.83 0.685 1.5 ;
                RECT 0.515 1.33 1.645 1.5 ;
                RECT 1.475 0.83 1.645 1.625 ;
                RECT 2.675 0.83 2.845 1.625 ;
        END
    END GATE
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.91 0.255 5.08 2.125 ;
        END
    END Q
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 5.52 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 5.52 0.2 ;
        END
    END VGND
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 1.19 5.52 2.38 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 5.52 1.19 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0 -0.085 5.52 0.085 ;
            RECT 0 2.295 5.52 2.465 ;
            RECT 0.605 0 0.775 0.585 ;
            RECT 0.605 1.795 0.775 2.38 ;
            RECT 3.37 0 3.54 0.585 ;
            RECT 3.37 1.795 3.54 2.38 ;
            RECT 4.48 0 4.65 0.585 ;
            RECT 4.48 1.795 4.65 2.38 ;
            RECT 0.175 0.255 0.345 2.125 ;
            RECT 1.815 0.255 1.985 2.125 ;
            RECT 4.05 0.255 4.22 2.125 ;
            RECT 2.155 0.755 2.325 1.16 ;
            RECT 3.155 0.755 3.325 1.16 ;
            RECT 3.71 0.37 3.88 1.16 ;
        LAYER met1 ;
            RECT 0.115 0.725 2.385 0.955 ;
            RECT 1.415 1.425 2.905 1.655 ;
            RECT 3.095 0.725 4.28 0.955 ;
            RECT 1.755 0.34 3.94 0.57 ;
    END
END dlat_p
MACRO dlat_n
    CLASS CORE  ;
    FOREIGN dlat_n 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.52 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.995 0.37 1.165 1.16 ;
        END
    END D
    PIN GATE_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.515 0.83 0.685 1.5 ;
                RECT 0.515 1.33 1.645 1.5 ;
                RECT 1.475 1.33 1.645 1.625 ;
                RECT 2.155 0.83 2.325 1.625 ;
        END
    END GATE_N
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.91 0.255 5.08 2.125 ;
        END
    END Q
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 5.52 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 5.52 0.2 ;
        END
    END VGND
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 1.19 5.52 2.38 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 5.52 1.19 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0 -0.085 5.52 0.085 ;
            RECT 0 2.295 5.52 2.465 ;
            RECT 0.605 0 0.775 0.585 ;
            RECT 0.605 1.795 0.775 2.38 ;
            RECT 3.37 0 3.54 0.585 ;
            RECT 3.37 1.795 3.54 2.38 ;
            RECT 4.48 0 4.65 0.585 ;
            RECT 4.48 1.795 4.65 2.38 ;
            RECT 0.175 0.255 0.345 2.125 ;
            RECT 1.815 0.255 1.985 2.125 ;
            RECT 4.05 0.255 4.22 2.125 ;
            RECT 1.475 0.755 1.645 1.16 ;
            RECT 2.675 0.755 2.845 1.16 ;
            RECT 3.155 0.755 3.325 1.16 ;
            RECT 3.71 0.37 3.88 1.16 ;
        LAYER met1 ;
            RECT 0.115 0.725 2.905 0.955 ;
            RECT 1.415 1.425 2.385 1.655 ;
            RECT 3.095 0.725 4.28 0.955 ;
            RECT 1.755 0.34 3.94 0.57 ;
    END
END dlat_n
MACRO dlat_r
    CLASS CORE  ;
    FOREIGN dlat_r 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.44 BY 2.38 ;
    SYMMETRY X Y ;
    SITE lucil7t ;
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.34 0.83 1.635 1.16 ;
                RECT 1.465 0.83 1.635 2.01 ;
        END
    END D
    PIN GATE
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.265 0.83 0.435 1.625 ;
                RECT 1.82 0.83 1.99 1.625 ;
                RECT 3.02 0.83 3.19 1.625 ;
        END
    END GATE
    PIN RESET_B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.98 0.83 4.15 1.5 ;
        END
    END RESET_B
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.78 0.255 5.95 2.125 ;
        END
    END Q
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.18 6.44 2.58 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.2 6.44 0.2 ;
        END
    END VGND
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 1.19 6.44 2.38 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 6.44 1.19 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0 -0.085 6.44 0.085 ;
            RECT 0 2.295 6.44 2.465 ;
            RECT 0.175 0 0.345 0.585 ;
            RECT 0.175 1.795 0.345 2.38 ;
            RECT 5.35 0 5.52 0.585 ;
            RECT 5.35 1.795 5.52 2.38 ;
            RECT 1.125 0.255 1.295 0.585 ;
            RECT 1.125 1.795 1.295 2.38 ;
            RECT 3.715 0.255 3.885 0.585 ;
            RECT 3.715 1.795 3.885 2.38 ;
            RECT 4.375 0 4.545 0.585 ;
            RECT 4.375 0.83 4.545 2.125 ;
            RECT 4.375 0.83 4.75 1.16 ;
            RECT 0.605 0.255 0.775 2.125 ;
            RECT 2.16 0.255 2.33 2.125 ;
            RECT 4.92 0.255 5.09 2.125 ;
            RECT 0.605 0.755 1.085 0.925 ;
            RECT 2.5 0.755 2.67 1.16 ;
            RECT 3.5 0.755 3.67 1.16 ;
        LAYER met1 ;
            RECT 0.205 1.425 3.25 1.655 ;
            RECT 0.855 0.725 2.73 0.955 ;
            RECT 3.44 0.725 5.15 0.955 ;
            RECT 1.065 0.34 3.945 0.57 ;
            RECT 2.1 1.81 4.605 2.04 ;
    END
END dlat_r
END LIBRARY

