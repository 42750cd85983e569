VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gethra_mt__railtie_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN gethra_mt__railtie_1 0.000 0.000 ;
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
      LAYER met1 ;
        RECT 0.100 2.590 0.360 2.850 ;
      LAYER met2 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VDD
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.100 -0.130 0.360 0.130 ;
      LAYER met2 ;
        RECT 0.000 -0.240 0.460 0.240 ;
        RECT 0.100 0.000 0.360 0.670 ;
    END
  END GND
  PIN SL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.440 0.460 0.580 ;
        RECT 0.070 0.380 0.390 0.640 ;
        RECT 0.100 0.380 0.360 0.640 ;
    END
  END SL
END gethra_mt__railtie_1

END LIBRARY
