# ----------------------------------------------------------------------------
# double_site.lef  a 5.44 um site for the counter's double-height case
# ----------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE gorvel_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END gorvel_dbl
END LIBRARY
