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
                RECT 0.145 0.255 0.315 2.125 ;
                RECT 0.145 0.91 0.855 1.08 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.035 0.255 1.235 2.125 ;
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
            RECT 0.605 0 0.775 0.585 ;
            RECT 0.605 1.455 0.775 2.38 ;
    END
END inv_x1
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
END LIBRARY

