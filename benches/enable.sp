rev-rail enable: supply ramp with en low, then en high and low again
.include ../ip/ldo.sp
.param iload=1e-2

vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vin 0.5
vref0 ref0 0 0.6
rref ref0 vref 10k
xdut vin 0 vref vout vout en trim4 trim3 trim2 trim1 trim0 ldo
cl vout 0 50p

* en from its own driver through 10 kohm, high from 40 to 80 us with 1 us edges
ven drive 0 pwl(0 0 40u 0 41u {vdd} 80u {vdd} 81u 0)
ren drive en 10k

* trim pins at code 16, each through 10 kohm from its rail
rtrim4 vin trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* The resistive load is switched with en, so that both windows with en low see 50 pF alone.
vlink link 0 pwl(0 0 40u 0 41u 1 80u 1 81u 0)
bload vout 0 i = v(vout)*v(link)*{iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(vin) i(vsup)
tran 10n 120u uic
let isup = -i(vsup)
wrdata enable.dat v(vout) v(en) v(vin) isup
.endc
.end
