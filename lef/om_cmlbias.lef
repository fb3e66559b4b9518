# om_cmlbias.lef : written by omvote.lef from build/gds/om_cmlbias.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO om_cmlbias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN om_cmlbias 0 0 ;
  SIZE 7.200 BY 13.860 ;
  SYMMETRY X Y ;
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.7000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.850 7.480 6.450 7.640 ;
        RECT 5.690 3.170 5.850 8.970 ;
    END
  END IREF
  PIN VBN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3400 ;
    PORT
      LAYER Metal1 ;
        RECT 4.860 2.180 5.020 8.970 ;
        RECT 1.880 2.020 5.580 2.180 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 13.700 7.200 14.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 7.200 0.160 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.240 12.165 5.960 13.700 ;
      RECT 1.360 11.495 5.840 12.165 ;
      RECT 5.275 9.170 5.435 11.495 ;
      RECT 0.630 0.640 6.570 0.770 ;
      RECT 0.500 0.160 6.700 0.640 ;
      RECT 1.310 0.770 1.470 6.830 ;
  END
END om_cmlbias

END LIBRARY
