# One defect a VIA, each based on M2M3_PR of sky130_fd_sc_hd__nom.tlef.

MANUFACTURINGGRID 0.005 ;

VIA SHORT_RECT DEFAULT
  LAYER via2 ;
  RECT -0.1 -0.1 0.1 ;
  LAYER met2 ;
  RECT -0.14 -0.185 0.14 0.185 ;
END SHORT_RECT

VIA GARBLED_NUMBER DEFAULT
  LAYER via2 ;
  RECT -0.1 -0.1 0,1 0.1 ;
END GARBLED_NUMBER

VIA RECT_FIRST DEFAULT
  RECT -0.1 -0.1 0.1 0.1 ;
  LAYER via2 ;
END RECT_FIRST

VIA OFF_CENTRE DEFAULT
  LAYER via2 ;
  RECT -0.1 -0.1 0.1 0.1 ;
  LAYER met2 ;
  RECT -0.14 -0.18 0.14 0.19 ;
END OFF_CENTRE

VIA TWO_MET2 DEFAULT
  LAYER via2 ;
  RECT -0.1 -0.1 0.1 0.1 ;
  LAYER met2 ;
  RECT -0.14 -0.185 0.14 0.185 ;
  RECT -0.185 -0.14 0.185 0.14 ;
END TWO_MET2

VIA OFF_GRID DEFAULT
  LAYER via2 ;
  RECT -0.1 -0.1 0.1 0.1 ;
  LAYER met2 ;
  RECT -0.142 -0.185 0.142 0.185 ;
END OFF_GRID

VIA NARROW_MET2 DEFAULT
  LAYER via2 ;
  RECT -0.1 -0.1 0.1 0.1 ;
  LAYER met2 ;
  RECT -0.095 -0.185 0.095 0.185 ;
END NARROW_MET2

VIA POLYGON_CUT DEFAULT
  LAYER via2 ;
  POLYGON -0.1 -0.1 0.1 -0.1 0.1 0.1 -0.1 0.1 ;
END POLYGON_CUT

VIA WRONG_END DEFAULT
  LAYER via2 ;
  RECT -0.1 -0.1 0.1 0.1 ;
END M2M3_PR

VIA TWICE DEFAULT
  LAYER via2 ;
  RECT -0.1 -0.1 0.1 0.1 ;
END TWICE

VIA TWICE DEFAULT
  LAYER via2 ;
  RECT -0.12 -0.12 0.12 0.12 ;
END TWICE

VIA NO_END DEFAULT
  LAYER via2 ;
  RECT -0.1 -0.1 0.1 0.1 ;
