# om_tielo.lef : written by omvote.lef from build/gds/om_tielo.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO om_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN om_tielo 0 0 ;
  SIZE 1.440 BY 4.620 ;
  SYMMETRY X Y ;
  SITE OmSite ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2040 ;
    PORT
      LAYER Metal1 ;
        RECT 0.880 0.760 1.055 0.920 ;
        RECT 1.055 0.340 1.215 0.940 ;
    END
  END L_LO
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
      RECT 1.055 2.100 1.215 4.280 ;
      RECT 0.590 1.940 1.215 2.100 ;
  END
END om_tielo

END LIBRARY
