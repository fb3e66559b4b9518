# pin_on_track_edge.lef : pin A whose right edge lies on the x = 0.48 track
VERSION 5.8 ;

MACRO om_inv_1
  SIZE 1.440 BY 4.620 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.190 1.510 0.480 1.850 ;
    END
  END A
END om_inv_1

END LIBRARY
