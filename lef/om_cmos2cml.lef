# om_cmos2cml.lef : written by omvote.lef from build/gds/om_cmos2cml.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO om_cmos2cml
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN om_cmos2cml 0 0 ;
  SIZE 10.560 BY 13.860 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.8000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.270 2.020 9.330 2.180 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.8000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.270 1.600 9.330 1.760 ;
    END
  END A_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 16.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.880 2.020 5.580 2.180 ;
    END
  END VBN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.5470 ;
    PORT
      LAYER Metal1 ;
        RECT 8.810 9.160 9.590 9.320 ;
        RECT 8.650 3.170 8.810 11.865 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.5470 ;
    PORT
      LAYER Metal1 ;
        RECT 6.210 9.160 6.990 9.320 ;
        RECT 6.990 3.170 7.150 11.865 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.000 12.165 6.440 13.700 ;
        RECT 1.120 11.495 6.320 12.165 ;
        RECT 0.000 13.700 10.560 14.020 ;
        RECT 7.820 11.605 7.980 13.700 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.610 0.640 9.950 0.770 ;
        RECT 0.500 0.160 10.060 0.640 ;
        RECT 0.000 -0.160 10.560 0.160 ;
        RECT 1.310 0.770 1.470 10.355 ;
        RECT 1.245 10.355 1.535 10.645 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.690 3.645 5.850 6.830 ;
      RECT 5.625 3.355 5.915 3.645 ;
      RECT 5.690 3.170 5.850 3.355 ;
      RECT 7.820 3.645 7.980 6.830 ;
      RECT 7.755 3.355 8.045 3.645 ;
      RECT 7.820 3.170 7.980 3.355 ;
      RECT 7.820 10.645 7.980 11.140 ;
      RECT 7.755 10.355 8.045 10.645 ;
    LAYER Metal2 ;
      RECT 5.625 3.355 5.915 3.380 ;
      RECT 5.625 3.620 5.915 3.645 ;
      RECT 5.625 3.380 7.755 3.620 ;
      RECT 8.045 3.380 9.020 3.620 ;
      RECT 7.755 3.355 8.045 3.645 ;
      RECT 1.245 10.355 1.535 10.380 ;
      RECT 1.245 10.620 1.535 10.645 ;
      RECT 1.245 10.380 7.755 10.620 ;
      RECT 8.045 10.380 9.020 10.620 ;
      RECT 7.755 10.355 8.045 10.645 ;
  END
END om_cmos2cml

END LIBRARY
