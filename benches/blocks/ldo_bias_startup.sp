ldo_bias start-up on a 10 us supply ramp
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

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.5

xbias vin 0 vbp vin 0 ldo_bias
cw_vbp vbp 0 20f

* tail and second-stage source, 40 units of gate load
xtail tail vbp vin mirror8
rtail tail 0 145k
xsource1 drain vbp vin mirror8
xsource2 drain vbp vin mirror8
xsource3 drain vbp vin mirror8
xsource4 drain vbp vin mirror8
rsource drain 0 36k

.ic v(vin)=0 v(vbp)=0 v(tail)=0 v(drain)=0
.ic v(xbias.vbn)=0 v(xbias.source)=0 v(xbias.stack)=0 v(xbias.sense)=0

.control
save v(vin) v(vbp)
save @m.xbias.xp1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xp2.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xp3.msky130_fd_pr__pfet_01v8[id] @m.xbias.xp4.msky130_fd_pr__pfet_01v8[id]

* from the operating point at zero supply
tran 20n 40u
let branch = abs(@m.xbias.xp1.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xp2.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xp3.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xp4.msky130_fd_pr__pfet_01v8[id])
meas tran ibias_20us find branch at=20u
meas tran ibias_end avg branch from=38u to=40u
meas tran ibias_peak max branch
let target = 0.9*ibias_end
meas tran t90 when branch=$&target rise=1
let ibias_20us_ua = ibias_20us*1e6
let ibias_end_ua = ibias_end*1e6
let ibias_peak_ua = ibias_peak*1e6
let t90_us = t90*1e6
echo "ibias_20us_ua = $&ibias_20us_ua"
echo "ibias_end_ua = $&ibias_end_ua"
echo "ibias_peak_ua = $&ibias_peak_ua"
echo "t90_us = $&t90_us"

* every node from zero
tran 20n 40u uic
let branch = abs(@m.xbias.xp1.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xp2.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xp3.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xp4.msky130_fd_pr__pfet_01v8[id])
meas tran ibias_20us_zero find branch at=20u
meas tran ibias_end_zero avg branch from=38u to=40u
meas tran ibias_peak_zero max branch
let target = 0.9*ibias_end_zero
meas tran t90_zero when branch=$&target rise=1
let ibias_20us_zero_ua = ibias_20us_zero*1e6
let ibias_end_zero_ua = ibias_end_zero*1e6
let ibias_peak_zero_ua = ibias_peak_zero*1e6
let t90_zero_us = t90_zero*1e6
echo "ibias_20us_zero_ua = $&ibias_20us_zero_ua"
echo "ibias_end_zero_ua = $&ibias_end_zero_ua"
echo "ibias_peak_zero_ua = $&ibias_peak_zero_ua"
echo "t90_zero_us = $&t90_zero_us"
.endc
.end
