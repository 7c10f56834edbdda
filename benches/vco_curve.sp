Saicap vco tuning curve against coarse code and fine control

.include ../circuits/bias.spice
.include ../circuits/vco.spice

.param range=1
.param vfine_mid=0.68

vdd vin 0 {vdd}
vsup vsup 0 {vdd}
ibias vin ibias 2u
xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias

vctrl vctrl 0 {vfine_mid}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vboost boost 0 0
* halt is high in reset, so every run starts from the halted pattern
vhalt haltd 0 pwl(0 {vdd} 5n {vdd} 5.15n 0)
rhalt haltd halt 300
vrange rng 0 {vdd*range}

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

* gear integration, because trapezoidal ringing on the slow starved nodes
* can fake a phase edge when the time step is long
.options method=gear

.control
set num_threads=1
op
let vhi = v(vin)
let vlevel = vector(3)
let vlevel[0] = 0
let vlevel[1] = v(vctrl)
let vlevel[2] = vhi
let rangelevel = v(rng)/vhi
let f = vector(96)
let fguess = vector(3)
let fguess[0] = 2e4*(0.25 + 0.75*rangelevel)
let fguess[1] = fguess[0]*1.25
let fguess[2] = fguess[0]*1.6
save p0 vsup#branch

let code = 0
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let b = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let vb = b*vhi
    alter vc$&bit dc = $&vb
    let bit = bit + 1
  end
  let level = 0
  while level < 3
    let vl = vlevel[level]
    alter vctrl dc = $&vl
    let fg = fguess[level]
    let tstop = 2.4/fg + 30n
    let tmax = 0.04/fg
    let t1 = 0
    let t2 = 0
    let isup = 0
    tran $&tmax $&tstop
    meas tran tr1 when v(p0)=op1.vhi/2 rise=1
    meas tran tr2 when v(p0)=op1.vhi/2 rise=2
    meas tran iavg avg vsup#branch from=tr1 to=tr2
    let op1.t1 = tr1
    let op1.t2 = tr2
    let op1.isup = iavg
    destroy
    setplot op1
    let index = 3*code + level
    if t2 > t1
      let f[index] = 1/(t2 - t1)
      let fguess[level] = 1.15/(t2 - t1)
    else
      let f[index] = 0
    end
    if level = 1
      if code = 0
        let iin_c0 = -1e6*isup
      end
      if code = 8
        let iin_c8 = -1e6*isup
      end
      if code = 31
        let iin_c31 = -1e6*isup
      end
    end
    let level = level + 1
  end
  let code = code + 1
end

let code = 0
let code300k = -1
let overlap = 1e3
let span = 1e3
let stepmin = 1e3
let stepmax = 0
while code < 32
  let fa = f[3*code]
  let fb = f[3*code + 1]
  let fc = f[3*code + 2]
  set cs = "$&code"
  echo "f_c{$cs}_min_hz = $&fa"
  echo "f_c{$cs}_mid_hz = $&fb"
  echo "f_c{$cs}_max_hz = $&fc"
  if code300k < 0
    if fb >= 3e5*(0.25 + 0.75*rangelevel)
      let code300k = code
    end
  end
  if fc/fa < span
    let span = fc/fa
  end
  if code < 31
    let fn = f[3*code + 3]
    let ov = 100*(fc/fn - 1)
    if ov < overlap
      let overlap = ov
    end
    let st = fn/fa
    if st < stepmin
      let stepmin = st
    end
    if st > stepmax
      let stepmax = st
    end
  end
  let code = code + 1
end
echo "iin_c0_ua = $&iin_c0"
echo "iin_c8_ua = $&iin_c8"
echo "iin_c31_ua = $&iin_c31"
echo "code_300khz = $&code300k"
echo "overlap_min_pct = $&overlap"
let spanall = f[93]/f[0]
echo "code_span_min = $&spanall"
echo "fine_span_min = $&span"
echo "code_step_min = $&stepmin"
echo "code_step_max = $&stepmax"
.endc

.end
