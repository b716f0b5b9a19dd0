# Written by ugvale.cells.lef from params/canvas.toml
VERSION 5.7 ;
SITE ugvale_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.62 ;
END ugvale_site
END LIBRARY
