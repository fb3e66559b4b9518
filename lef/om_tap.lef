# om_tap.lef : written by omvote.lef from build/gds/om_tap.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO om_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN om_tap 0 0 ;
  SIZE 2.880 BY 4.620 ;
  SYMMETRY X Y ;
  SITE OmSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.460 2.880 4.780 ;
        RECT 1.120 3.330 1.760 4.460 ;
        RECT 1.190 2.285 1.690 3.330 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.510 0.640 2.370 0.770 ;
        RECT 0.400 0.160 2.480 0.640 ;
        RECT 0.000 -0.160 2.880 0.160 ;
    END
  END VSS
END om_tap

END LIBRARY
