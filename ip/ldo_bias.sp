.subckt ldo_bias vin vss vbp

* pmos mirror, diode side
xp1 vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ shared mirror unit
xp2 vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ shared mirror unit
xp3 vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ shared mirror unit
xp4 vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ shared mirror unit

* pmos mirror, output side
xp5 vbn vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 with the diode
xp6 vbn vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 with the diode
xp7 vbn vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 with the diode
xp8 vbn vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 with the diode

* nmos pair 1:4
xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ w/l 8 for weak inversion, long for rout
xn2 vbp vbn source vss sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit of the 4x side
xn3 vbp vbn source vss sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit of the 4x side
xn4 vbp vbn source vss sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit of the 4x side
xn5 vbp vbn source vss sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit of the 4x side
xr1 source vss vss sky130_fd_pr__res_high_po w=1.41 l=45 $ 10.7 kohm sets 5 ua at tt

* start-up
* The pull-up gates sit on vbn, so the pull-up turns itself down once the core runs.
* The pull-up is two l=12 devices because pfet_01v8 fails its parameter check at ss at l=20 and is clamped from l=16.
xs1 stack vbn vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ under 0.2 ua once running
xs2 sense vbn stack vin sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ under 0.2 ua once running
xs3 sense vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of xn1, nine times the pull-up
xs4 vbp sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=4 halves the start-up peak

* wire loads
cw_vbn vbn vss 30f
cw_source source vss 15f
cw_stack stack vss 2f
cw_sense sense vss 5f

.ends ldo_bias
