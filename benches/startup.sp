saicap start-up after a 1 us supply ramp
.include ../circuits/saicap.spice

.param range_level={target > 0.675 ? 1 : 0}
.param ramp=1u
.param load=1m
.param hold=0.5u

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

* resistive load at the target
Rload vout 0 {target / load}

.save v(vout)
.options klu
.tran 0.5n {ramp + 3u + hold} 0 2n
.csparam entry={target - 0.035}
.csparam hold={hold}

* ends 0.5 us after VOUT first enters the window, because code 31 is the costliest code to simulate;
* a light-load run outside the sign-off holds on past the first restart. The entry stop must be
* deleted before the resume, or it fires again at once and the run ends at entry
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
stop when v(vout) > $&entry
run
let finish = time[length(time) - 1] + hold
delete all
stop when time > $&finish
resume
wrdata startup.txt v(vout)
.endc
.end
