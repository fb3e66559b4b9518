# om_tiehi.lef : written by omvote.lef from build/gds/om_tiehi.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO om_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN om_tiehi 0 0 ;
  SIZE 1.440 BY 4.620 ;
  SYMMETRY X Y ;
  SITE OmSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6936 ;
    PORT
      LAYER Metal1 ;
        RECT 0.880 2.440 1.055 2.600 ;
        RECT 1.055 2.240 1.215 4.280 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 2.240 0.385 4.460 ;
        RECT 0.000 4.460 1.440 4.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 0.160 0.385 0.940 ;
        RECT 0.000 -0.160 1.440 0.160 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.590 1.080 1.215 1.240 ;
      RECT 1.055 0.340 1.215 1.080 ;
  END
END om_tiehi

END LIBRARY
