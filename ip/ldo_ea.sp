.subckt ldo_ea vin vss vbp inm inp n1 vg

* input pair
xm1a mir inm tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ l 0.17 for a low threshold, four 90 um fingers a side
xm1b mir inm tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ l 0.17 for a low threshold, four 90 um fingers a side
xm1c mir inm tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ l 0.17 for a low threshold, four 90 um fingers a side
xm1d mir inm tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ l 0.17 for a low threshold, four 90 um fingers a side
xm2a n1 inp tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ l 0.17 for a low threshold, four 90 um fingers a side
xm2b n1 inp tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ l 0.17 for a low threshold, four 90 um fingers a side
xm2c n1 inp tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ l 0.17 for a low threshold, four 90 um fingers a side
xm2d n1 inp tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ l 0.17 for a low threshold, four 90 um fingers a side
xdp1 tail tail tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ end dummy of the pair
xdp2 tail tail tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.17 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ end dummy of the pair

* mirror load
xm3a mir mir vss vss sky130_fd_pr__nfet_01v8 w=4.125 l=3.6 ad=1.19625 as=1.19625 pd=8.83 ps=8.83 $ l 3.6 for matching, low W/L keeps gm3 below gm1
xm3b mir mir vss vss sky130_fd_pr__nfet_01v8 w=4.125 l=3.6 ad=1.19625 as=1.19625 pd=8.83 ps=8.83 $ l 3.6 for matching, low W/L keeps gm3 below gm1
xm4a n1 mir vss vss sky130_fd_pr__nfet_01v8 w=4.125 l=3.6 ad=1.19625 as=1.19625 pd=8.83 ps=8.83 $ l 3.6 for matching, low W/L keeps gm3 below gm1
xm4b n1 mir vss vss sky130_fd_pr__nfet_01v8 w=4.125 l=3.6 ad=1.19625 as=1.19625 pd=8.83 ps=8.83 $ l 3.6 for matching, low W/L keeps gm3 below gm1
xdn1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4.125 l=3.6 ad=1.19625 as=1.19625 pd=8.83 ps=8.83 $ end dummy of the nmos group
xdn2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4.125 l=3.6 ad=1.19625 as=1.19625 pd=8.83 ps=8.83 $ end dummy of the nmos group

* second stage sink
* The zero-offset rule asks for 12 units of 4.125 um (24 m7 units over 8 m5 units). Each unit is narrowed
* to 4.08 um because m6 drains at vg, near 1.04 V at typical, while m4 drains at one vgs. The width
* balances m6 against m7 at that bias in the kit's models (ldo_ea_m6 bench).
xm6a vg n1 vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=3.6 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ narrowed unit, twelve in all
xm6b vg n1 vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=3.6 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ narrowed unit, twelve in all
xm6c vg n1 vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=3.6 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ narrowed unit, twelve in all
xm6d vg n1 vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=3.6 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ narrowed unit, twelve in all
xm6e vg n1 vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=3.6 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ narrowed unit, twelve in all
xm6f vg n1 vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=3.6 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ narrowed unit, twelve in all
xm6g vg n1 vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=3.6 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ narrowed unit, twelve in all
xm6h vg n1 vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=3.6 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ narrowed unit, twelve in all
xm6i vg n1 vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=3.6 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ narrowed unit, twelve in all
xm6j vg n1 vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=3.6 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ narrowed unit, twelve in all
xm6k vg n1 vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=3.6 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ narrowed unit, twelve in all
xm6l vg n1 vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=3.6 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ narrowed unit, twelve in all

* tail source
xm5a tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, eight give 10 uA
xm5b tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, eight give 10 uA
xm5c tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, eight give 10 uA
xm5d tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, eight give 10 uA
xm5e tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, eight give 10 uA
xm5f tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, eight give 10 uA
xm5g tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, eight give 10 uA
xm5h tail vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, eight give 10 uA

* second stage source
xm7a vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7b vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7c vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7d vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7e vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7f vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7g vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7h vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7i vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7j vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7k vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7l vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7m vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7n vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7o vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7p vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7q vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7r vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7s vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7t vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7u vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7v vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7w vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xm7x vg vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 24 give 30 uA
xdu1 vin vin vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ end dummy of the pmos group
xdu2 vin vin vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ end dummy of the pmos group

* wire estimates
cw_tail tail vss 30f
cw_mir mir vss 10f

.ends ldo_ea
