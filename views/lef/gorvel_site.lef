# ----------------------------------------------------------------------------
# gorvel_site.lef  the double-height site of Gorvel's banks
# ----------------------------------------------------------------------------
# Two of the kit's unithd rows, VGND on both outer rails and VPWR on the middle one.
# The cell is symmetric about its middle rail, so R0 and MX placements are both legal.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE gorvel_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 5.44 ;
END gorvel_dbl

END LIBRARY
