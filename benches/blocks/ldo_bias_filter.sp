ldo_bias vbp filter capacitance at the bias operating point
.include ../../ip/ldo_bias.sp

* copy of the vbp filter
* Keep it equal to the units in ip/ldo_bias.sp. The filter is measured alone because the bias devices add about 2.6 pF at vbp.
.subckt filter vin vbp
xu1 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu2 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu3 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu4 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu5 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu6 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu7 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu8 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu9 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu10 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu11 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu12 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu13 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu14 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu15 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu16 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu17 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu18 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu19 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu20 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu21 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu22 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu23 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu24 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu25 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu26 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu27 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu28 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu29 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu30 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu31 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu32 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu33 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu34 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu35 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu36 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu37 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu38 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu39 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu40 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu41 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu42 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends filter

vsupply supply 0 {vdd}
rsupply supply vin 0.5

xbias vin 0 vbp vin 0 ldo_bias
cw_vbp vbp 0 20f

* filter alone, moved to the bias operating point before the ac run
vfilter_in filter_in 0 {vdd}
vfilter_bp filter_bp 0 dc {vdd-1} ac 1
xfilter filter_in filter_bp filter

.control
set num_threads=1
save v(vin) v(vbp) i(vfilter_bp)
save @m.xbias.xp1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xp2.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xp3.msky130_fd_pr__pfet_01v8[id] @m.xbias.xp4.msky130_fd_pr__pfet_01v8[id]

* operating point from the end of a transient
* A failed operating point silently becomes a transient one, so the bias is read once settled.
tran 20n 30u
let branch = abs(@m.xbias.xp1.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xp2.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xp3.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xp4.msky130_fd_pr__pfet_01v8[id])
let vsg = v(vin) - v(vbp)
meas tran ibias avg branch from=28u to=30u
meas tran vin_mean avg v(vin) from=28u to=30u
meas tran vsg_early avg vsg from=24u to=26u
meas tran vsg_v avg vsg from=28u to=30u
let ibias_ua = ibias*1e6
let drift_mv = abs(vsg_v - vsg_early)*1000
echo "vsg_v = $&vsg_v"
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 1
  echo "Error: bias current below 1 uA, the bias sits in its off state"
end
if drift_mv > 1
  echo "Error: vsg still moves $&drift_mv mV at the end of the transient"
end

* filter capacitance at 100 kHz
let vbp_mean = vin_mean - vsg_v
alter vfilter_in dc = $&vin_mean
alter vfilter_bp dc = $&vbp_mean
ac lin 1 100k 100k
let filter_pf = -imag(i(vfilter_bp))/(2*pi*frequency)*1e12
echo "filter_pf = $&filter_pf"
.endc
.end
