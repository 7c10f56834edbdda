set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
set cases [file join $root tests cases]

customMatch near {apply {{expected actual} {expr {abs($actual - $expected) <= 1e-9 + 1e-6 * abs($expected)}}}}

proc sampled {expression stop count} {
    set times {}
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$stop * $i / double($count)}]
        lappend times $t
        lappend values [expr $expression]
    }
    list $times $values
}

set pi [expr {acos(-1)}]

# mean and ripple
test mean-sine "mean of a sine over whole periods is its offset" -body {
    lassign [sampled {0.75 + 0.01 * sin(2 * $::pi * 1e6 * $t)} 4e-6 4000] t v
    measure::mean $t $v 1e-6 3e-6
} -match near -result 0.75

test mean-ramp "mean of a ramp over part of the record" -body {
    lassign [sampled {$t * 1e6} 2e-6 7] t v
    measure::mean $t $v 0.5e-6 1.5e-6
} -match near -result 1.0

test ripple-triangle "peak to peak of a 10 mV triangle" -body {
    lassign [sampled {0.75 + 0.005 * (2 / $::pi) * asin(sin(2 * $::pi * 5e6 * $t))} 2e-6 20000] t v
    measure::ripple $t $v 0.2e-6 1.8e-6
} -match near -result 0.010

test ripple-interval "ripple sees only its interval" -body {
    set t {0 1 2 3 4}
    set v {0.9 0.75 0.76 0.74 0.5}
    measure::ripple $t $v 1 3
} -match near -result 0.02

test interval-outside "an interval past the record fails" -body {
    measure::mean {0 1 2} {1 1 1} 0.5 3
} -returnCodes error -match glob -result "*outside the record*"

# efficiency
test efficiency-known "load over drawn power" -body {
    measure::efficiency 0.75e-3 {1.0e-3 0.2e-3}
} -match near -result 62.5

test efficiency-negative "a negative drawn power fails" -body {
    measure::efficiency 0.75e-3 {-1.0e-3}
} -returnCodes error -match glob -result "*negative*"

test efficiency-nothing "no drawn power fails" -body {
    measure::efficiency 0.75e-3 {}
} -returnCodes error -match glob -result "*no power*"

# excursion, both orders
test excursion-dip-first "a 40 mV dip beats a 20 mV peak" -body {
    measure::excursion {0 1 2 3} {0.75 0.71 0.77 0.75} 0.75 0 3
} -match near -result -0.04

test excursion-peak-first "a 40 mV peak beats a 20 mV dip" -body {
    measure::excursion {0 1 2 3} {0.75 0.79 0.73 0.75} 0.75 0 3
} -match near -result 0.04

# settling
test settle-ramp "a ramp enters the window where it crosses the lower edge" -body {
    lassign [sampled {0.8 * $t / 1e-6} 1e-6 8000] t v
    measure::settle $t $v 0.715 0.785 0.5e-6
} -match near -result 0.39375e-6

test settle-never "a value that stays out fails" -body {
    measure::settle {0 1 2} {0.1 0.2 0.3} 0.715 0.785 0
} -returnCodes error -match glob -result "*never enters*"

test settle-swapped "a window given upside down fails" -body {
    measure::settle {0 1 2} {0.75 0.75 0.75} 0.785 0.715 0
} -returnCodes error -match glob -result "*empty*"

# window margin, both sides
test margin-low-side "closest to the lower edge" -body {
    measure::window_margin {0 1 2 3} {0.72 0.75 0.74 0.73} 0.715 0.785 0 3
} -match near -result 0.005

test margin-high-side "closest to the upper edge" -body {
    measure::window_margin {0 1 2 3} {0.78 0.75 0.76 0.77} 0.715 0.785 0 3
} -match near -result 0.005

test margin-outside "outside the window the margin is negative" -body {
    measure::window_margin {0 1 2} {0.75 0.80 0.75} 0.715 0.785 0 2
} -match near -result -0.015

# crossings
test crossing-rise "rising crossing of a line" -body {
    measure::crossing {0.70 0.80} {0 1.8} 0.9 rise
} -match near -result 0.75

test crossing-fall "falling crossing is not taken for a rise" -body {
    measure::crossing {0 1 2 3} {1.8 0 0 1.8} 0.9 fall
} -match near -result 0.5

test crossing-rise-after-fall "a rise after a fall" -body {
    measure::crossing {0 1 2 3} {1.8 0 0 1.8} 0.9 rise
} -match near -result 2.5

test crossing-none "no crossing fails" -body {
    measure::crossing {0 1} {0 0.1} 0.9 rise
} -returnCodes error -match glob -result "*no rise*"

# worst of unequal values, both orders
test worst-negative-last "larger magnitude wins when negative" -body {
    measure::worst {0.003 -0.005 0.004}
} -result -0.005

test worst-positive-first "larger magnitude wins when positive" -body {
    measure::worst {0.005 -0.003 -0.004}
} -result 0.005

# waveform files
test table-read "columns by name" -body {
    set table [measure::read_table [file join $cases wave_good.txt]]
    measure::column $table v(vout)
} -result {0.75 0.76 0.74 0.75}

test table-missing "a missing file fails" -body {
    measure::read_table [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result "*no waveform file*"

test table-garbled "a garbled number fails" -body {
    measure::read_table [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result "*no number*"

test table-short-row "a short row fails" -body {
    measure::read_table [file join $cases wave_short_row.txt]
} -returnCodes error -match glob -result "*fields*"

test table-no-column "a missing column fails" -body {
    measure::column [measure::read_table [file join $cases wave_good.txt]] v(vref)
} -returnCodes error -match glob -result "*no column*"
