rev-rail trim: vout while the code steps from 15 to 16 and back, regulating at 0.1 mA
.include ../ip/ldo.sp

vsup supply 0 {vdd}
rsup supply vin 0.5
vref0 ref0 0 0.6
rref ref0 vref 10k
xdut vin 0 vref vout vout en trim4 trim3 trim2 trim1 trim0 ldo
cl vout 0 50p
rload vout 0 10k

* en held high through 10 kohm
ren vin en 10k

* every pin changes at 10 us and 20 us with 10 ns edges
vpin4 pin4 0 pwl(0 0 10u 0 10.01u {vdd} 20u {vdd} 20.01u 0)
vpin3 pin3 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 20u 0 20.01u {vdd})
vpin2 pin2 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 20u 0 20.01u {vdd})
vpin1 pin1 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 20u 0 20.01u {vdd})
vpin0 pin0 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 20u 0 20.01u {vdd})
rpin4 pin4 trim4 10k
rpin3 pin3 trim3 10k
rpin2 pin2 trim2 10k
rpin1 pin1 trim1 10k
rpin0 pin0 trim0 10k

.nodeset v(vout)=1.0 v(xdut.fb)=0.6 v(xdut.vg)=1.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 5n 30u
wrdata msb.dat v(vout)
.endc
.end
