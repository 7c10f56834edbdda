Saicap vco halt, restart and boost

.include ../circuits/bias.spice
.include ../circuits/vco.spice

.param thalt=2u
.param tstart=60n
.param tboost=2u
.param vfine_mid=0.68

vdd vin 0 {vdd}
vsup vsup 0 {vdd}
ibias vin ibias 2u
xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias

vctrl vctrl 0 {vfine_mid}
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}
vrange rng 0 {vdd}

* logic drivers, about inv_2 strength
vhalt haltd 0 pwl(0 0 {tstart} 0 {tstart+150p} {vdd} {tstart+thalt} {vdd} {tstart+thalt+150p} 0)
rhalt haltd halt 300
vboost boostd 0 pwl(0 0 1 0)
rboost boostd boost 300

xvco vsup 0 ib0 vctrl c0 c1 c2 c3 c4 boost halt rng p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco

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

* timing parameters, read back in the control block
vthalt thalt 0 {thalt}
vtstart tstart 0 {tstart}
vtboost tboost 0 {tboost}

.ic v(xvco.r0)=0

.control
set num_threads=1
op
set vhs = "$&v(vin)"
set vmid = "$&v(vctrl)"
let hstart = v(tstart)
let hend = v(tstart) + v(thalt)
set hstarts = "$&hstart"
set hends = "$&hend"
let tb = v(tboost)
set tbs = "$&tb"
let tstop = hend + 80n
set tstops = "$&tstop"

* halt and restart at code 31, fine middle
save p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
tran 0.2n $tstops
let vth = $vhs/2
meas tran ta when v(p0)=vth rise=2
meas tran tb when v(p0)=vth rise=4
let period = (tb - ta)/2
let halfmin = 0.3*period/2
let tlast = $hstarts
let ok = 1
foreach k 0 1 2 3 4 5 6 7 8 9
  meas tran tend when v(p$k)=vth cross=last
  let tprev = 0
  let tc = 0
  let n = 1
  let count = 0
  while tc < tend
    meas tran tc when v(p$k)=vth cross=$&n from=20n
    if tc < $hends
      if tc > tlast
        let tlast = tc
      end
    end
    if tprev > 0
      if tc - tprev < halfmin
        let ok = 0
      end
    end
    if tc > $hends
      let count = count + 1
    end
    let tprev = tc
    let n = n + 1
  end
  if count < 6
    let ok = 0
  end
end

* phase order after restart
meas tran tr0 when v(p0)=vth rise=2 from=$hends
set tr0s = "$&tr0"
foreach k 1 2 3 4 5 6 7 8 9
  meas tran trk when v(p$k)=vth rise=1 from=$tr0s
  let lag = (trk - tr0)/period
  let err = abs(lag - $k/10)
  if err > 0.04
    let ok = 0
  end
end

let halt_stop = 1e9*(tlast - $hstarts)
echo "halt_stop_ns = $&halt_stop"
echo "restart_ok = $&ok"
let period_ns = 1e9*period
echo "code31_period_ns = $&period_ns"
destroy

* boost from code 0, fine minimum
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vctrl dc = 0
alter vhalt pwl = [ 0 0 1 0 ]
let tb2 = $tbs + 150p
set tb2s = "$&tb2"
alter vboost pwl = [ 0 0 $tbs 0 $tb2s $vhs ]
let tstop = $tbs + 150n
set tstops = "$&tstop"
save p0 p5
tran 0.1n $tstops
let vth = $vhs/2
meas tran tf1 when v(p0)=vth rise=1 from=$tbs+100n
meas tran tf2 when v(p0)=vth rise=3 from=$tbs+100n
let half = (tf2 - tf1)/4
meas tran tend when v(p0)=vth cross=last
let tprev = $tbs
let tfull = 0
let tc = 0
let n = 1
while tc < tend
  meas tran tc when v(p0)=vth cross=$&n from=$tbs
  if tfull = 0
    if n > 1
      if tc - tprev < half/0.9
        let tfull = tc
      end
    end
  end
  let tprev = tc
  let n = n + 1
end
let boost = 1e9*(tfull - $tbs)
let fboost = 0.25/half
echo "boost_ns = $&boost"
echo "boost_freq_hz = $&fboost"
.endc

.end
