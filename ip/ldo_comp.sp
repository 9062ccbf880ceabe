.subckt ldo_comp n1 vg

* miller capacitor
* 47 um square, about 4.4 pF, sets the unity-gain frequency near 2.5 MHz
xcc n1 mid sky130_fd_pr__cap_mim_m3_1 w=47 l=47

* nulling resistor
* about 3 kOhm, above 1/gm6 so that the zero sits in the left half plane
* the body goes to vg because the block has no ground pin
xrz mid vg vg sky130_fd_pr__res_high_po w=1 l=8

* wire estimates
cw_mid mid vg 5f

.ends ldo_comp
