current_design saicap_ctrl

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparators, the StrongARM and the rail detectors drive the inputs through small inverters
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]

# The StrongARM's decision moves 0.62 ns after CLK at the earliest (ff, 1.98 V, -20 C,
# 100 mV of overdrive) and within 5 ns at 1 mV.
set_input_delay -clock clk -max 10 [get_ports decision]
set_input_delay -clock clk -min 0.5 [get_ports decision]

# The comparators, the rail detectors and the reset are asynchronous to CLK. They keep a bound
# of half a period and no hold check.
set asynchronous [get_ports {over mid under rail_hi rail_lo rst_n}]
set_input_delay -clock clk 0 $asynchronous
set_max_delay 50 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# START_CODE is static and may change only under reset
set_input_delay -clock clk 0 [get_ports {start_code[*]}]
set_false_path -from [get_ports {start_code[*]}]

# The gear records take the end of each pump pulse as their clock and only note that it came,
# so CLK stops at the pump gates and no tree is built past them.
set_sense -type clock -stop_propagation [get_pins -of_objects [get_nets {pump_up pump_dn}] -filter "direction == output"]

# wire loads of the converter's top level
set_load 0.06 [get_ports halt]
set_load 0.01 [get_ports boost]
set_load 0.005 [get_ports {dac_code[*] fast gear pump_up pump_dn preset_high preset_mid}]
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# the pump pulses are CLK low gated by the fine loop, and the charge pump takes them as they come
set_false_path -to [get_ports {pump_up pump_dn}]
