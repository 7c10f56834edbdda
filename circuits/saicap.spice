.include sc_array.spice

.subckt saicap VIN GND VOUT VREF IBIAS CLK RST_N RANGE START_CODE0 START_CODE1 START_CODE2 START_CODE3 START_CODE4

* bias and references
Xbias VIN GND IBIAS ib_over ib_mid ib_under ib_vco ib_pump bias
Xladder VIN GND VREF RANGE vtop vmid vbot ladder

* window and restart comparators
Xover VIN GND ib_over VOUT vtop fast over window_comparator
Xmid VIN GND ib_mid vmid VOUT GND mid window_comparator
Xunder VIN GND ib_under vbot VOUT GND under window_comparator

* fine loop
Xdecide VIN GND vmid VOUT CLK decision decision_b strongarm
Xpump VIN GND ib_pump pump_up pump_dn gear preset_high preset_mid boost vctrl rail_hi rail_lo charge_pump

* controller, kit cells
Xctrl VIN GND CLK RST_N START_CODE0 START_CODE1 START_CODE2 START_CODE3 START_CODE4
+ over mid under decision rail_hi rail_lo
+ halt code0 code1 code2 code3 code4 boost fast gear pump_up pump_dn preset_high preset_mid saicap_ctrl

* oscillator and power stage
Xvco VIN GND ib_vco vctrl code0 code1 code2 code3 code4 boost halt RANGE
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco
Xarray VIN GND VOUT p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 halt sc_array
Xcout VOUT GND output_cap

* estimated wire loads
Chalt halt GND 60f
Cp0 p0 GND 15f
Cp1 p1 GND 15f
Cp2 p2 GND 15f
Cp3 p3 GND 15f
Cp4 p4 GND 15f
Cp5 p5 GND 15f
Cp6 p6 GND 15f
Cp7 p7 GND 15f
Cp8 p8 GND 15f
Cp9 p9 GND 15f
Cvtop vtop GND 10f
Cvmid vmid GND 15f
Cvbot vbot GND 10f
Cover over GND 5f
Cmid mid GND 5f
Cunder under GND 5f
Cdecision decision GND 5f
Cboost boost GND 10f
Cvctrl vctrl GND 10f
Cgear gear GND 5f
Cpreset_high preset_high GND 5f
Cpreset_mid preset_mid GND 5f
Ccode0 code0 GND 5f
Ccode1 code1 GND 5f
Ccode2 code2 GND 5f
Ccode3 code3 GND 5f
Ccode4 code4 GND 5f
.ends
