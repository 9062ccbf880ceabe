.subckt ldo_div sns fb vss

* upper leg
xtop1 sns upper vss sky130_fd_pr__res_high_po w=2.85 l=83 $ 9.6 kohm, 237 um2 for matching
xtop2 upper fb vss sky130_fd_pr__res_high_po w=2.85 l=83 $ 9.6 kohm, 237 um2 for matching

* lower leg
xbottom1 fb lower1 vss sky130_fd_pr__res_high_po w=2.85 l=83 $ 9.6 kohm, 237 um2 for matching
xbottom2 lower1 lower2 vss sky130_fd_pr__res_high_po w=2.85 l=83 $ 9.6 kohm, 237 um2 for matching
xbottom3 lower2 vss vss sky130_fd_pr__res_high_po w=2.85 l=83 $ 9.6 kohm, 237 um2 for matching

* wire estimates
cw_upper upper vss 5f
cw_lower1 lower1 vss 5f
cw_lower2 lower2 vss 5f

.ends ldo_div
