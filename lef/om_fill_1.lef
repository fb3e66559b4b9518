# om_fill_1.lef : written by omvote.lef from build/gds/om_fill_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO om_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN om_fill_1 0 0 ;
  SIZE 0.480 BY 4.620 ;
  SYMMETRY X Y ;
  SITE OmSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.460 0.480 4.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 0.480 0.160 ;
    END
  END VSS
END om_fill_1

END LIBRARY
