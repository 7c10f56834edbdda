window comparator alone, trip shift and supply current

.include ../circuits/window_comparator.spice

.param level=0.75

vdd vin 0 {vdd}
ibias ib 0 0.5u
vinn inn 0 {level}
vinp inp 0 pwl(0 {level-10m} 1u {level-10m} 11u {level+10m} 11.5u {level+10m})
xdut vin 0 ib inp inn 0 out window_comparator
cout out 0 5f

.save v(inp) v(out) i(vdd)
.csparam half={vdd/2}
.csparam threshold={level}

.control
set num_threads=1

* slow ramp at 2 mV/us through the threshold
tran 1n 11.5u

meas tran vtrip find v(inp) when v(out)=$&half rise=1 td=1u
meas tran iq avg i(vdd) from=0.2u to=0.9u
let trip_mv = (vtrip - threshold)*1e3
let iq_ua = -iq*1e6
echo "trip_mv = $&trip_mv"
echo "iq_ua = $&iq_ua"
.endc
.end
