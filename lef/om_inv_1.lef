# om_inv_1.lef : written by omvote.lef from build/gds/om_inv_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO om_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN om_inv_1 0 0 ;
  SIZE 1.440 BY 4.620 ;
  SYMMETRY X Y ;
  SITE OmSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.1880 ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 1.510 0.600 1.850 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8976 ;
    PORT
      LAYER Metal1 ;
        RECT 0.880 1.500 1.055 1.860 ;
        RECT 1.055 0.340 1.215 4.280 ;
    END
  END Y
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
END om_inv_1

END LIBRARY
