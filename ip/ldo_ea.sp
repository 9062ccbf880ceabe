* typed out by ip/ldo_ea.py, edit that file and rerun it
.subckt ldo_ea vin vss vbp inm inp n1 vg

* input pair, four 90 um fingers a side at l 0.17 for a low threshold
xm1a mir inm tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58
xm1b mir inm tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58
xm1c mir inm tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58
xm1d mir inm tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58
xm2a n1 inp tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58
xm2b n1 inp tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58
xm2c n1 inp tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58
xm2d n1 inp tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58
xdp1 tail tail tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ end dummy
xdp2 tail tail tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ end dummy

* mirror load
* The 11.6 kOhm source resistors hold gm3 near a third of gm1. Three short fingers a side keep the
* device in moderate inversion, which gives back the gate voltage that the resistor takes from vsd1 at ff_hot.
xr3 s3 vss vss sky130_fd_pr__res_high_po w=1.41 l=49
xm3 mir mir s3 vss sky130_fd_pr__nfet_01v8 w=24.75 l=1.2 nf=3 ad=4.785 as=4.785 pd=34.16 ps=34.16
xr4 s4 vss vss sky130_fd_pr__res_high_po w=1.41 l=49
xm4 n1 mir s4 vss sky130_fd_pr__nfet_01v8 w=24.75 l=1.2 nf=3 ad=4.785 as=4.785 pd=34.16 ps=34.16
xdn1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=24.75 l=1.2 nf=3 ad=4.785 as=4.785 pd=34.16 ps=34.16 $ end dummy
xdn2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=24.75 l=1.2 nf=3 ad=4.785 as=4.785 pd=34.16 ps=34.16 $ end dummy

* second stage sink
* The rule asks for four units equal to m4 with equal resistors. The unit width is corrected in the ldo_ea_m6 testbench.
xr6a s6a vss vss sky130_fd_pr__res_high_po w=1.41 l=49
xm6a vg n1 s6a vss sky130_fd_pr__nfet_01v8 w=24.63 l=1.2 nf=3 ad=4.7618 as=4.7618 pd=34 ps=34
xr6b s6b vss vss sky130_fd_pr__res_high_po w=1.41 l=49
xm6b vg n1 s6b vss sky130_fd_pr__nfet_01v8 w=24.63 l=1.2 nf=3 ad=4.7618 as=4.7618 pd=34 ps=34
xr6c s6c vss vss sky130_fd_pr__res_high_po w=1.41 l=49
xm6c vg n1 s6c vss sky130_fd_pr__nfet_01v8 w=24.63 l=1.2 nf=3 ad=4.7618 as=4.7618 pd=34 ps=34
xr6d s6d vss vss sky130_fd_pr__res_high_po w=1.41 l=49
xm6d vg n1 s6d vss sky130_fd_pr__nfet_01v8 w=24.63 l=1.2 nf=3 ad=4.7618 as=4.7618 pd=34 ps=34

* resistor row ends
xrd1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=49 $ end dummy
xrd2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=49 $ end dummy

* tail source, 16 units of the bias mirror give 20 uA
xm5a tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5b tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5c tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5d tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5e tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5f tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5g tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5h tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5i tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5j tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5k tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5l tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5m tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5n tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5o tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5p tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second stage source, 32 units give 40 uA
xm7a vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7b vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7c vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7d vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7e vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7f vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7g vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7h vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7i vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7j vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7k vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7l vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7m vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7n vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7o vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7p vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7q vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7r vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7s vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7t vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7u vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7v vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7w vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7x vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7y vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7z vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7aa vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7ab vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7ac vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7ad vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7ae vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7af vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdu1 vin vin vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ end dummy
xdu2 vin vin vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ end dummy

.ends ldo_ea
