.subckt ldo_div sns th tl vss

* Divider 2:3 from five 8.0 kohm units of 197 um2 for matching, each its own instance, with the trim
* section th to tl (about 2.2 % of the string) taken as one sub-unit from each side of the 0.6 point.
* ldo_trim's 32 segments lie across th and tl and tap the section for fb.

* upper leg: one whole unit, and the unit above the 0.6 point split into xtop2 and xth
xtop1 sns upper vss sky130_fd_pr__res_high_po w=2.85 l=69
* 65.15 um with xth is 69 ohm above a whole unit at tt (0.6 um of body), which balances the
* segments' loading of the section so that code 16 gives 0.6 within 0.02 mV at fb
xtop2 upper th vss sky130_fd_pr__res_high_po w=2.85 l=65.15

* trim section: two equal sub-units of 508 ohm at tt, 1.0 kohm in all, 0.69 mV a step at fb
xth th mid vss sky130_fd_pr__res_high_po w=2.85 l=3.2
xtl mid tl vss sky130_fd_pr__res_high_po w=2.85 l=3.2

* lower leg: the unit below the 0.6 point split like the upper one, then two whole units
xbottom1 tl lower1 vss sky130_fd_pr__res_high_po w=2.85 l=65.15
xbottom2 lower1 lower2 vss sky130_fd_pr__res_high_po w=2.85 l=69
xbottom3 lower2 vss vss sky130_fd_pr__res_high_po w=2.85 l=69

* ldo_trim loads the trim section with about 1.8 pF (1.3 pF of switch junctions and gates, 0.5 pF of
* wiring), which with the string's 9.6 kohm took 12 degrees of phase margin and raised the noise above
* 2 MHz. 2.45 pF across the upper leg, near the 1.5 times that keeps the ratio flat with frequency,
* gives both back. Top plate on th, so the bottom plate's substrate capacitance falls on sns.
xcff th sns sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* a dummy unit at each end of the row
xdum1 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=69 $ end dummy
xdum2 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=69 $ end dummy

.ends ldo_div
