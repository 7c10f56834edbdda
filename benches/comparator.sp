window comparator trip point, overdrive delay, output edge and supply current

.include ../circuits/bias.spice
.include ../circuits/window_comparator.spice

.param level=0.75
.param top={level+35m}
.param bottom={level-35m}

vdd vin 0 {vdd}
iref vin ibias 2u
xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias

* overdrive toward the trip, as the converter sees it
* 35 mV on the idle side and a 1 mV/ns ramp (5 mV/ns in fast mode), then a slow ramp at 2 mV/us
vfast fasts 0 {vdd}
rfast fasts fast 300
vfastoff fastoffs 0 0
rfastoff fastoffs fastoff 300

* over, VOUT rising through Vtop
vovern ovns 0 {top}
rovern ovns overn 100
vovertop ovt 0 {top}
voverramp ovps ovt pwl(0 -35m 0.1u -35m 0.17u 35m 0.4u 35m 0.41u -10m 1u -10m 11u 10m 11.5u 10m)
roverp ovps overp 100
vsupover vinover 0 {vdd}
xover vinover 0 ib0 overp overn fastoff over window_comparator
cover over 0 5f

* mid, VOUT falling to the target
vmidp mdps 0 {level}
rmidp mdps midp 100
vmidlevel mdt 0 {level}
vmidramp mdt mdns pwl(0 -35m 0.1u -35m 0.17u 35m 0.4u 35m 0.41u -10m 1u -10m 11u 10m 11.5u 10m)
rmidn mdns midn 100
vsupmid vinmid 0 {vdd}
xmid vinmid 0 ib1 midp midn 0 mid window_comparator
cmid mid 0 5f

* under, VOUT falling through Vbot
vunderp udps 0 {bottom}
runderp udps underp 100
vunderlevel udt 0 {bottom}
vunderramp udt udns pwl(0 -35m 0.1u -35m 0.17u 35m 0.4u 35m 0.41u -10m 1u -10m 11u 10m 11.5u 10m)
rundern udns undern 100
vsupunder vinunder 0 {vdd}
xunder vinunder 0 ib2 underp undern 0 under window_comparator
cunder under 0 5f

* over in fast mode
vfastn fsns 0 {top}
rfastn fsns fastn 100
vfasttop fst 0 {top}
vfastramp fsps fst pwl(0 -35m 0.1u -35m 0.114u 35m 0.4u 35m 0.41u -10m 1u -10m 11u 10m 11.5u 10m)
rfastp fsps fastp 100
vsupfast vinfast 0 {vdd}
xfastover vinfast 0 ib3 fastp fastn fast overfast window_comparator
coverfast overfast 0 5f

.save v(overp) v(midn) v(undern) v(fastp) v(over) v(mid) v(under) v(overfast)
+ i(vsupover) i(vsupmid) i(vsupunder) i(vsupfast)
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}
.csparam thtop={top}
.csparam thmid={level}
.csparam thbottom={bottom}

.control
set num_threads=1

* overdrive ramps, with a fine step for the output edges
tran 20p 0.3u

meas tran tover trig v(overp) val=$&thtop rise=1 targ v(over) val=$&half rise=1
meas tran tmid trig v(midn) val=$&thmid fall=1 targ v(mid) val=$&half rise=1
meas tran tunder trig v(undern) val=$&thbottom fall=1 targ v(under) val=$&half rise=1
meas tran tfast trig v(fastp) val=$&thtop rise=1 targ v(overfast) val=$&half rise=1
let delay_under_ns = tunder*1e9
let delay_over_ns = tover*1e9
let delay_mid_ns = tmid*1e9
let delay_fast_ns = tfast*1e9
echo "delay_under_ns = $&delay_under_ns"
echo "delay_over_ns = $&delay_over_ns"
echo "delay_mid_ns = $&delay_mid_ns"
echo "delay_fast_ns = $&delay_fast_ns"

meas tran rover trig v(over) val=$&low rise=1 targ v(over) val=$&high rise=1
meas tran rmid trig v(mid) val=$&low rise=1 targ v(mid) val=$&high rise=1
meas tran runder trig v(under) val=$&low rise=1 targ v(under) val=$&high rise=1
meas tran rfast trig v(overfast) val=$&low rise=1 targ v(overfast) val=$&high rise=1
let edge_ns = rover
if rmid > edge_ns
  let edge_ns = rmid
end
if runder > edge_ns
  let edge_ns = runder
end
if rfast > edge_ns
  let edge_ns = rfast
end
let edge_ns = edge_ns*1e9
echo "edge_ns = $&edge_ns"

* idle current on the idle side, each mode
meas tran iover avg i(vsupover) from=20n to=95n
meas tran imid avg i(vsupmid) from=20n to=95n
meas tran iunder avg i(vsupunder) from=20n to=95n
meas tran ifast avg i(vsupfast) from=20n to=95n
let iq_ua = -iover*1e6
let iq_fast_ua = -ifast*1e6
let iq_three_ua = -(iover + imid + iunder)*1e6
echo "iq_ua = $&iq_ua"
echo "iq_fast_ua = $&iq_fast_ua"
echo "iq_three_ua = $&iq_three_ua"

* most crossings of half supply by any output on the ramp
let n = length(time)
let window = time[1,n-1] gt 0.1u
let out_crossings = 0
foreach out over mid under overfast
  let above = v($out) gt half
  let count = mean(abs(above[1,n-1] - above[0,n-2])*window)*(n-1)
  if count > out_crossings
    let out_crossings = count
  end
end
echo "out_crossings = $&out_crossings"

* slow ramp for the trip points
tran 1n 11.5u

meas tran vtrip_over find v(overp) when v(over)=$&half rise=1 td=1u
meas tran vtrip_mid find v(midn) when v(mid)=$&half rise=1 td=1u
meas tran vtrip_under find v(undern) when v(under)=$&half rise=1 td=1u
meas tran vtrip_fast find v(fastp) when v(overfast)=$&half rise=1 td=1u
let trip_over_mv = (vtrip_over - thtop)*1e3
let trip_mid_mv = (thmid - vtrip_mid)*1e3
let trip_under_mv = (thbottom - vtrip_under)*1e3
let trip_fast_mv = (vtrip_fast - thtop)*1e3
echo "trip_over_mv = $&trip_over_mv"
echo "trip_mid_mv = $&trip_mid_mv"
echo "trip_under_mv = $&trip_under_mv"
echo "trip_fast_mv = $&trip_fast_mv"

let n = length(time)
let window = time[1,n-1] gt 1u
let out_crossings_slow = 0
foreach out over mid under overfast
  let above = v($out) gt half
  let count = mean(abs(above[1,n-1] - above[0,n-2])*window)*(n-1)
  if count > out_crossings_slow
    let out_crossings_slow = count
  end
end
echo "out_crossings_slow = $&out_crossings_slow"
.endc
.end
