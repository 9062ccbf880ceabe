ldo_pass gate voltage, transconductance and gate capacitance
.include ../../ip/ldo_pass.sp
.option scale=1e-6

* supply
vsupply supply 0 {vdd}
rsupply supply vin 0.5

* gate drive
vgate drive 0 dc 1.2 ac 0
rgate drive vg 100

* output held at 1.0 V, the source takes the load current
vload force 0 dc 1.0 ac 0
rload vout force 0.1

xdut vin vg vout 0 ldo_pass

.control
set num_threads=1

* gate sweep with the output held
dc vgate 0.3 1.65 0.001
meas dc vg_100u find v(vg) when i(vload)=100u
meas dc vg_10m find v(vg) when i(vload)=10m
meas dc vin_10m find v(vin) when i(vload)=10m
meas dc vout_10m find v(vout) when i(vload)=10m
meas dc vg_110u find v(vg) when i(vload)=110u
meas dc vg_90u find v(vg) when i(vload)=90u
let headroom = vin_10m - vg_10m
let gm = 20u/(vg_110u - vg_90u)
echo "vg_100u_v = $&vg_100u"
echo "vg_10m_v = $&vg_10m"
echo "vout_10m_v = $&vout_10m"
echo "headroom_10m_v = $&headroom"
echo "gm_100u_s = $&gm"
set vg_100u = $&vg_100u
set vg_10m = $&vg_10m

* gate-source voltage against load
foreach load 50u 100u 200u 500u 1m 2m 5m 10m 15m
  meas dc vg_at find v(vg) when i(vload)=$load
  meas dc vout_at find v(vout) when i(vload)=$load
  let vgs = vg_at - vout_at
  echo "vgs_{$load}_v = $&vgs"
end

* output conductance at 0.1 mA
* The gate is held and the output stepped, so this is gm + gmb + gds as the load sees it.
alter vgate dc = $vg_100u
dc vload 0.995 1.005 0.005
let gout = (i(vload)[0] - i(vload)[2])/(v(vout)[2] - v(vout)[0])
echo "gm_gmb_100u_s = $&gout"

* gate capacitance at 1 MHz, output held
* Both are taken from complex admittances, because the gate resistor turns the channel current's
* small phase shift into a large false capacitance. The drain admittance gives Cgd alone.
alter vgate ac = 1
foreach load 100u 10m
  if $load eq 100u
    alter vgate dc = $vg_100u
  else
    alter vgate dc = $vg_10m
  end
  ac lin 1 1meg 1meg
  let cg = imag(-i(vgate)/v(vg))/(2*pi*1e6)
  let cgd = imag(i(vsupply)/(v(vg) - v(vin)))/(2*pi*1e6)
  echo "cg_{$load}_f = $&cg"
  echo "cgd_{$load}_f = $&cgd"
end
.endc
.end
