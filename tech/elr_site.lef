VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Elramp double-height site (architecture section 3): VGND rails on both outer edges,
# VPWR on the middle rail.
SITE elr_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.46 BY 5.44 ;
END elr_site

END LIBRARY
