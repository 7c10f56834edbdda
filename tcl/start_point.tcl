# start code and VCTRL for a fixed-load run, from block runs at the same corner:
# R_out(f) = R_FSL + 1/(4 C f) and I_load = (VIN/2 - VOUT) / R_out
namespace eval start_point {}

# array current into VOUT held at a voltage, from one cell on an ideal phase at frequency f;
# with VOUT held, the ten cells carry the same mean current
proc start_point::array_current {settings vout frequency} {
    set vdd [dict get $settings vdd]
    set period [expr {1.0 / $frequency}]
    set body "
Vsupply vin 0 $vdd
Vhalt halt 0 0
Vout vout 0 $vout
Vphase drive 0 pulse(0 $vdd 0 100p 100p [expr {$period / 2 - 100e-12}] $period)
Rphase drive phase 200
Xcell vin 0 vout phase halt sc_cell
.save i(vout)
.tran [expr {$period / 200}] [expr {4 * $period}]
.meas tran delivered avg i(vout) from=[expr {2 * $period}] to=[expr {4 * $period}]
"
    set found [converter::values [converter::simulate $settings array_[format %.0f $frequency] $body]]
    # current flows into the holding source
    expr {10 * [converter::value $found delivered]}
}

# VCTRL at the mid-range and high presets, from the charge pump alone
proc start_point::presets {settings} {
    set vdd [dict get $settings vdd]
    set body "
.include $::converter::root/circuits/bias.spice
.include $::converter::root/circuits/charge_pump.spice
Vsupply vin 0 $vdd
Ibias vin ibias 2u
Xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias
Vmid mid_source 0 pwl(0 $vdd 300n $vdd 300.15n 0)
Rmid mid_source preset_mid 300
Vhigh high_source 0 pwl(0 0 400n 0 400.15n $vdd)
Rhigh high_source preset_high 300
Xpump vin 0 ib4 0 0 0 preset_high preset_mid 0 vctrl rail_hi rail_lo charge_pump
.options method=gear
.tran 1n 700n
.meas tran mid_level avg v(vctrl) from=250n to=300n
.meas tran high_level avg v(vctrl) from=650n to=700n
"
    set found [converter::values [converter::simulate $settings presets $body]]
    list [converter::value $found mid_level] [converter::value $found high_level]
}

# vco frequency for a list of code and VCTRL pairs, with the rail detectors' flags, in one run
proc start_point::vco_frequencies {settings points range_level} {
    set vdd [dict get $settings vdd]
    set body "
.include $::converter::root/circuits/bias.spice
.include $::converter::root/circuits/charge_pump.spice
.include $::converter::root/circuits/vco.spice
Vsupply vin 0 $vdd
Ibias vin ibias 2u
Xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias
Vctrl control 0 0.7
Rctrl control vctrl 1k
Xpump vin 0 ib4 0 0 0 0 0 0 vctrl rail_hi rail_lo charge_pump
Vrange range 0 [expr {$range_level ? $vdd : 0}]
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vhalt halt_source 0 pwl(0 $vdd 5n $vdd 5.15n 0)
Rhalt halt_source halt 300
Xvco vin 0 ib3 vctrl c0 c1 c2 c3 c4 0 halt range p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco
"
    for {set phase 0} {$phase < 10} {incr phase} { append body "Cp$phase p$phase 0 25f\n" }
    append body ".options method=gear\n.control\nsave v(p0) v(rail_hi) v(rail_lo)\n"
    set index 0
    foreach {code vctrl} $points {
        for {set bit 0} {$bit < 5} {incr bit} {
            append body "alter vc$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
        }
        append body "alter vctrl dc = $vctrl\n"
        # The ring starts from a halt, and one period is measured from the second rising edge.
        # A slow guess covers the slow corner for the first point. The points rise in frequency,
        # so each later one stops after 2.8 periods of the point before it.
        if {$index == 0} {
            set guess [expr {60e6 * pow(1.27, $code - 31) * ($range_level ? 1.0 : 0.25)}]
            append body "tran [expr {0.02 / $guess}] [expr {4.0 / $guess + 30e-9}]\n"
        } else {
            append body "tran \$step \$stop\n"
        }
        append body "meas tran first_$index when v(p0)=[expr {$vdd / 2}] rise=2\n"
        append body "meas tran last_$index when v(p0)=[expr {$vdd / 2}] rise=3\n"
        append body "meas tran high_$index max v(rail_hi) from=first_$index to=last_$index\n"
        append body "meas tran low_$index max v(rail_lo) from=first_$index to=last_$index\n"
        append body "let period = last_$index - first_$index\nlet step = period / 50\nlet stop = 2.8 * period + 35n\n"
        append body "set step = \$&step\nset stop = \$&stop\ndestroy\n"
        incr index
    }
    append body ".endc\n"
    set found [converter::values [converter::simulate $settings vco_[incr ::start_point::runs] $body]]
    set rows {}
    for {set i 0} {$i < $index} {incr i} {
        lappend rows [expr {1.0 / ([converter::value $found last_$i] - [converter::value $found first_$i])}] \
            [expr {[converter::value $found high_$i] > $vdd / 2 || [converter::value $found low_$i] > $vdd / 2}]
    }
    return $rows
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

    # vco: the code whose mid-range preset lies nearest the need, from five codes around the curve
    # of about 110 MHz at code 31 and 1.27 a code
    lassign [presets $settings] mid_level high_level
    set estimate [expr {round(31 + log($needed / (110e6 * ($range_level ? 1.0 : 0.25))) / log(1.27))}]
    set first [expr {max(0, min(27, $estimate - 2))}]
    set points {}
    for {set candidate $first} {$candidate < $first + 5} {incr candidate} { lappend points $candidate $mid_level }
    set best {}
    set frequencies {}
    foreach {candidate ignored} $points {frequency railed} [vco_frequencies $settings $points $range_level] {
        lappend frequencies $frequency
        set distance [expr {abs(log($frequency / $needed))}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set code $candidate
        }
    }
    if {($needed < [lindex $frequencies 0] / 1.127 && $first > 0) || ($needed > [lindex $frequencies end] * 1.127 && $first + 4 < 31)} {
        error "the needed frequency $needed Hz lies outside codes $first to [expr {$first + 4}] at mid-range"
    }

    # fine control: log frequency against VCTRL at that code, up to two preset spacings either side
    # of mid-range, then one run at the chosen VCTRL to check it and the rail detectors
    set spacing [expr {$high_level - $mid_level}]
    set levels {}
    set points {}
    foreach multiple {-2 -1 0 1 2} {
        set level [expr {$mid_level + $multiple * $spacing}]
        lappend levels $level
        lappend points $code $level
    }
    set logs {}
    foreach {frequency railed} [vco_frequencies $settings $points $range_level] {
        lappend logs [expr {log($frequency)}]
    }
    set goal [expr {log($needed)}]
    set vctrl {}
    for {set i 1} {$i < [llength $levels]} {incr i} {
        lassign [lrange $logs $i-1 $i] l0 l1
        lassign [lrange $levels $i-1 $i] v0 v1
        if {$l1 > $l0 && $goal >= $l0 && $goal <= $l1} {
            set vctrl [expr {$v0 + ($v1 - $v0) * ($goal - $l0) / ($l1 - $l0)}]
            break
        }
    }
    if {$vctrl eq ""} { error [format "code %d does not reach %.4g Hz within two preset spacings of mid-range" $code $needed] }
    lassign [vco_frequencies $settings [list $code $vctrl] $range_level] frequency railed
    if {$railed} { error [format "VCTRL %.3f V for %.4g Hz at code %d sets a rail detector" $vctrl $needed $code] }
    puts stderr [format "vco: code %d, VCTRL %.3f V gives %.4g Hz for %.4g Hz (presets %.3f and %.3f V)" $code $vctrl $frequency $needed $mid_level $high_level]
    list $code $vctrl $needed
}
