.subckt ldo_ea vin vss vbp inm inp n1 vg

* input pair
* short channel for a low threshold, W/L 2667 for weak inversion, 60 um2 a side for matching
xm1a mir inm tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xm1b mir inm tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xm1c mir inm tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xm1d mir inm tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xm2a n1 inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xm2b n1 inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xm2c n1 inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xm2d n1 inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xdp1 tail tail tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xdp2 tail tail tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58

* mirror load
* units of 5.5/1.2 keep both model bins clear of their edges
xm3a mir mir vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xm3b mir mir vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xm4a n1 mir vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xm4b n1 mir vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xdn1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xdn2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58

* second stage sink
* 12 units of the mirror, as the zero-offset rule gives for 24 units in m7 over 8 in m5
xm6a vg n1 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xm6b vg n1 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xm6c vg n1 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xm6d vg n1 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xm6e vg n1 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xm6f vg n1 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xm6g vg n1 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xm6h vg n1 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xm6i vg n1 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xm6j vg n1 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xm6k vg n1 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
xm6l vg n1 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.595 as=1.595 pd=11.58 ps=11.58

* tail source
* 8 mirror units, 10 uA
xm5a tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5b tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5c tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5d tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5e tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5f tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5g tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5h tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second stage source
* 24 mirror units, 30 uA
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
xdu1 vin vin vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdu2 vin vin vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire estimates
cw_tail tail vss 30f
cw_mir mir vss 10f

.ends ldo_ea
