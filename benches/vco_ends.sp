Saicap vco ends of the coarse range at fine minimum

.include ../circuits/bias.spice
.include ../circuits/vco.spice

vdd vin 0 {vdd}
vsup vsup 0 {vdd}
ibias vin ibias 2u
xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias

* fine minimum, 0.75 V range, code 31 first
vctrl vctrl 0 0
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}
vboost boost 0 0
vhalt haltd 0 pwl(0 {vdd} 5n {vdd} 5.15n 0)
rhalt haltd halt 300
vrange rng 0 {vdd}

xvco vsup 0 ib0 vctrl c0 c1 c2 c3 c4 boost halt rng p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco

* sc_cell phase inputs and wiring
cp0 p0 0 25f
cp1 p1 0 25f
cp2 p2 0 25f
cp3 p3 0 25f
cp4 p4 0 25f
cp5 p5 0 25f
cp6 p6 0 25f
cp7 p7 0 25f
cp8 p8 0 25f
cp9 p9 0 25f

.options method=gear
.csparam half={vdd/2}

.control
set num_threads=1
save p0

* The stop times hold three periods at 40 MHz and 25 kHz, well below the slow corner's ends,
* and one period is taken from the second rising edge after the halt.
tran 0.5n 80n
meas tran top_first when v(p0)=half rise=2
meas tran top_second when v(p0)=half rise=3
let code31_min_mhz = 1e-6/(top_second - top_first)
set top = "$&code31_min_mhz"
destroy

alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
tran 20n 120u
meas tran bottom_first when v(p0)=half rise=2
meas tran bottom_second when v(p0)=half rise=3
let code0_min_khz = 1e-3/(bottom_second - bottom_first)
echo "code31_min_mhz = $top"
echo "code0_min_khz = $&code0_min_khz"
.endc
.end
