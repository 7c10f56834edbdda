window thresholds of the overshoot and undershoot comparators

.include ../circuits/bias.spice
.include ../circuits/ladder.spice
.include ../circuits/window_comparator.spice

.param target=0.75
.param range={target > 0.675 ? 1 : 0}
.param span=15m
.param slope=500

vdd vin 0 {vdd}
iref vin ibias 2u
xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias
vref vrefs 0 {vref}
rref vrefs vref 10
vrange ranges 0 {range*vdd}
rrange ranges range 200
xladder vin 0 vref range vtop vmid vbot ladder

* vout rises through the top threshold, then falls through the bottom one
.param ttop={2*span/slope}
vout vouts 0 pwl(0 {target+35m-span} 1u {target+35m-span} {1u+ttop} {target+35m+span}
+ {2u+ttop} {target-35m+span} {3u+ttop} {target-35m+span} {3u+2*ttop} {target-35m-span})
rout vouts vout 5

xover vin 0 ib0 vout vtop 0 over window_comparator
xmid vin 0 ib1 vmid vout 0 mid window_comparator
xunder vin 0 ib2 vbot vout 0 under window_comparator
* estimated load of one standard-cell input each
cover over 0 5f
cmid mid 0 5f
cunder under 0 5f

* the ramps move 0.5 mV a microsecond, so a 100 ns step resolves the trip to 0.05 mV
.tran 100n {3u+2*ttop}
.save v(vout) v(over) v(under)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata thresholds.txt v(vout) v(over) v(under)
.endc
.end
