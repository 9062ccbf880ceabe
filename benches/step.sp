rev-rail step: load step 0.1 to 10 mA and back, 1 us edges
.include ../ip/ldo.sp

vsup supply 0 {vdd}
rsup supply vin 0.5
vref0 ref0 0 0.6
rref ref0 vref 10k
xdut vin 0 vref vout vout en trim4 trim3 trim2 trim1 trim0 ldo
cl vout 0 50p

* en held high through 10 kohm
ren vin en 10k

* trim pins at code 16, each through 10 kohm from its rail
rtrim4 vin trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
iload vout 0 pwl(0 100u 20u 100u 21u 10m 40u 10m 41u 100u 60u 100u)

.nodeset v(vout)=1.0 v(xdut.fb)=0.6 v(xdut.vg)=1.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 5n 60u
wrdata step.dat v(vout)
.endc
.end
