.subckt ldo_comp n1 vg

* miller capacitor
xcc n1 mid sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5 $ 2.26 pF puts the unity-gain frequency near 2.5 MHz

* nulling resistor
* The resistor body and the wire estimate of mid go to vg because the block has no ground pin.
xrz mid vg vg sky130_fd_pr__res_high_po w=1 l=24 $ 8.2 kOhm, over three times 1/gm6, moves the zero left to near 12 MHz

* wire estimates
cw_mid mid vg 5f

.ends ldo_comp
