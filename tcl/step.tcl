# step: 20 uA to 2 mA and back with 10 ns edges, then a second 2 mA step inside a halt
source [file join [file dirname [info script]] converter.tcl]
source [file join [file dirname [info script]] start_point.tcl]

set settings [converter::settings]
set vdd [dict get $settings vdd]
set target [dict get $settings target]
set light 20e-6
set heavy 2e-3
set edge 10e-9

lassign [start_point::find $settings $light $target] code vctrl
puts [format "start_code = %d" $code]

# restarts are falling edges of HALT
proc restarts {times halt level start stop} {
    set count 0
    set previous {}
    foreach time $times value $halt {
        if {$time > $start && $time < $stop && $previous ne "" && $previous > $level && $value <= $level} { incr count }
        set previous $value
    }
    return $count
}

# outside the sign-off: a 2 mA pulse of the given length in ns, through the halt after it and the
# restart that ends it
if {[info exists ::env(SIGNOFF_PULSE)]} {
    set pulse_start 0.3e-6
    set pulse_end [expr {$pulse_start + $::env(SIGNOFF_PULSE) * 1e-9}]
    set stop [expr {$pulse_end + 6e-6}]
    set load "pwl(0 $light $pulse_start $light [expr {$pulse_start + $edge}] $heavy $pulse_end $heavy [expr {$pulse_end + $edge}] $light)"
    set table [converter::transient $settings pulse $code $vctrl "Iload vout 0 $load" $stop "v(vout) v(xdut.halt)"]
    set times [measure::column $table time]
    set count [restarts $times [measure::column $table v(xdut.halt)] [expr {$vdd / 2}] $pulse_end $stop]
    puts "restarts_after_pulse = $count"
    if {$count < 1} { error "no restart after the pulse within the run" }
    set excursion [measure::excursion $times [measure::column $table v(vout)] $target $pulse_start [lindex $times end]]
    puts [format "pulse_excursion_mv = %.3f" [expr {1000 * abs($excursion)}]]
    exit 0
}

# a second clock phase, as a fraction of the 100 ns cycle, runs outside the sign-off
set phase [expr {[info exists ::env(SIGNOFF_PHASE)] ? $::env(SIGNOFF_PHASE) : 0.0}]

# a halt at light load lasts 35 mV x 2 nF / 20 uA, about 3.5 us, so the second step lands
# in the third halt after the step back, 1.5 us into it
set step_up [expr {0.3e-6 + $phase * 100e-9}]
set step_down [expr {$step_up + 2.0e-6}]
set halt_step [expr {$step_down + 8.9e-6}]
set stop [expr {$halt_step + 1.5e-6}]

set load "pwl(0 $light $step_up $light [expr {$step_up + $edge}] $heavy $step_down $heavy [expr {$step_down + $edge}] $light)"
set second "pwl(0 0 $halt_step 0 [expr {$halt_step + $edge}] [expr {$heavy - $light}])"

set table [converter::transient $settings step $code $vctrl "Iload vout 0 $load\nIhalt_step vout 0 $second" $stop \
    "v(vout) v(xdut.halt)"]
set times [measure::column $table time]
set vout [measure::column $table v(vout)]
set halt [measure::column $table v(xdut.halt)]

# the step and back, through the restarts that follow
set excursion [measure::excursion $times $vout $target $step_up $halt_step]
puts [format "excursion_mv = %.3f" [expr {1000 * abs($excursion)}]]

# restarts after the step back, and the halt that the second step must land in
set level [expr {$vdd / 2}]
set restarts [restarts $times $halt $level $step_down $halt_step]
puts "restarts_after_step_back = $restarts"
if {$restarts < 2} { error "only $restarts restarts after the step back before the second step" }
lassign [measure::window $times $halt $halt_step [expr {$halt_step + $edge}]] ignored halt_at_step
if {[lindex $halt_at_step 0] < $level} { error "the second step did not land inside a halt" }

set excursion [measure::excursion $times $vout $target $halt_step $stop]
puts [format "halt_step_excursion_mv = %.3f" [expr {1000 * abs($excursion)}]]
