# closed_loop: the whole converter at one load from a start near steady state
source [file join [file dirname [info script]] converter.tcl]
source [file join [file dirname [info script]] start_point.tcl]

set settings [converter::settings]
set vdd [dict get $settings vdd]
set iload [dict get $settings iload]
set target [dict get $settings target]

# light load runs five output time constants, judged over the last two; heavier loads run 2 us
# from the settled start, judged over the second
set output_resistance [expr {($vdd / 2.0 - $target) / $iload}]
set time_constant [expr {$output_resistance * 2e-9}]
if {5 * $time_constant > 2e-6} {
    set stop [expr {5 * $time_constant}]
    set start [expr {3 * $time_constant}]
} else {
    set stop 2e-6
    set start 1e-6
}

lassign [start_point::find $settings $iload $target] code vctrl frequency
puts [format "start_code = %d" $code]
puts [format "start_vctrl_v = %.4f" $vctrl]

# longest time step, 2 ns unless the bench is told otherwise
set longest_step [expr {[info exists ::env(SIGNOFF_STEP)] ? $::env(SIGNOFF_STEP) : "2n"}]

set table [converter::transient $settings closed_loop $code $vctrl "Iload vout 0 $iload" $stop \
    "v(vout) i(vsupply) i(vreference) i(vclock) v(clock_bar) v(xdut.vctrl) v(xdut.vmid) v(xdut.halt)" $longest_step]
set times [measure::column $table time]
set vout [measure::column $table v(vout)]

# the record ends at the stop time as printed, to seven digits
set stop [lindex $times end]

set mean [measure::mean $times $vout $start $stop]
puts [format "vout_error_mv = %.3f" [expr {1000 * ($mean - $target)}]]
puts [format "ripple_mv = %.3f" [expr {1000 * [measure::ripple $times $vout $start $stop]}]]
puts [format "window_margin_mv = %.3f" [expr {1000 * [measure::window_margin $times $vout [expr {$target - 0.035}] [expr {$target + 0.035}] $start $stop]}]]

# powers drawn from the supply, the reference and the clock input
set supply_power [expr {-$vdd * [measure::mean $times [measure::column $table i(vsupply)] $start $stop]}]
set reference_power [expr {-[dict get $settings vref] * [measure::mean $times [measure::column $table i(vreference)] $start $stop]}]
set clock_power {}
foreach volts [measure::column $table v(clock_bar)] amps [measure::column $table i(vclock)] { lappend clock_power [expr {-$volts * $amps}] }
set clock_power [measure::mean $times $clock_power $start $stop]
set load_power [expr {$mean * $iload}]
puts [format "efficiency_pct = %.3f" [measure::efficiency $load_power [list $supply_power $reference_power [expr {max($clock_power, 0.0)}]]]]
puts [format "iin_ua = %.3f" [expr {1e6 * $supply_power / $vdd}]]
