# prints top_error_mv and bottom_error_mv from the threshold ramps in the run folder
source [file join [file dirname [info script]] measure.tcl]

set target $::env(SIGNOFF_TARGET)
set half [expr {$::env(SIGNOFF_VDD) / 2.0}]
set table [measure::read_table [file join $::env(SIGNOFF_DIR) thresholds.txt]]
set vout [measure::column $table v(vout)]

# OVER rises as VOUT climbs through Vtop, UNDER as it falls through Vbot
set top [measure::crossing $vout [measure::column $table v(over)] $half rise]
set bottom [measure::crossing $vout [measure::column $table v(under)] $half rise]
puts [format "top_error_mv = %.4f" [expr {1000 * ($top - $target - 0.035)}]]
puts [format "bottom_error_mv = %.4f" [expr {1000 * ($bottom - $target + 0.035)}]]
