Saicap charge pump with the vco at code 15

.include ../circuits/bias.spice
.include ../circuits/vco.spice
.include ../circuits/charge_pump.spice

vdd vin 0 {vdd}
ibias vin ibias 2u
xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias

* code 15, range 1
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 0
vboost boost 0 0
vhalt halt 0 0
vrange rng 0 {vdd}

* start at the middle, 20 up and 20 down pulses in the low half of a 10 MHz clock, then both presets
* the plateaus are long because the vco bias chain takes about a microsecond to follow vctrl
vpmid pmidd 0 pwl(0 {vdd} 200n {vdd} 200.15n 0 26.4u 0 26.40015u {vdd} 26.6u {vdd} 26.60015u 0)
vpmin pmind 0 pwl(0 0 26u 0 26.00015u {vdd} 26.1u {vdd} 26.10015u 0)
vup upd 0 pulse(0 {vdd} 6.05u 150p 150p 49.7n 100n 20)
vdn dnd 0 pulse(0 {vdd} 16.05u 150p 150p 49.7n 100n 20)
rpmid pmidd pmid 300
rpmin pmind pmin 300
rup upd up 300
rdn dnd dn 300

xcp vin 0 ib1 up dn pmid pmin vctrl railhi raillo charge_pump
xvco vin 0 ib0 vctrl c0 c1 c2 c3 c4 boost halt rng p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco

* sc_cell phase inputs
cp0 p0 0 10f
cp1 p1 0 10f
cp2 p2 0 10f
cp3 p3 0 10f
cp4 p4 0 10f
cp5 p5 0 10f
cp6 p6 0 10f
cp7 p7 0 10f
cp8 p8 0 10f
cp9 p9 0 10f

.ic v(xvco.r0)=0

.control
set num_threads=1
save p0 vctrl raillo railhi vin
tran 1n 26.8u
let vth = v(vin)[0]/2

* frequency on each plateau, four periods
meas tran ta1 when v(p0)=vth rise=1 from=4u
meas tran ta5 when v(p0)=vth rise=5 from=4u
meas tran tb1 when v(p0)=vth rise=1 from=14u
meas tran tb5 when v(p0)=vth rise=5 from=14u
meas tran tc1 when v(p0)=vth rise=1 from=24u
meas tran tc5 when v(p0)=vth rise=5 from=24u
let fmid = 4/(ta5 - ta1)
let fup = 4/(tb5 - tb1)
let fdn = 4/(tc5 - tc1)
let stepup = 100*(exp(ln(fup/fmid)/20) - 1)
let stepdn = 100*(exp(ln(fup/fdn)/20) - 1)
let step = (stepup + stepdn)/2

* hold, from the vctrl drift with both pulses low
meas tran vh1 find v(vctrl) at=19u
meas tran vh2 find v(vctrl) at=25u
meas tran vu1 find v(vctrl) at=6u
meas tran vu2 find v(vctrl) at=8.1u
let sens = ln(fup/fmid)/(vu2 - vu1)
let drift = 100*sens*(vh2 - vh1)/6

* presets
meas tran vmid find v(vctrl) at=26.6u
meas tran vmin find v(vctrl) at=26.1u
let vmidlo = vmid - 5m
meas tran tmid when v(vctrl)=vmidlo rise=1 from=26.4u
let premid = 1e9*(tmid - 26.4u)
meas tran tmin when v(raillo)=vth rise=1 from=26u
let premin = 1e9*(tmin - 26u)
meas tran rlmin find v(raillo) at=26.15u
meas tran rlmid find v(raillo) at=26.65u
meas tran rhmid find v(railhi) at=26.65u
let rail_lo_after_premin = rlmin gt vth
let rail_hi_after_premid = rhmid gt vth
let rail_lo_after_premid = rlmid gt vth

echo "step_pct = $&step"
echo "step_up_pct = $&stepup"
echo "step_down_pct = $&stepdn"
echo "vmid_v = $&vmid"
echo "vmin_v = $&vmin"
echo "premid_ns = $&premid"
echo "premin_ns = $&premin"
echo "rail_lo_after_premin = $&rail_lo_after_premin"
echo "rail_hi_after_premid = $&rail_hi_after_premid"
echo "rail_lo_after_premid = $&rail_lo_after_premid"
echo "f_mid_hz = $&fmid"
echo "hold_drift_pct_per_us = $&drift"
.endc

.end
