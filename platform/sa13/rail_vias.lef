# Rail vias for the power grid (platform/sa13/pdn.tcl): Metal1 rail -> Metal3 under a 1.2 um
# Metal4 strap, three cuts, with the Metal2 kept to the minimum enclosure across the rail
# (0.005 past the cut, 0.05 end caps along it: M2.c/M2.c1, V2 likewise). The arrays the
# grid generator builds from the tech rules put 0.05 across the rail (Metal2 0.145 from its
# centre), which ends 0.19 from the internal Metal2 of generated cells on their first track
# (M2.b 0.21, seen in the block DRC); these end 0.235 from it. Their Metal1 is the template's
# rail width (template/sa13_template.json; tests/test_block.py checks it).
VERSION 5.8 ;
VIA sa13_rail_via1 DEFAULT
  LAYER Metal1 ;
    RECT -0.555 -0.150 0.555 0.150 ;
  LAYER Via1 ;
    RECT -0.505 -0.095 -0.315 0.095 ;
    RECT -0.095 -0.095 0.095 0.095 ;
    RECT 0.315 -0.095 0.505 0.095 ;
  LAYER Metal2 ;
    RECT -0.555 -0.100 0.555 0.100 ;
END sa13_rail_via1
VIA sa13_rail_via2 DEFAULT
  LAYER Metal2 ;
    RECT -0.555 -0.100 0.555 0.100 ;
  LAYER Via2 ;
    RECT -0.505 -0.095 -0.315 0.095 ;
    RECT -0.095 -0.095 0.095 0.095 ;
    RECT 0.315 -0.095 0.505 0.095 ;
  LAYER Metal3 ;
    RECT -0.555 -0.145 0.555 0.145 ;
END sa13_rail_via2
END LIBRARY
