# prints settle_us from the start-up waveform in the run folder
source [file join [file dirname [info script]] measure.tcl]

set target $::env(SIGNOFF_TARGET)
set table [measure::read_table [file join $::env(SIGNOFF_DIR) startup.txt]]
set times [measure::column $table time]
set vout [measure::column $table v(vout)]

# the ramp ends at 1 us
set settle [measure::settle $times $vout [expr {$target - 0.035}] [expr {$target + 0.035}] 1e-6]
puts [format "settle_us = %.4f" [expr {$settle * 1e6}]]

# largest distance from target after entry, over the half microsecond that the run goes on
set entry [expr {1e-6 + $settle}]
set peak [measure::excursion $times $vout $target $entry [lindex $times end]]
puts [format "excursion_after_entry_mv = %.3f" [expr {1000 * $peak}]]
