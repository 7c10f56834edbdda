Saicap vco settling after a code step, a fine step and boost

.include ../circuits/bias.spice
.include ../circuits/vco.spice

.param range=1
.param code_lo=19
.param code_hi=20
.param code_boost=0
.param vfine_mid=0.68
.param vfine_lo=0.6
.param vfine_hi=0.75

vdd vin 0 {vdd}
vsup vsup 0 {vdd}
ibias vin ibias 2u
xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias

* logic drivers, about inv_2 strength
vctrld vctrld 0 {vfine_mid}
rctrl vctrld vctrl 300
vc0 c0d 0 0
vc1 c1d 0 0
vc2 c2d 0 0
vc3 c3d 0 0
vc4 c4d 0 0
rc0 c0d c0 300
rc1 c1d c1 300
rc2 c2d c2 300
rc3 c3d c3 300
rc4 c4d c4 300
vboost boostd 0 0
rboost boostd boost 300
vhalt haltd 0 pwl(0 {vdd} 20n {vdd} 20.15n 0)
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

* parameters read back in the control block
vplo plo 0 {code_lo}
vphi phi 0 {code_hi}
vpbst pbst 0 {code_boost}
vpflo pflo 0 {vfine_lo}
vpfhi pfhi 0 {vfine_hi}
vprng prng 0 {range}

* gear integration, because trapezoidal ringing on the slow starved nodes
* can fake a phase edge when the time step is long
.options method=gear

.control
set num_threads=1
op
let vtmp = v(vin)
set vhs = "$&vtmp"
let vtmp = v(vctrl)
set fines = "$&vtmp"
let vtmp = v(plo)
set clos = "$&vtmp"
let vtmp = v(phi)
set chis = "$&vtmp"
let vtmp = v(pbst)
set cbsts = "$&vtmp"
let vtmp = v(pflo)
set flos = "$&vtmp"
let vtmp = v(pfhi)
set fhis = "$&vtmp"

* range 0 runs four times slower
let vtmp = 300n + 1200n*(1 - v(prng))
set tsets = "$&vtmp"
let vtmp = 100n*(4 - 3*v(prng))
set tbsts = "$&vtmp"

* ring speed follows the ring bias diodes, both at the unit current density;
* their current ripples with the ring edges, so it is averaged over one cell interval
set idn = "@m.xvco.xdbn.msky130_fd_pr__nfet_01v8[id]"
set idp = "@m.xvco.xdbp.msky130_fd_pr__pfet_01v8[id]"
save $idn $idp p0

* code step up and back down
let tstep = 300n
let tback = tstep + $tsets
let tend = tback + $tsets
let clo = $clos
let chi = $chis
let b = 0
while b < 5
  let vlo = $vhs*(clo - 2*floor(clo/2))
  let vup = $vhs*(chi - 2*floor(chi/2))
  let clo = floor(clo/2)
  let chi = floor(chi/2)
  let t1 = tstep + 150p
  let t2 = tback + 150p
  alter vc$&b pwl = [ 0 $&vlo $&tstep $&vlo $&t1 $&vup $&tback $&vup $&t2 $&vlo ]
  let b = b + 1
end
tran 0.1n $&tend
let tstep = 300n
let tback = tstep + $tsets
let tend = tback + $tsets
let x = 2/(1/$idn + 1/$idp)
let vth = $vhs/2
meas tran ta when v(p0)=vth rise=1 from=25n
meas tran tb when v(p0)=vth rise=2 from=25n
let cell = (tb - ta)/10
let tx = tstep - 4*cell
meas tran x0 avg x from=tx to=tstep
let tx = tback - 4*cell
meas tran x1 avg x from=tx to=tback
let tx = tend - 4*cell
meas tran x2 avg x from=tx to=tend
let tx = tstep + 30n - cell
let ty = tstep + 30n
meas tran xu30 avg x from=tx to=ty
let tx = tback + 30n - cell
let ty = tback + 30n
meas tran xd30 avg x from=tx to=ty
let xumin = x0
let xdmax = x1
let n = 1
while n < 100
  let tx = tstep + n*1n - cell
  let ty = tstep + n*1n
  meas tran xw avg x from=tx to=ty
  if xw < xumin
    let xumin = xw
  end
  let tx = tback + n*1n - cell
  let ty = tback + n*1n
  meas tran xw avg x from=tx to=ty
  if xw > xdmax
    let xdmax = xw
  end
  let n = n + 1
end
let step = x1/x0
let err_up = 100*abs(xu30 - x1)/x1
let err_dn = 100*abs(xd30 - x2)/x2
let ww_up = 100*(x0 - xumin)/x0
let ww_dn = 100*(xdmax - x1)/x1
let cell_ns = 1e9*cell
echo "cell_interval_ns = $&cell_ns"
echo "code_step_ratio = $&step"
echo "code_settle_err_up_pct = $&err_up"
echo "code_settle_err_down_pct = $&err_dn"
echo "code_wrong_way_up_pct = $&ww_up"
echo "code_wrong_way_down_pct = $&ww_dn"
destroy

* fine step at the lower code
let clo = $clos
let b = 0
while b < 5
  let vlo = $vhs*(clo - 2*floor(clo/2))
  let clo = floor(clo/2)
  alter vc$&b pwl = [ 0 $&vlo 1 $&vlo ]
  let b = b + 1
end
let tstep = 300n
let tend = tstep + 2*$tsets
let t1 = tstep + 150p
alter vctrld pwl = [ 0 $flos $&tstep $flos $&t1 $fhis ]
tran 0.1n $&tend
let tstep = 300n
let tend = tstep + 2*$tsets
let x = 2/(1/$idn + 1/$idp)
let vth = $vhs/2
meas tran ta when v(p0)=vth rise=1 from=25n
meas tran tb when v(p0)=vth rise=2 from=25n
let cell = (tb - ta)/10
let tx = tstep - 4*cell
meas tran xa avg x from=tx to=tstep
let tx = tend - 4*cell
meas tran xb avg x from=tx to=tend
let x63 = xa + 0.632*(xb - xa)
let t63 = 0
let n = 1
while n < 200
  let tx = tstep + n*0.5n - cell
  let ty = tstep + n*0.5n
  meas tran xw avg x from=tx to=ty
  if t63 = 0
    if xw > x63
      let t63 = ty
    end
  end
  let n = n + 1
end
let tau = 1e9*(t63 - tstep)
let span = xb/xa
echo "fine_step_ratio = $&span"
echo "fine_tau_ns = $&tau"
destroy

* boost from a low code against the code 31 current at the same fine setting
alter vctrld dc = $fines
alter vctrld pwl = [ 0 $fines 1 $fines ]
foreach b 0 1 2 3 4
  alter vc$b dc = $vhs
end
op
let vtmp = $idn
set xfullns = "$&vtmp"
let vtmp = $idp
set xfullps = "$&vtmp"
let cb = $cbsts
let b = 0
while b < 5
  let vlo = $vhs*(cb - 2*floor(cb/2))
  let cb = floor(cb/2)
  alter vc$&b dc = $&vlo
  alter vc$&b pwl = [ 0 $&vlo 1 $&vlo ]
  let b = b + 1
end
let tstep = 300n
let tb1 = tstep + 150p
alter vboost pwl = [ 0 0 $&tstep 0 $&tb1 $vhs ]
let tend = tstep + $tbsts
tran 0.05n $&tend
let tstep = 300n
let tend = tstep + $tbsts
* both sides of the ring must reach 90%
let xn = $idn/$xfullns
let xp = $idp/$xfullps
let x = (xn + xp - abs(xn - xp))/2
meas tran t90 when x=0.9 cross=last from=300n
let tx = tend - 20n
meas tran ratio avg x from=tx to=tend
let boost = 1e9*(t90 - tstep)
echo "boost_ns = $&boost"
echo "boost_over_full_scale = $&ratio"
.endc

.end
