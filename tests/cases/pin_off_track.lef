# pin_off_track.lef : om_inv_1 abstract with pin A moved 5 nm off every track
VERSION 5.8 ;

MACRO om_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 4.620 ;
  SYMMETRY X Y ;
  SITE OmSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.185 1.510 0.475 1.850 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.880 1.500 1.055 1.860 ;
        RECT 1.055 0.340 1.215 4.280 ;
    END
  END Y
END om_inv_1

END LIBRARY
