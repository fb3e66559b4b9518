# omvote_site.lef : written by omvote.lef from omvote/template.py
VERSION 5.8 ;

SITE OmSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.620 ;
END OmSite

END LIBRARY
