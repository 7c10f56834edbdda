ladder tap accuracy, settling and strongarm kickback

.include ../circuits/bias.spice
.include ../circuits/ladder.spice
.include ../circuits/window_comparator.spice
.include ../circuits/strongarm.spice

.param range=1
.param ntop={range > 0.5 ? 157 : 127}
.param nmid={range > 0.5 ? 150 : 120}
.param nbot={range > 0.5 ? 143 : 113}

vdd vin 0 {vdd}
iref vin ibias 2u
xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias

* reference steps at 0.1 us with a 100 ns edge
vref vrefs 0 pwl(0 0 0.1u 0 0.2u {vref})
rref vrefs vref 10
vrange ranges 0 {range*vdd}
rrange ranges range 200

xladder vin 0 vref range vtop vmid vbot ladder

* loads as in the converter, vout held at the target
vout vout 0 {vref*nmid/240}
xover vin 0 ib0 vout vtop 0 over window_comparator
xmid vin 0 ib1 vmid vout 0 mid window_comparator
xunder vin 0 ib2 vbot vout 0 under window_comparator
* estimated load of one standard-cell input each
cover over 0 5f
cmid mid 0 5f
cunder under 0 5f

* strongarm idle in reset until 4 us, then 10 MHz
vclk clks 0 pulse(0 {vdd} 4.05u 150p 150p 49.8n 100n)
rclk clks clk 200
xsa vin 0 vmid vout clk q qb strongarm
cq q 0 5f
cqb qb 0 5f

.ic v(q)=0 v(qb)={vdd}
.tran 1n 5u
.save v(vtop) v(vmid) v(vbot) i(vref)
.csparam etop={vref*ntop/240}
.csparam emid={vref*nmid/240}
.csparam ebot={vref*nbot/240}

.control
set num_threads=1
run
meas tran top1 avg v(vtop) from=3.8u to=3.9u
meas tran mid1 avg v(vmid) from=3.8u to=3.9u
meas tran bot1 avg v(vbot) from=3.8u to=3.9u
meas tran iavg avg i(vref) from=3.8u to=3.9u
meas tran midmax max v(vmid) from=4.4u to=5u
meas tran midmin min v(vmid) from=4.4u to=5u
let vtop_err_mv = (top1 - etop)*1e3
let vmid_err_mv = (mid1 - emid)*1e3
let vbot_err_mv = (bot1 - ebot)*1e3
let early = time lt 3.9u
let late_top = early*time*(abs(v(vtop) - etop) gt 1m)
let late_mid = early*time*(abs(v(vmid) - emid) gt 1m)
let late_bot = early*time*(abs(v(vbot) - ebot) gt 1m)
let settle_us = (max(max(vecmax(late_top), vecmax(late_mid)), vecmax(late_bot)) - 0.2u)*1e6
let iref_ua = -iavg*1e6
let kick_mv = max(midmax - mid1, mid1 - midmin)*1e3
echo "vtop_err_mv = $&vtop_err_mv"
echo "vmid_err_mv = $&vmid_err_mv"
echo "vbot_err_mv = $&vbot_err_mv"
echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
echo "kick_mv = $&kick_mv"
.endc
.end
