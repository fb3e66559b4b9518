# om_maj3_1.lef : written by omvote.lef from build/gds/om_maj3_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO om_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN om_maj3_1 0 0 ;
  SIZE 9.120 BY 4.620 ;
  SYMMETRY X Y ;
  SITE OmSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.7520 ;
    PORT
      LAYER Metal1 ;
        RECT 1.525 1.180 7.595 1.340 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.7520 ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.600 8.425 1.760 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.3760 ;
    PORT
      LAYER Metal1 ;
        RECT 2.355 1.940 6.765 2.180 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.0064 ;
    PORT
      LAYER Metal1 ;
        RECT 0.490 0.800 1.990 0.960 ;
        RECT 1.990 0.360 2.150 0.960 ;
        RECT 0.330 0.800 0.490 2.400 ;
        RECT 1.990 2.560 2.150 4.260 ;
        RECT 6.970 2.560 7.130 4.260 ;
        RECT 0.330 2.400 8.630 2.560 ;
        RECT 8.630 0.800 8.790 2.560 ;
        RECT 6.970 0.360 7.130 0.960 ;
        RECT 7.130 0.800 8.630 0.960 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.330 3.320 0.490 4.460 ;
        RECT 3.650 3.320 3.810 4.460 ;
        RECT 5.310 3.320 5.470 4.460 ;
        RECT 0.000 4.460 9.120 4.780 ;
        RECT 8.630 3.320 8.790 4.460 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.330 0.160 0.490 0.620 ;
        RECT 3.650 0.160 3.810 0.620 ;
        RECT 5.310 0.160 5.470 0.620 ;
        RECT 8.630 0.160 8.790 0.620 ;
        RECT 0.000 -0.160 9.120 0.160 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.820 0.360 2.980 0.800 ;
      RECT 4.480 0.360 4.640 0.800 ;
      RECT 2.820 0.800 6.140 0.960 ;
      RECT 6.140 0.360 6.300 0.960 ;
      RECT 2.820 2.900 2.980 4.260 ;
      RECT 4.480 2.900 4.640 4.260 ;
      RECT 6.140 2.740 6.300 4.260 ;
      RECT 2.820 2.740 6.140 2.900 ;
  END
END om_maj3_1

END LIBRARY
