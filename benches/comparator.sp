window comparator trip point, delay and supply current

.include ../circuits/bias.spice
.include ../circuits/window_comparator.spice

.param level=0.785

vdd vin 0 {vdd}
vddc vinc 0 {vdd}
iref vin ibias 2u
xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias

* slow ramp at 2 mV/us, then 5 mV/ns with fast high, then 1 mV/ns
vinp inps 0 pwl(0 {level-10m} 1u {level-10m} 11u {level+10m} 11.9u {level+10m} 12u {level-50m}
+ 13u {level-50m} 13.02u {level+50m} 13.5u {level+50m} 13.6u {level-30m}
+ 14.5u {level-30m} 14.56u {level+30m} 15u {level+30m})
rinp inps inp 100
vinn inns 0 {level}
rinn inns inn 100
vfast fasts 0 pwl(0 0 12.5u 0 12.502u {vdd} 13.6u {vdd} 13.602u 0)
rfast fasts fast 200

xdut vinc 0 ib0 inp inn fast out window_comparator
* estimated load of one standard-cell input
cload out 0 5f

.tran 1n 15u
.save v(inp) v(out) i(vddc)
.csparam half={vdd/2}
.csparam lev={level}

.control
set num_threads=1
run
meas tran vtrip find v(inp) when v(out)=$&half rise=1 td=1u
meas tran tfast trig v(inp) val=$&lev rise=1 td=12.9u targ v(out) val=$&half rise=1 td=12.9u
meas tran tslow trig v(inp) val=$&lev rise=1 td=14.4u targ v(out) val=$&half rise=1 td=14.4u
meas tran iavg avg i(vddc) from=12.2u to=12.4u
let trip_mv = (vtrip - lev)*1e3
let delay_fast_ns = tfast*1e9
let delay_ns = tslow*1e9
let iq_ua = -iavg*1e6
echo "trip_mv = $&trip_mv"
echo "delay_fast_ns = $&delay_fast_ns"
echo "delay_ns = $&delay_ns"
echo "iq_ua = $&iq_ua"
.endc
.end
