VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ku_decap_16
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ku_decap_16 0 0 ;
  SIZE 7.680 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 2.080 0.340 3.560 ;
        RECT 6.830 2.080 6.990 3.560 ;
        RECT 0.000 3.560 7.680 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.680 0.220 ;
        RECT 0.180 0.220 0.340 0.930 ;
        RECT 1.200 0.220 1.360 0.930 ;
        RECT 7.340 0.220 7.500 0.930 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.690 0.670 0.850 1.450 ;
      RECT 0.385 1.450 0.850 1.610 ;
      RECT 6.950 1.450 7.500 1.610 ;
      RECT 7.340 1.610 7.500 3.280 ;
  END
END ku_decap_16

END LIBRARY
