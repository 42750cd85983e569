VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gethra_mt__tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  FOREIGN gethra_mt__tap_1 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VDDV
  PIN GNDV
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END GNDV
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.750 0.315 2.170 ;
        RECT 0.145 1.875 0.315 2.045 ;
        RECT 0.145 1.875 0.315 2.045 ;
      LAYER met1 ;
        RECT 0.070 1.830 0.390 2.090 ;
        RECT 0.100 1.830 0.360 2.090 ;
      LAYER met2 ;
        RECT 0.000 2.480 0.460 2.960 ;
        RECT 0.100 1.800 0.360 2.120 ;
        RECT 0.100 1.960 0.360 2.720 ;
    END
  END VDD
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.370 0.315 0.790 ;
        RECT 0.145 0.495 0.315 0.935 ;
        RECT 0.145 0.765 0.315 0.935 ;
      LAYER met1 ;
        RECT 0.070 0.720 0.390 0.980 ;
        RECT 0.100 0.720 0.360 0.980 ;
      LAYER met2 ;
        RECT 0.000 -0.240 0.460 0.240 ;
        RECT 0.100 0.000 0.360 0.850 ;
        RECT 0.100 0.690 0.360 1.010 ;
    END
  END GND
  PIN SL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.440 0.460 0.580 ;
    END
  END SL
END gethra_mt__tap_1

END LIBRARY
