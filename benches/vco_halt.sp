Saicap vco halt and restart

.include ../circuits/bias.spice
.include ../circuits/vco.spice

.param code=31
.param range=1
.param trelease=20n
.param tstart=300n
.param thalt=2u
.param vfine_mid=0.68

vdd vin 0 {vdd}
vsup vsup 0 {vdd}
ibias vin ibias 2u
xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias

vctrl vctrl 0 {vfine_mid}
vc0 c0 0 {vdd*(code - 2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4 0 {vdd*floor(code/16)}
vrange rng 0 {vdd*range}

* logic drivers, about inv_2 strength; halt is high in reset
vhalt haltd 0 pwl(0 {vdd} {trelease} {vdd} {trelease+150p} 0 {tstart} 0 {tstart+150p} {vdd} {tstart+thalt} {vdd} {tstart+thalt+150p} 0)
rhalt haltd halt 300
vboost boostd 0 0
rboost boostd boost 300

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

* timing parameters, read back in the control block
vtrel trel 0 {trelease}
vthalt thalt 0 {thalt}
vtstart tstart 0 {tstart}

* gear integration, because trapezoidal ringing on the slow starved nodes
* can fake a phase edge when the time step is long
.options method=gear

.control
set num_threads=1
op
let vtmp = v(vin)
set vhs = "$&vtmp"
let vtmp = v(trel)
set trels = "$&vtmp"
let vtmp = v(tstart)
set hstarts = "$&vtmp"
let vtmp = v(tstart) + v(thalt)
set hends = "$&vtmp"

* the run ends well after the restart
save p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
let tstop = v(tstart) + v(thalt) + 0.4*(v(tstart) - v(trel))
let tmax = (v(tstart) - v(trel))/2000
tran $&tmax $&tstop
let vth = $vhs/2

* free-running period, and the first one after reset
meas tran tf1 when v(p0)=vth rise=1 from=$trels
meas tran tf2 when v(p0)=vth rise=2 from=$trels
let tq = $hstarts - 2.5*(tf2 - tf1)
meas tran tfa when v(p0)=vth rise=1 from=tq
meas tran tfb when v(p0)=vth rise=2 from=tq
let period = tfb - tfa
let start_ratio = (tf2 - tf1)/period

* first periods after the restart
meas tran tr1 when v(p0)=vth rise=1 from=$hends
meas tran tr2 when v(p0)=vth rise=2 from=$hends
meas tran tr3 when v(p0)=vth rise=3 from=$hends
let restart_ratio = (tr2 - tr1)/period
let restart_ratio2 = (tr3 - tr2)/period

* last phase edge after halt rises, and no edge during the halt
let tlast = $hstarts
let still = 1
foreach k 0 1 2 3 4 5 6 7 8 9
  meas tran tc when v(p$k)=vth cross=1 from=$hstarts
  if tc < $hends
    if tc > tlast
      let tlast = tc
    end
    meas tran td when v(p$k)=vth cross=2 from=$hstarts
    if td < $hends
      let still = 0
    end
  end
end

* phase order after the restart
let ok = 1
foreach k 1 2 3 4 5 6 7 8 9
  meas tran trk when v(p$k)=vth rise=1 from=tr1
  let lag = (trk - tr1)/period
  let err = abs(lag - $k/10)
  if err > 0.04
    let ok = 0
  end
end

let halt_stop = 1e9*(tlast - $hstarts)
let period_ns = 1e9*period
echo "period_ns = $&period_ns"
echo "start_period_ratio = $&start_ratio"
echo "restart_period_ratio = $&restart_ratio"
echo "restart_period2_ratio = $&restart_ratio2"
echo "halt_stop_ns = $&halt_stop"
echo "halt_single_edge = $&still"
echo "restart_phase_order = $&ok"
.endc

.end
