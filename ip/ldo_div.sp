.subckt ldo_div sns fb vss

* five equal 8.0 kohm units of 197 um2 for matching, each its own instance

* upper leg
xtop1 sns upper vss sky130_fd_pr__res_high_po w=2.85 l=69
xtop2 upper fb vss sky130_fd_pr__res_high_po w=2.85 l=69

* lower leg
xbottom1 fb lower1 vss sky130_fd_pr__res_high_po w=2.85 l=69
xbottom2 lower1 lower2 vss sky130_fd_pr__res_high_po w=2.85 l=69
xbottom3 lower2 vss vss sky130_fd_pr__res_high_po w=2.85 l=69

* wire estimates
cw_upper upper vss 5f
cw_lower1 lower1 vss 5f
cw_lower2 lower2 vss 5f

.ends ldo_div
