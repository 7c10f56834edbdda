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

# vco frequency at one code and VCTRL, from the time of two periods; each point runs once
proc start_point::vco_frequency {settings code vctrl range_level} {
    variable known
    set key [list $code $vctrl $range_level]
    if {[info exists known] && [dict exists $known $key]} { return [dict get $known $key] }
    set vdd [dict get $settings vdd]
    set estimate [expr {50e6 * pow(1.25, $code - 31) * ($range_level ? 1.0 : 0.25)}]
    set stop [expr {8.0 / $estimate}]
    set body "
.include $::converter::root/circuits/bias.spice
Vsupply vin 0 $vdd
Ibias vin ibias 2u
Xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias
Vctrl vctrl 0 $vctrl
Vboost boost 0 0
Vhalt halt 0 0
Vrange range 0 [expr {$range_level ? $vdd : 0}]
"
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} {
        append body "Vc$bit c$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
        lappend bits c$bit
    }
    append body "
Xvco vin 0 ib3 vctrl [join $bits] boost halt range p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco
"
    for {set phase 0} {$phase < 10} {incr phase} { append body "Cp$phase p$phase 0 25f\n" }
    append body "
.ic v(xvco.r0)=0
.save v(p0)
.tran [expr {$stop / 4000}] $stop
.meas tran second when v(p0)=[expr {$vdd / 2}] rise=2
.meas tran fourth when v(p0)=[expr {$vdd / 2}] rise=4
"
    set found [converter::values [converter::simulate $settings vco_${code}_[format %.3f $vctrl] $body]]
    set frequency [expr {2.0 / ([converter::value $found fourth] - [converter::value $found second])}]
    dict set known $key $frequency
    return $frequency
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

    # vco: the code whose mid-range frequency lies nearest the need, by bisection
    variable vctrl_min 0.0
    variable vctrl_mid 0.68
    set vctrl_max $vdd
    set low 0
    set high 31
    while {$high - $low > 1} {
        set code [expr {($low + $high) / 2}]
        if {[vco_frequency $settings $code $vctrl_mid $range_level] > $needed} { set high $code } else { set low $code }
    }
    set f_low [vco_frequency $settings $low $vctrl_mid $range_level]
    set f_high [vco_frequency $settings $high $vctrl_mid $range_level]
    set code [expr {abs(log($needed / $f_low)) < abs(log($f_high / $needed)) ? $low : $high}]

    # fine control by interpolating log frequency against VCTRL
    set points {}
    foreach vctrl [list $vctrl_min $vctrl_mid $vctrl_max] {
        lappend points $vctrl [expr {log([vco_frequency $settings $code $vctrl $range_level])}]
    }
    lassign $points v0 l0 v1 l1 v2 l2
    set goal [expr {log($needed)}]
    if {$goal <= $l0} {
        set vctrl $v0
    } elseif {$goal >= $l2} {
        set vctrl $v2
    } elseif {$goal <= $l1} {
        set vctrl [expr {$v0 + ($v1 - $v0) * ($goal - $l0) / ($l1 - $l0)}]
    } else {
        set vctrl [expr {$v1 + ($v2 - $v1) * ($goal - $l1) / ($l2 - $l1)}]
    }
    list $code $vctrl
}
