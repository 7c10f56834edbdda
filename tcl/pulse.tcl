# pulse: a 2 mA load pulse of 100 ns from 20 uA, through the halt that follows and the restart after it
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

# the halt after the pulse lasts about 35 mV x 2 nF / 20 uA, so the run covers 6 us beyond it
set pulse_start 0.3e-6
set pulse_end [expr {$pulse_start + 100e-9}]
set stop [expr {$pulse_end + 6e-6}]
set load "pwl(0 $light $pulse_start $light [expr {$pulse_start + $edge}] $heavy $pulse_end $heavy [expr {$pulse_end + $edge}] $light)"

set table [converter::transient $settings pulse $code $vctrl "Iload vout 0 $load" $stop "v(vout) v(xdut.halt)"]
set times [measure::column $table time]
set vout [measure::column $table v(vout)]
set halt [measure::column $table v(xdut.halt)]

set restarts 0
set level [expr {$vdd / 2}]
set previous {}
foreach time $times value $halt {
    if {$previous ne "" && $previous > $level && $value <= $level} { incr restarts }
    set previous $value
}
puts "restarts = $restarts"
if {$restarts < 1} { error "no restart after the pulse within the run" }
puts [format "excursion_mv = %.3f" [expr {1000 * abs([measure::excursion $times $vout $target $pulse_start $stop])}]]
