strongarm decision time, offset and kickback

.include ../circuits/strongarm.spice

.param vcm=0.75
.param os=0
.param rsrc=100

vdd vin 0 {vdd}

* clock through an inverter-class source impedance
vclk clks 0 pulse(0 {vdd} 50n 150p 150p 49.8n 100n)
rclk clks clk 200
cclk clk 0 2f

* inp as the vmid ladder tap
* rsrc is 100 ohm for the offset and delay runs and 70 kohm, the tap's thevenin
* resistance, for the kickback run. The capacitor stands for the tap decoupling.
vinp inps 0 {vcm}
rinp inps inp {rsrc}
cvmid inp 0 2.4p

* inn: +-1 mV decisions around the offset, then a 0.3 mV staircase from -15 to +15 mV
vcmref vcm 0 {vcm}
vstep inns vcm pwl(0n {os-1m} 110n {os-1m} 111n {os+1m} 210n {os+1m} 211n {os-1m} 310n {os-1m}
+ 311n {os+1m} 420n {os+1m} 421n -15m 520n -15.0m 521n -14.7m 620n -14.7m
+ 621n -14.4m 720n -14.4m 721n -14.1m 820n -14.1m 821n -13.8m 920n -13.8m
+ 921n -13.5m 1020n -13.5m 1021n -13.2m 1120n -13.2m 1121n -12.9m 1220n -12.9m
+ 1221n -12.6m 1320n -12.6m 1321n -12.3m 1420n -12.3m 1421n -12.0m 1520n -12.0m
+ 1521n -11.7m 1620n -11.7m 1621n -11.4m 1720n -11.4m 1721n -11.1m 1820n -11.1m
+ 1821n -10.8m 1920n -10.8m 1921n -10.5m 2020n -10.5m 2021n -10.2m 2120n -10.2m
+ 2121n -9.9m 2220n -9.9m 2221n -9.6m 2320n -9.6m 2321n -9.3m 2420n -9.3m
+ 2421n -9.0m 2520n -9.0m 2521n -8.7m 2620n -8.7m 2621n -8.4m 2720n -8.4m
+ 2721n -8.1m 2820n -8.1m 2821n -7.8m 2920n -7.8m 2921n -7.5m 3020n -7.5m
+ 3021n -7.2m 3120n -7.2m 3121n -6.9m 3220n -6.9m 3221n -6.6m 3320n -6.6m
+ 3321n -6.3m 3420n -6.3m 3421n -6.0m 3520n -6.0m 3521n -5.7m 3620n -5.7m
+ 3621n -5.4m 3720n -5.4m 3721n -5.1m 3820n -5.1m 3821n -4.8m 3920n -4.8m
+ 3921n -4.5m 4020n -4.5m 4021n -4.2m 4120n -4.2m 4121n -3.9m 4220n -3.9m
+ 4221n -3.6m 4320n -3.6m 4321n -3.3m 4420n -3.3m 4421n -3.0m 4520n -3.0m
+ 4521n -2.7m 4620n -2.7m 4621n -2.4m 4720n -2.4m 4721n -2.1m 4820n -2.1m
+ 4821n -1.8m 4920n -1.8m 4921n -1.5m 5020n -1.5m 5021n -1.2m 5120n -1.2m
+ 5121n -0.9m 5220n -0.9m 5221n -0.6m 5320n -0.6m 5321n -0.3m 5420n -0.3m
+ 5421n 0.0m 5520n 0.0m 5521n 0.3m 5620n 0.3m 5621n 0.6m 5720n 0.6m
+ 5721n 0.9m 5820n 0.9m 5821n 1.2m 5920n 1.2m 5921n 1.5m 6020n 1.5m
+ 6021n 1.8m 6120n 1.8m 6121n 2.1m 6220n 2.1m 6221n 2.4m 6320n 2.4m
+ 6321n 2.7m 6420n 2.7m 6421n 3.0m 6520n 3.0m 6521n 3.3m 6620n 3.3m
+ 6621n 3.6m 6720n 3.6m 6721n 3.9m 6820n 3.9m 6821n 4.2m 6920n 4.2m
+ 6921n 4.5m 7020n 4.5m 7021n 4.8m 7120n 4.8m 7121n 5.1m 7220n 5.1m
+ 7221n 5.4m 7320n 5.4m 7321n 5.7m 7420n 5.7m 7421n 6.0m 7520n 6.0m
+ 7521n 6.3m 7620n 6.3m 7621n 6.6m 7720n 6.6m 7721n 6.9m 7820n 6.9m
+ 7821n 7.2m 7920n 7.2m 7921n 7.5m 8020n 7.5m 8021n 7.8m 8120n 7.8m
+ 8121n 8.1m 8220n 8.1m 8221n 8.4m 8320n 8.4m 8321n 8.7m 8420n 8.7m
+ 8421n 9.0m 8520n 9.0m 8521n 9.3m 8620n 9.3m 8621n 9.6m 8720n 9.6m
+ 8721n 9.9m 8820n 9.9m 8821n 10.2m 8920n 10.2m 8921n 10.5m 9020n 10.5m
+ 9021n 10.8m 9120n 10.8m 9121n 11.1m 9220n 11.1m 9221n 11.4m 9320n 11.4m
+ 9321n 11.7m 9420n 11.7m 9421n 12.0m 9520n 12.0m 9521n 12.3m 9620n 12.3m
+ 9621n 12.6m 9720n 12.6m 9721n 12.9m 9820n 12.9m 9821n 13.2m 9920n 13.2m
+ 9921n 13.5m 10020n 13.5m 10021n 13.8m 10120n 13.8m 10121n 14.1m 10220n 14.1m
+ 10221n 14.4m 10320n 14.4m 10321n 14.7m 10420n 14.7m 10421n 15.0m)
rinn inns inn 100

xdut vin 0 inp inn clk q qb strongarm
* estimated load of one standard-cell input each
cq q 0 5f
cqb qb 0 5f

.ic v(q)=0 v(qb)={vdd}
.option method=gear trtol=1 reltol=1e-4
.save v(clk) v(q) v(qb) v(inns) v(inp) i(vdd)
.csparam half={vdd/2}
.csparam level={vcm}

.control
set num_threads=1

* offset from a stiff source
tran 0.5n 10.5u
meas tran inn_flip find v(inns) when v(q)=$&half td=440n fall=1
meas tran iavg avg i(vdd) from=450n to=10.45u
let offset_mv = (inn_flip - 0.15m - level)*1e3
let idd_ua = -iavg*1e6
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
let shift = inn_flip - 0.15m - level
alterparam os = $&shift

* decision level and kickback through the tap resistance
alterparam rsrc = 70k
reset
tran 0.5n 10.5u
meas tran tap_flip find v(inns) when v(q)=$&half td=440n fall=1
* excursion from vcm within 5 ns of two edges, one for each decision
meas tran inp_max1 max v(inp) from=1450n to=1455n
meas tran inp_min1 min v(inp) from=1450n to=1455n
meas tran inp_max2 max v(inp) from=9950n to=9955n
meas tran inp_min2 min v(inp) from=9950n to=9955n
let err_mv = (tap_flip - 0.15m - level)*1e3
let kick_up = max(inp_max1, inp_max2) - level
let kick_down = level - min(inp_min1, inp_min2)
let kick_mv = max(kick_up, kick_down)*1e3
echo "err_mv = $&err_mv"
echo "kick_mv = $&kick_mv"

* decision time at 1 mV overdrive
alterparam rsrc = 100
reset
tran 0.5n 400n
meas tran t_pos trig v(clk) val=$&half td=240n rise=1 targ v(q) val=$&half td=240n rise=1
meas tran t_neg trig v(clk) val=$&half td=340n rise=1 targ v(qb) val=$&half td=340n rise=1
let t_decide_pos_ns = t_pos*1e9
let t_decide_neg_ns = t_neg*1e9
let t_decide_ns = max(t_decide_pos_ns, t_decide_neg_ns)
echo "t_decide_pos_ns = $&t_decide_pos_ns"
echo "t_decide_neg_ns = $&t_decide_neg_ns"
echo "t_decide_ns = $&t_decide_ns"
.endc
.end
