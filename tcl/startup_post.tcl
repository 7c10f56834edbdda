# prints settle_us from the start-up waveform in the run folder
source [file join [file dirname [info script]] measure.tcl]

set target $::env(SIGNOFF_TARGET)
set table [measure::read_table [file join $::env(SIGNOFF_DIR) startup.txt]]
set times [measure::column $table time]
set vout [measure::column $table v(vout)]

# the ramp ends at 1 us
set settle [measure::settle $times $vout [expr {$target - 0.035}] [expr {$target + 0.035}] 1e-6]
puts [format "settle_us = %.4f" [expr {$settle * 1e6}]]
