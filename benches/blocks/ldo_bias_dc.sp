ldo_bias dc with the tail mirror as load
.include ../../ip/ldo_bias.sp

.subckt mirror8 drain vbp vin
xu1 drain vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu2 drain vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu3 drain vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu4 drain vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu5 drain vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu6 drain vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu7 drain vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu8 drain vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends mirror8

vsupply supply 0 {vdd}
rsupply supply vin 0.5

xbias vin 0 vbp vin 0 ldo_bias
cw_vbp vbp 0 20f

* tail mirror held near the pair common source
xtail tail vbp vin mirror8
vtail hold 0 1.45
rtail tail hold 100

.control
save v(vin) v(vbp) i(vtail)
save @m.xbias.xp1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xp2.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xp3.msky130_fd_pr__pfet_01v8[id] @m.xbias.xp4.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xs1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xs4.msky130_fd_pr__nfet_01v8[id]
tran 20n 20u

let branch = abs(@m.xbias.xp1.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xp2.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xp3.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xp4.msky130_fd_pr__pfet_01v8[id])
let startup = abs(@m.xbias.xs1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xs4.msky130_fd_pr__nfet_01v8[id])
let tail_current = i(vtail)
let headroom = v(vin) - v(vbp)
meas tran ibias avg branch from=18u to=20u
meas tran itail avg tail_current from=18u to=20u
meas tran istart avg startup from=18u to=20u
meas tran vbp_mean avg v(vbp) from=18u to=20u
meas tran headroom_mean avg headroom from=18u to=20u

let ibias_ua = ibias*1e6
let itail_ua = itail*1e6
let istart_ua = istart*1e6
echo "ibias_ua = $&ibias_ua"
echo "itail_ua = $&itail_ua"
echo "vbp_v = $&vbp_mean"
echo "vin_vbp_v = $&headroom_mean"
echo "istart_ua = $&istart_ua"
.endc
.end
