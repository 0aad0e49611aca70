# ----------------------------------------------------------------------------
# access_double.lef  a double-height cell with one input in each half
# ----------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO access_double
  CLASS CORE ;
  FOREIGN access_double ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gorvel_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.275 ;
        RECT 0.605 1.785 0.775 1.955 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 3.485 1.235 4.675 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
        RECT 0.000 5.200 1.840 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
END access_double
END LIBRARY
