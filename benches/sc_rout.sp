sc_array output resistance and efficiency
.include ../circuits/sc_array.spice
.include ../circuits/sc_cell.spice
.include ../circuits/output_cap.spice

.param f=8e6
.param iload=1m
.param edge=100p
.param average_cycles=4

* start near the steady state, rout = rssl coth(rssl/rfsl)
.param rfsl=9  $ tt, about 15 at slow and 7 at fast
.param rssl={1/(4*200p*f)}
.param rout_estimate={rssl/tanh(rssl/rfsl)}
.param vout_start={vdd/2 - iload*rout_estimate}
.param settle={4*rout_estimate*2.2n + 3/f}
.param tstop={settle + average_cycles/f}
.param time_step={0.02/f}
.csparam supply={vdd}
.csparam frequency={f}
.csparam load_current={iload}
.csparam cycles={average_cycles}

vin vin 0 {vdd}
vhalt halt 0 0
xarray vin 0 vout p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 halt sc_array
xcap vout 0 output_cap
iload vout 0 {iload}

* ten phases, p5 to p9 start high as the complements of p0 to p4
vp0 p0_drive 0 pulse(0 {vdd} {0/(10*f)} {edge} {edge} {0.5/f-edge} {1/f})
rp0 p0_drive p0 200
vp1 p1_drive 0 pulse(0 {vdd} {1/(10*f)} {edge} {edge} {0.5/f-edge} {1/f})
rp1 p1_drive p1 200
vp2 p2_drive 0 pulse(0 {vdd} {2/(10*f)} {edge} {edge} {0.5/f-edge} {1/f})
rp2 p2_drive p2 200
vp3 p3_drive 0 pulse(0 {vdd} {3/(10*f)} {edge} {edge} {0.5/f-edge} {1/f})
rp3 p3_drive p3 200
vp4 p4_drive 0 pulse(0 {vdd} {4/(10*f)} {edge} {edge} {0.5/f-edge} {1/f})
rp4 p4_drive p4 200
vp5 p5_drive 0 pulse({vdd} 0 {0/(10*f)} {edge} {edge} {0.5/f-edge} {1/f})
rp5 p5_drive p5 200
vp6 p6_drive 0 pulse({vdd} 0 {1/(10*f)} {edge} {edge} {0.5/f-edge} {1/f})
rp6 p6_drive p6 200
vp7 p7_drive 0 pulse({vdd} 0 {2/(10*f)} {edge} {edge} {0.5/f-edge} {1/f})
rp7 p7_drive p7 200
vp8 p8_drive 0 pulse({vdd} 0 {3/(10*f)} {edge} {edge} {0.5/f-edge} {1/f})
rp8 p8_drive p8 200
vp9 p9_drive 0 pulse({vdd} 0 {4/(10*f)} {edge} {edge} {0.5/f-edge} {1/f})
rp9 p9_drive p9 200

* cells 0 to 4 start in the low phase, 5 to 9 in the high phase
.ic v(vout)={vout_start}
.ic v(xarray.xcell0.top)={vout_start} v(xarray.xcell0.bottom)=0
.ic v(xarray.xcell1.top)={vout_start} v(xarray.xcell1.bottom)=0
.ic v(xarray.xcell2.top)={vout_start} v(xarray.xcell2.bottom)=0
.ic v(xarray.xcell3.top)={vout_start} v(xarray.xcell3.bottom)=0
.ic v(xarray.xcell4.top)={vout_start} v(xarray.xcell4.bottom)=0
.ic v(xarray.xcell5.top)={vdd} v(xarray.xcell5.bottom)={vout_start}
.ic v(xarray.xcell6.top)={vdd} v(xarray.xcell6.bottom)={vout_start}
.ic v(xarray.xcell7.top)={vdd} v(xarray.xcell7.bottom)={vout_start}
.ic v(xarray.xcell8.top)={vdd} v(xarray.xcell8.bottom)={vout_start}
.ic v(xarray.xcell9.top)={vdd} v(xarray.xcell9.bottom)={vout_start}

.save v(vout) i(vin) v(p0_drive) i(vp0) v(p1_drive) i(vp1) v(p2_drive) i(vp2) v(p3_drive) i(vp3) v(p4_drive) i(vp4) v(p5_drive) i(vp5) v(p6_drive) i(vp6) v(p7_drive) i(vp7) v(p8_drive) i(vp8) v(p9_drive) i(vp9)
.tran {time_step} {tstop}

.control
run
let stop = time[length(time) - 1]
let start = stop - cycles / frequency

* phase source power as an equivalent vin current
let drive_power = -(v(p0_drive)*i(vp0) + v(p1_drive)*i(vp1) + v(p2_drive)*i(vp2) + v(p3_drive)*i(vp3) + v(p4_drive)*i(vp4) + v(p5_drive)*i(vp5) + v(p6_drive)*i(vp6) + v(p7_drive)*i(vp7) + v(p8_drive)*i(vp8) + v(p9_drive)*i(vp9))

meas tran vout_avg avg v(vout) from=$&start to=$&stop
meas tran vout_top max v(vout) from=$&start to=$&stop
meas tran vout_bottom min v(vout) from=$&start to=$&stop
meas tran iin_avg avg i(vin) from=$&start to=$&stop
meas tran drive_avg avg drive_power from=$&start to=$&stop

let vout_mean_v = vout_avg
let rout_ohm = (supply / 2 - vout_avg) / load_current
let iin_ua = -1e6 * iin_avg
let drive_ua = 1e6 * drive_avg / supply
let eff_pct = 100 * vout_avg * load_current / (supply * -iin_avg)
let ripple_mv = 1e3 * (vout_top - vout_bottom)
echo "rout_ohm = $&rout_ohm"
echo "vout_mean_v = $&vout_mean_v"
echo "iin_ua = $&iin_ua"
echo "eff_pct = $&eff_pct"
echo "drive_ua = $&drive_ua"
echo "ripple_mv = $&ripple_mv"
.endc
.end
