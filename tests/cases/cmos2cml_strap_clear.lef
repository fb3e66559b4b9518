# cmos2cml_strap_clear.lef : that abstract with its VSS strap 0.37 um lower, Y_N landing 0.21 um clear
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO om_cmos2cml
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN om_cmos2cml 0 0 ;
  SIZE 9.120 BY 13.020 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.8000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.530 2.020 8.590 2.180 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.8000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.530 1.600 8.590 1.760 ;
    END
  END A_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 16.0000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.140 2.020 4.840 2.180 ;
    END
  END VBN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.5470 ;
    PORT
      LAYER Metal1 ;
        RECT 8.070 8.740 8.850 8.900 ;
        RECT 7.910 3.170 8.070 9.805 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.5470 ;
    PORT
      LAYER Metal1 ;
        RECT 5.470 8.740 6.250 8.900 ;
        RECT 6.250 3.170 6.410 9.805 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 10.850 1.080 11.650 ;
        RECT 8.040 10.850 9.120 11.650 ;
        RECT 1.080 10.780 8.040 11.720 ;
        RECT 7.080 9.545 7.240 10.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.505 8.355 0.795 8.645 ;
        RECT 0.570 1.350 0.730 8.355 ;
        RECT 0.000 0.550 9.120 1.350 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.950 3.645 5.110 6.830 ;
      RECT 4.885 3.355 5.175 3.645 ;
      RECT 4.950 3.170 5.110 3.355 ;
      RECT 7.080 3.645 7.240 6.830 ;
      RECT 7.015 3.355 7.305 3.645 ;
      RECT 7.080 3.170 7.240 3.355 ;
      RECT 7.080 8.645 7.240 9.080 ;
      RECT 7.015 8.355 7.305 8.645 ;
    LAYER Metal2 ;
      RECT 4.885 3.355 5.175 3.380 ;
      RECT 4.885 3.620 5.175 3.645 ;
      RECT 4.885 3.380 7.015 3.620 ;
      RECT 7.305 3.380 8.280 3.620 ;
      RECT 7.015 3.355 7.305 3.645 ;
      RECT 0.505 7.985 0.795 8.010 ;
      RECT 0.505 8.250 0.795 8.275 ;
      RECT 0.505 8.010 7.015 8.250 ;
      RECT 7.305 8.010 8.280 8.250 ;
      RECT 7.015 7.985 7.305 8.275 ;
  END
END om_cmos2cml

END LIBRARY
