controller presets across the halt steps of one code
.include ../build/ctrl/saicap_ctrl.spice

* At the clock edge that steps from mid-range to the next lower code's high preset, the RTL
* drops the pending flag and sets the high-preset state in the same instant, so a late flag
* would pulse preset_mid into the pump. The bench looks for that pulse on the kit cells.

vsupply vin 0 {vdd}
vclock clock_bar 0 pulse({vdd} 0 20n 0.2n 0.2n 49.8n 100n)
xclock clock_bar 0 0 vin vin clk sky130_fd_sc_hd__clkinv_2
vreset reset_bar 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
xreset reset_bar 0 0 vin vin rst_n sky130_fd_sc_hd__clkinv_2

* start code 20; halts at 60 ns and 260 ns, each cleared by MID 40 ns later
vover over 0 pwl(0 0 60n 0 60.2n {vdd} 62n {vdd} 62.2n 0 260n 0 260.2n {vdd} 262n {vdd} 262.2n 0)
vmid mid 0 pwl(0 0 100n 0 100.2n {vdd} 102n {vdd} 102.2n 0 300n 0 300.2n {vdd} 302n {vdd} 302.2n 0)
xctrl vin 0 clk rst_n 0 0 vin 0 vin over mid 0 0 0 0
+ halt code0 code1 code2 code3 code4 boost fast gear pump_up pump_dn preset_high preset_mid saicap_ctrl
cpreset_high preset_high 0 5f
cpreset_mid preset_mid 0 5f

.save v(preset_mid) v(preset_high)
.csparam supply={vdd}
.tran 0.01n 400n 0 0.1n

.control
run
meas tran runt_mid max v(preset_mid) from=65n to=200n
meas tran high_level max v(preset_high) from=65n to=200n
meas tran mid_level max v(preset_mid) from=265n to=400n
meas tran runt_high max v(preset_high) from=265n to=400n
echo "preset_runt_v = $&runt_mid"
let high_ok = high_level / supply
let mid_ok = mid_level / supply
echo "high_preset_level = $&high_ok"
echo "mid_preset_level = $&mid_ok"
.endc
.end
