saicap start-up after a 1 us supply ramp
.include ../circuits/saicap.spice

.param range_level={target > 0.675 ? 1 : 0}
.param ramp=1u

* supply, reference and bias ramp together
Vsupply supply 0 pwl(0 0 {ramp} {vdd})
Rsupply supply vin 0.2
Vreference reference 0 pwl(0 0 {ramp} {vref})
Rreference reference vref 10
Ibias vin ibias 2u

* clock and reset through kit inverters on the ramping supply
Vclock clock_bar 0 pulse({vdd} 0 0 0.2n 0.2n 49.8n 100n)
Xclock clock_bar 0 0 vin vin clk sky130_fd_sc_hd__clkinv_2
Vreset reset_bar 0 pwl(0 {vdd} {ramp} {vdd} {ramp + 0.2n} 0)
Xreset reset_bar 0 0 vin vin rst_n sky130_fd_sc_hd__clkinv_2
Vrange range_source 0 pwl(0 0 {ramp} {vdd * range_level})
Rrange range_source range 1k

* start code 31, strapped to the supply
Xdut vin 0 vout vref ibias clk rst_n range vin vin vin vin vin saicap

* resistive load, 1 mA at the target
Rload vout 0 {target / 1m}

.save v(vout)
.tran 0.5n {ramp + 2.5u} 0 2n

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata startup.txt v(vout)
.endc
.end
