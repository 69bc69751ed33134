VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ku_decap_32
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ku_decap_32 0 0 ;
  SIZE 15.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 2.080 0.340 3.560 ;
        RECT 14.510 2.080 14.670 3.560 ;
        RECT 0.000 3.560 15.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 15.360 0.220 ;
        RECT 0.180 0.220 0.340 0.930 ;
        RECT 1.200 0.220 1.360 0.930 ;
        RECT 15.020 0.220 15.180 0.930 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.690 0.670 0.850 1.450 ;
      RECT 0.385 1.450 0.850 1.610 ;
      RECT 14.630 1.450 15.180 1.610 ;
      RECT 15.020 1.610 15.180 3.280 ;
  END
END ku_decap_32

END LIBRARY
