# om_buf_2.lef : written by omvote.lef from build/gds/om_buf_2.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO om_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN om_buf_2 0 0 ;
  SIZE 4.320 BY 4.620 ;
  SYMMETRY X Y ;
  SITE OmSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.2870 ;
    PORT
      LAYER Metal1 ;
        RECT 0.600 1.510 1.050 1.850 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0032 ;
    PORT
      LAYER Metal1 ;
        RECT 3.070 1.500 3.450 1.860 ;
        RECT 2.910 0.360 3.070 4.260 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.420 3.320 0.580 4.460 ;
        RECT 2.080 3.320 2.240 4.460 ;
        RECT 0.000 4.460 4.320 4.780 ;
        RECT 3.740 2.300 3.900 4.460 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.420 0.160 0.580 0.620 ;
        RECT 2.080 0.160 2.240 0.620 ;
        RECT 3.740 0.160 3.900 0.620 ;
        RECT 0.000 -0.160 4.320 0.160 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.410 1.180 2.705 1.340 ;
      RECT 1.250 0.360 1.410 4.260 ;
  END
END om_buf_2

END LIBRARY
