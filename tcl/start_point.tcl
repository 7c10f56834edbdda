# start code and VCTRL for a fixed-load run, from block runs at the same corner and the plan's equations:
# R_out(f) = R_FSL + 1/(4 C f) and I_load = (VIN/2 - VOUT) / R_out
namespace eval start_point {}

# array current into VOUT held at a voltage, with ideal phases at frequency f
proc start_point::array_current {settings vout frequency} {
    set vdd [dict get $settings vdd]
    set period [expr {1.0 / $frequency}]
    set body "
.include $::converter::root/circuits/sc_array.spice
Vsupply vin 0 $vdd
Vhalt halt 0 0
Vout vout 0 $vout
Xarray vin 0 vout p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 halt sc_array
"
    for {set phase 0} {$phase < 10} {incr phase} {
        set delay [expr {($phase % 5) * $period / 10.0}]
        lassign [expr {$phase < 5 ? [list 0 $vdd] : [list $vdd 0]}] low high
        append body "Vp$phase drive$phase 0 pulse($low $high $delay 100p 100p [expr {$period / 2 - 100e-12}] $period)\n"
        append body "Rp$phase drive$phase p$phase 200\n"
    }
    set settle [expr {2 * $period}]
    set stop [expr {4 * $period}]
    append body "
.save i(vout)
.tran [expr {$period / 200}] $stop
.meas tran delivered avg i(vout) from=$settle to=$stop
"
    set found [converter::values [converter::simulate $settings array_[format %.0f $frequency] $body]]
    # current flows into the holding source
    converter::value $found delivered
}

# vco frequencies for a list of code and VCTRL pairs, in one run
proc start_point::vco_frequencies {settings points range_level} {
    set vdd [dict get $settings vdd]
    set body "
.include $::converter::root/circuits/bias.spice
Vsupply vin 0 $vdd
Ibias vin ibias 2u
Xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias
Vctrl vctrl 0 0.7
Vboost boost 0 0
Vhalt halt 0 0
Vrange range 0 [expr {$range_level ? $vdd : 0}]
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Xvco vin 0 ib3 vctrl c0 c1 c2 c3 c4 boost halt range p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco
"
    for {set phase 0} {$phase < 10} {incr phase} { append body "Cp$phase p$phase 0 20f\n" }
    append body ".ic v(xvco.r0)=0\n.control\nsave v(p0)\n"
    set index 0
    foreach {code vctrl} $points {
        for {set bit 0} {$bit < 5} {incr bit} {
            append body "alter vc$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
        }
        # a slow guess covers the slow corner; four periods are measured from the second rising edge
        set guess [expr {40e6 * pow(1.25, $code - 31) * ($range_level ? 1.0 : 0.25)}]
        append body "alter vctrl dc = $vctrl\n"
        append body "tran [expr {0.01 / $guess}] [expr {7.0 / $guess}]\n"
        append body "meas tran first_$index when v(p0)=[expr {$vdd / 2}] rise=2\n"
        append body "meas tran last_$index when v(p0)=[expr {$vdd / 2}] rise=4\n"
        append body "destroy\n"
        incr index
    }
    append body ".endc\n"
    set found [converter::values [converter::simulate $settings vco_[incr ::start_point::runs] $body]]
    set frequencies {}
    for {set i 0} {$i < $index} {incr i} {
        lappend frequencies [expr {2.0 / ([converter::value $found last_$i] - [converter::value $found first_$i])}]
    }
    return $frequencies
}

proc start_point::find {settings iload target} {
    set vdd [dict get $settings vdd]
    set range_level [expr {$target > 0.675}]

    # array: fit R_FSL and 1/(4 C) from two frequencies
    set rows {}
    foreach frequency {10e6 40e6} {
        set current [array_current $settings $target $frequency]
        if {$current <= 0} { error "the array delivers no current at $frequency Hz" }
        lappend rows $frequency [expr {($vdd / 2.0 - $target) / $current}]
    }
    lassign $rows f1 r1 f2 r2
    set slope [expr {($r1 - $r2) / (1.0 / $f1 - 1.0 / $f2)}]
    set fsl [expr {$r1 - $slope / $f1}]
    set needed_resistance [expr {($vdd / 2.0 - $target) / $iload}]
    if {$needed_resistance <= $fsl * 1.05} {
        set needed 1e9
    } else {
        set needed [expr {$slope / ($needed_resistance - $fsl)}]
    }
    puts stderr [format "array: R_FSL %.2f ohm, C %.1f pF, needs %.4g Hz" $fsl [expr {1e12 / (4 * $slope)}] $needed]

    # vco: the code whose mid-range frequency lies nearest the need
    set middle 0.7
    # nine codes around the plan's curve, about 120 MHz at code 31 and 1.25 a code
    set estimate [expr {round(31 + log($needed / (120e6 * ($range_level ? 1.0 : 0.25))) / log(1.25))}]
    set first [expr {max(0, min(23, $estimate - 4))}]
    set points {}
    for {set candidate $first} {$candidate < $first + 9} {incr candidate} { lappend points $candidate $middle }
    set curve [vco_frequencies $settings $points $range_level]
    set best {}
    foreach {candidate ignored} $points frequency $curve {
        set distance [expr {abs(log($frequency / $needed))}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set code $candidate
        }
    }
    if {($code == $first && $first > 0) || ($code == $first + 8 && $code < 31)} {
        error "the needed frequency $needed Hz lies outside codes $first to [expr {$first + 8}] at mid-range"
    }

    # fine control: interpolate log frequency against VCTRL over the fine range
    set levels {0.45 0.55 0.65 0.75 0.85 0.95}
    set points {}
    foreach level $levels { lappend points $code $level }
    set logs {}
    foreach frequency [vco_frequencies $settings $points $range_level] { lappend logs [expr {log($frequency)}] }
    set goal [expr {log($needed)}]
    if {$goal <= [lindex $logs 0]} {
        set vctrl [lindex $levels 0]
    } elseif {$goal >= [lindex $logs end]} {
        set vctrl [lindex $levels end]
    } else {
        for {set i 1} {$i < [llength $levels]} {incr i} {
            lassign [lrange $logs $i-1 $i] l0 l1
            lassign [lrange $levels $i-1 $i] v0 v1
            if {$goal <= $l1 && $l1 > $l0} {
                set vctrl [expr {$v0 + ($v1 - $v0) * ($goal - $l0) / ($l1 - $l0)}]
                break
            }
        }
    }
    puts stderr [format "vco: code %d, VCTRL %.3f V for %.4g Hz" $code $vctrl $needed]
    list $code $vctrl $needed
}
