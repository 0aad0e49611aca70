# ----------------------------------------------------------------------------
# two_layer.lef  pins with several PORT rectangles on li1 and met1
# ----------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO two_layer
  CLASS CORE ;
  FOREIGN two_layer ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 1.955 ;
        RECT 0.145 1.955 0.545 2.125 ;
      LAYER met1 ;
        RECT 0.085 1.100 0.975 1.280 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.835 0.765 1.005 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.755 0.425 1.925 2.295 ;
        RECT 1.525 0.425 1.925 0.595 ;
      LAYER met1 ;
        RECT 1.465 0.440 2.215 0.580 ;
        RECT 1.465 2.140 2.215 2.280 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 1.295 1.105 1.465 1.615 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
  END
END two_layer

MACRO two_layer_other
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 1.955 ;
    END
  END A
END two_layer_other
END LIBRARY
