.subckt ldo_pass vin vg vout vss

* native follower, six 100 um fingers, the widest that one model bin takes
* Six fingers leave 0.41 V between the supply and vg at ss_cold, 1.7 V and 10 mA, with the drain behind
* the supply switch of ldo_en. L is kept mid-bin because the kit's native model jumps by about 0.1 V of
* gate-source voltage across its 0.6 um bin edge.
xpass1 vin vg vout vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.55 ad=29 as=29 pd=200.58 ps=200.58
xpass2 vin vg vout vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.55 ad=29 as=29 pd=200.58 ps=200.58
xpass3 vin vg vout vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.55 ad=29 as=29 pd=200.58 ps=200.58
xpass4 vin vg vout vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.55 ad=29 as=29 pd=200.58 ps=200.58
xpass5 vin vg vout vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.55 ad=29 as=29 pd=200.58 ps=200.58
xpass6 vin vg vout vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.55 ad=29 as=29 pd=200.58 ps=200.58

.ends ldo_pass
