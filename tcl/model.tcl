# model: block runs at this corner, the model's parameters fitted to them, then the model in Icarus
source [file join [file dirname [info script]] converter.tcl]
source [file join [file dirname [info script]] fit.tcl]

namespace eval model {
    variable preset_samples {1 2 4 7 12 20 35 60}
    variable icarus_seconds 0.0
}

proc model::run {settings name body} {
    converter::values [converter::simulate $settings $name $body]
}

proc model::value {found name} {
    converter::value $found [string tolower $name]
}

# piecewise-linear control line, high during each interval (start and length in ns)
proc model::pulses {vdd intervals} {
    set points [list 0 0]
    foreach {start length} $intervals {
        set end [expr {$start + $length}]
        lappend points ${start}n 0 [expr {$start + 0.15}]n $vdd ${end}n $vdd [expr {$end + 0.15}]n 0
    }
    return "pwl([join $points])"
}

# charge pump with the halted vco on VCTRL: VCTRL at each preset and after tracking and
# acquisition pulses
proc model::pump_levels {settings} {
    set vdd [dict get $settings vdd]
    set up {}
    foreach {first count} {600 10 1700 2} {
        for {set k 0} {$k < $count} {incr k} { lappend up [expr {$first + 100 * $k}] 50 }
    }
    set body "
Vsupply vin 0 $vdd
Ibias vin ibias 2u
Xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias
Xpump vin 0 ib4 up 0 gear preset_high preset_mid preset_min vctrl rail_hi rail_lo charge_pump
Cvctrl vctrl 0 10f
Xvco vin 0 ib3 vctrl vin vin vin vin vin 0 vin vin p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco
Vup up 0 [pulses $vdd $up]
Vgear gear 0 [pulses $vdd {1680 220}]
Vmin preset_min 0 [pulses $vdd {10 100}]
Vmid preset_mid 0 [pulses $vdd {300 100}]
Vhigh preset_high 0 [pulses $vdd {2000 100}]
.options method=gear
.tran 5n 2.3u
.meas tran v_min find v(vctrl) at=250n
.meas tran v_mid find v(vctrl) at=550n
.meas tran v_track find v(vctrl) at=1650n
.meas tran v_acquire find v(vctrl) at=1950n
.meas tran v_high find v(vctrl) at=2250n
"
    foreach delay $::model::preset_samples {
        append body ".meas tran v_preset_$delay find v(vctrl) at=[expr {300.15 + $delay}]n\n"
    }
    run $settings pump $body
}

# the rail detectors' thresholds, on a pump whose VCTRL is swept slowly enough to be static
proc model::rail_levels {settings} {
    set vdd [dict get $settings vdd]
    set body "
Vsupply vin 0 $vdd
Ibias vin ibias 2u
Xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias
Xpump vin 0 ib4 0 0 0 0 0 0 vctrl rail_hi rail_lo charge_pump
Vsweep vctrl 0 0.6
.dc Vsweep 0.2 [expr {$vdd - 0.2}] 5m
.meas dc v_rail_hi find v(vctrl) when v(rail_hi)=[expr {$vdd / 2}] rise=1
.meas dc v_rail_lo find v(vctrl) when v(rail_lo)=[expr {$vdd / 2}] fall=1
"
    run $settings rails $body
}

# vco period and supply current for a list of code and VCTRL pairs, one transient each; a
# guess of the frequency sets the step and a stop time that holds three periods at half of it
proc model::vco_points {settings name points range_level} {
    set vdd [dict get $settings vdd]
    set body "
Vsupply vin 0 $vdd
Vvco vin vin_vco 0
Ibias vin ibias 2u
Xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias
Vctrl vctrl 0 0.6
Vrange range 0 [expr {$range_level ? $vdd : 0}]
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vhalt halt_source 0 pwl(0 $vdd 5n $vdd 5.15n 0)
Rhalt halt_source halt 300
Xvco vin_vco 0 ib3 vctrl c0 c1 c2 c3 c4 0 halt range p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco
"
    for {set phase 0} {$phase < 10} {incr phase} { append body "Cp$phase p$phase 0 25f\n" }
    append body ".options method=gear\n.control\nsave v(p0) i(vvco)\n"
    set index 0
    foreach {code vctrl guess} $points {
        for {set bit 0} {$bit < 5} {incr bit} {
            append body "alter vc$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
        }
        append body "alter vctrl dc = $vctrl\n"
        append body "tran [expr {0.02 / $guess}] [expr {($code < 16 ? 8.0 : 6.0) / $guess + 30e-9}]\n"
        append body "meas tran first_$index when v(p0)=[expr {$vdd / 2}] rise=2\n"
        append body "meas tran last_$index when v(p0)=[expr {$vdd / 2}] rise=3\n"
        append body "meas tran current_$index avg i(vvco) from=first_$index to=last_$index\n"
        append body "destroy\n"
        incr index
    }
    append body ".endc\n"
    set found [run $settings $name $body]
    set rows {}
    for {set i 0} {$i < $index} {incr i} {
        set period [expr {[value $found last_$i] - [value $found first_$i]}]
        lappend rows [expr {1.0 / $period}] [value $found current_$i]
    }
    return $rows
}

# one 2:1 cell into VOUT held at the target: two periods to settle and two to average over
proc model::cell {settings target frequency} {
    set vdd [dict get $settings vdd]
    set period [expr {1.0 / $frequency}]
    set body "
Vsupply vin 0 $vdd
Vhalt halt 0 0
Vout vout 0 $target
Vphase drive 0 pulse(0 $vdd 0 100p 100p [expr {$period / 2 - 100e-12}] $period)
Rphase drive phase 200
Xcell vin 0 vout phase halt sc_cell
.tran [expr {$period / 200}] [expr {4 * $period}]
.meas tran delivered avg i(vout) from=[expr {2 * $period}] to=[expr {4 * $period}]
.meas tran drawn avg i(vsupply) from=[expr {2 * $period}] to=[expr {4 * $period}]
"
    set found [run $settings cell_[format %.0f $frequency] $body]
    list [value $found delivered] [expr {-[value $found drawn]}]
}

# The blocks that draw a steady current, with VOUT dithered 2 mV about the target every clock
# cycle so the StrongARM, the pump and the controller switch as they do in regulation. KLU stalls
# on this deck at about 30 Newton iterations a time point, so it keeps the default solver.
proc model::quiescent {settings target range_level start_code} {
    set vdd [dict get $settings vdd]
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} { lappend bits [expr {($start_code >> $bit) & 1 ? "vin_logic" : "0"}] }
    set body [string map [list @VDD@ $vdd @RANGE@ [expr {$range_level ? $vdd : 0}] @BITS@ [join $bits] \
        @LOW@ [expr {$target - 0.002}] @HIGH@ [expr {$target + 0.002}]] {
Vsupply vin 0 @VDD@
Vreference vref 0 {vref}
Vrange range 0 @RANGE@
Vout vout 0 pulse(@LOW@ @HIGH@ 70n 1n 1n 99n 200n)

Vbias vin vin_bias 0
Ibias vin_bias ibias 2u
Xbias vin_bias 0 ibias ib_over ib_mid ib_under ib_vco ib_pump bias
Vladder vin vin_ladder 0
Xladder vin_ladder 0 vref range vtop vmid vbot ladder

Vover vin vin_over 0
Xover vin_over 0 ib_over vout vtop 0 over window_comparator
Vmid vin vin_mid 0
Xmid vin_mid 0 ib_mid vmid vout 0 mid window_comparator
Vunder vin vin_under 0
Xunder vin_under 0 ib_under vbot vout 0 under window_comparator
Ifast_bias vin fast_ibias 2u
Xfast_bias vin 0 fast_ibias fast_ib0 fast_ib1 fast_ib2 fast_ib3 fast_ib4 bias
Vfast vin vin_fast 0
Xfast vin_fast 0 fast_ib0 vout vtop vin_fast over_fast window_comparator

Vstrongarm vin vin_strongarm 0
Xdecide vin_strongarm 0 vmid vout clk decision decision_b strongarm
Vpump vin vin_pump 0
Xpump vin_pump 0 ib_pump pump_up pump_dn gear preset_high preset_mid boost vctrl rail_hi rail_lo charge_pump
Cvctrl vctrl 0 25f

Vlogic vin vin_logic 0
Vclock clock_bar 0 pulse(@VDD@ 0 20n 0.2n 0.2n 49.8n 100n)
Xclock clock_bar 0 0 vin_logic vin_logic clk sky130_fd_sc_hd__clkinv_2
Vreset reset_bar 0 pwl(0 @VDD@ 5n @VDD@ 5.2n 0)
Xreset reset_bar 0 0 vin_logic vin_logic rst_n sky130_fd_sc_hd__clkinv_2
Xctrl vin_logic 0 clk rst_n @BITS@ over mid under decision rail_hi rail_lo
+ halt code0 code1 code2 code3 code4 boost fast gear pump_up pump_dn preset_high preset_mid saicap_ctrl
Cfast fast 0 5f

.tran 0.5n 320n 0 2n
}]
    foreach {name source} {bias vbias ladder vladder over vover mid vmid under vunder fast vfast
            strongarm vstrongarm pump vpump logic vlogic reference vreference} {
        append body ".meas tran $name avg i($source) from=120n to=320n\n"
    }
    set found [run $settings quiescent $body]
    set currents {}
    foreach name {bias ladder over mid under fast strongarm pump logic} {
        dict set currents $name [value $found $name]
    }
    dict set currents reference [expr {-[value $found reference]}]
    return $currents
}

# VCTRL for a fine ratio, interpolated in log between the measured points
proc model::vctrl {table fine} {
    foreach {f0 v0} [lrange $table 0 end-2] {f1 v1} [lrange $table 2 end] {
        if {$fine >= $f0 && $fine <= $f1 && $f1 > $f0} {
            return [expr {$v0 + ($v1 - $v0) * log($fine / $f0) / log($f1 / $f0)}]
        }
    }
    error "fine ratio $fine lies outside the measured VCTRL range"
}

# the model in Icarus with the fitted parameters; returns its printed figures
proc model::simulate {settings parameters arguments} {
    set folder [dict get $settings dir]
    set image [file join $folder model.vvp]
    if {![file exists $image]} {
        set defines {}
        dict for {name value} $parameters { lappend defines -Pmodel_bench.$name=$value }
        set sources [lsort [glob [file join $::converter::root model *.sv]]]
        exec iverilog -g2012 -s model_bench {*}$defines -o $image {*}$sources \
            [file join $::converter::root rtl saicap_ctrl.sv] 2>@1
    }
    set started [clock milliseconds]
    set output [exec vvp -n $image {*}$arguments]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set ::model::icarus_seconds [expr {$::model::icarus_seconds + $seconds}]
    puts stderr "model $arguments ran in $seconds s"
    if {![regexp {\$finish called} $output]} { error "the model did not finish:\n$output" }
    foreach line [split $output \n] { if {[string match "  *" $line]} { puts stderr $line } }
    converter::values $output
}

# the settled point is taken at 1 mA in the 0.75 V range unless the run names a load and target
set settings [converter::settings]
set vdd [dict get $settings vdd]
set vref [dict get $settings vref]
set iload [expr {[dict exists $settings iload] ? [dict get $settings iload] : 1e-3}]
set target [expr {[dict exists $settings target] ? [dict get $settings target] : 0.75}]
set ranges {0 1}

# block runs
set pump [model::pump_levels $settings]
set rails [model::rail_levels $settings]
foreach name {v_min v_mid v_track v_acquire v_high} { set $name [model::value $pump $name] }
foreach name {v_rail_lo v_rail_hi} { set $name [model::value $rails $name] }
if {!($v_min < $v_rail_lo && $v_rail_lo < $v_mid && $v_mid < $v_high && $v_high < $v_rail_hi)} {
    error "VCTRL levels out of order: min $v_min, rail_lo $v_rail_lo, mid $v_mid, high $v_high, rail_hi $v_rail_hi"
}

# code 31 across the fine range, then codes at the mid-range preset; a guess of 90 MHz at
# code 31 and 1.27 a code only sets each run's time step and length
set levels [list $v_min $v_rail_lo $v_mid $v_high $v_rail_hi $vdd]
# each bit alone fixes its step, and both codes of each carry below code 16 show the steps where
# most bits turn over at once
set codes {0 1 2 3 4 7 8 15 16 24}
set carries {0 1 3 7 15}
set fits {}
foreach range_level $ranges {
    set points {}
    set scale [expr {$range_level ? 1.0 : 0.25}]
    if {$range_level} {
        foreach level $levels fine_guess {1.0 1.05 1.3 1.5 1.7 1.8} {
            lappend points 31 $level [expr {90e6 * $scale * $fine_guess}]
        }
    } else {
        lappend points 31 $v_mid [expr {90e6 * $scale * 1.3}]
    }
    foreach code $codes { lappend points $code $v_mid [expr {90e6 * $scale * 1.3 * pow(1.27, $code - 31)}] }
    set rows [model::vco_points $settings vco_range$range_level $points $range_level]
    dict set fits $range_level $rows
}

# vco: fine ratios from code 31, then in each range log f = log f0 + the sum of the bits' log steps,
# fitted by least squares to the mid-range points; range scales the last mirror, whose current
# sets the ring's speed, so the steps are fitted apart
set rows [dict get $fits 1]
set fine_of {}
foreach level $levels {frequency current} [lrange $rows 0 11] { lappend fine_of $level $frequency }
set top [lindex $rows 0]
foreach {level frequency} $fine_of name {min rail_low mid high rail_high top} { set fine_$name [expr {$frequency / $top}] }
foreach range_level $ranges {
    set rows [dict get $fits $range_level]
    set mid_rows [expr {$range_level ? [lrange $rows 4 5] : [lrange $rows 0 1]}]
    lappend mid_rows {*}[lrange $rows [expr {$range_level ? 12 : 2}] end]
    set design {}
    set logs {}
    set measured {}
    foreach code [list 31 {*}$codes] {frequency current} $mid_rows {
        lappend design [list 1.0 {*}[model::bits $code]]
        lappend logs [expr {log($frequency / $fine_mid)}]
        lappend measured $code [expr {$frequency / $fine_mid}]
    }
    set solution [model::least_squares $design $logs]
    set steps [lmap coefficient [lrange $solution 1 end] {expr {exp($coefficient)}}]
    set range_top [expr {exp([lindex $solution 0]) * [model::dac_ratio 31 $steps]}]
    foreach {code frequency} $measured {
        set fitted [expr {$range_top * [model::dac_ratio $code $steps] / [model::dac_ratio 31 $steps]}]
        puts stderr [format "  vco range %d code %2d: %.4g Hz at the fine minimum, %+.2f%% from the fit" \
            $range_level $code $frequency [expr {100.0 * ($frequency / $fitted - 1.0)}]]
    }
    puts stderr [format "  vco range %d bit steps %s" $range_level [lmap step $steps {format %.4f $step}]]
    dict set vco $range_level [list $range_top $steps]
    dict set measured_of $range_level $measured
}
lassign [dict get $vco 1] top bit_steps
lassign [dict get $vco 0] low_top low_bit_steps

# the frequency plan: the fine loop holds a code between the rail detectors' levels without a carry,
# so adjacent codes overlap where the rails' ratio exceeds their step; the least overlap over the
# measured carries of both ranges
set held [expr {$fine_rail_high / $fine_rail_low}]
set overlap ""
foreach range_level $ranges {
    set frequency_of [dict get $measured_of $range_level]
    foreach code $carries {
        set step [expr {[dict get $frequency_of [expr {$code + 1}]] / [dict get $frequency_of $code]}]
        set share [expr {100.0 * ($held / $step - 1.0)}]
        puts stderr [format "  vco range %d step from code %d to %d: %.4f, overlap %.2f%%" \
            $range_level $code [expr {$code + 1}] $step $share]
        if {$overlap eq "" || $share < $overlap} { set overlap $share }
    }
}
puts stderr [format "  rails %.4f apart" $held]
puts [format "vco_overlap_min_pct = %.3f" $overlap]

set frequencies {}
set currents {}
foreach {frequency current} [dict get $fits 1] {
    lappend frequencies $frequency
    lappend currents $current
}
lassign [model::line $frequencies $currents] vco_supply vco_charge

# pump: the mid-range preset's time constant from the sample nearest 1/e of its step left
set preset_time {}
set best {}
foreach delay $model::preset_samples {
    set left [expr {($v_mid - [model::value $pump v_preset_$delay]) / ($v_mid - $v_min)}]
    if {$left > 0.05 && $left < 0.95 && ($best eq "" || abs(log($left) + 1.0) < $best)} {
        set best [expr {abs(log($left) + 1.0)}]
        set preset_time [expr {-$delay * 1e-9 / log($left)}]
    }
}
if {$preset_time eq ""} { error "the mid-range preset settled outside the sampled 1 to 60 ns" }

# pump: a pulse's share of frequency from the VCTRL it moves, on the slope between the presets
set slope [expr {log($fine_high / $fine_mid) / ($v_high - $v_mid)}]
set track_step [expr {exp($slope * ($v_track - $v_mid) / 10.0) - 1.0}]
set acquire_step [expr {exp($slope * ($v_acquire - $v_track) / 2.0) - 1.0}]

# array: R_out = R_FSL + 1/(4 C f) and the switching charge from one cell at two frequencies, C
# where the slow-switching term is all, R_FSL near the boost frequency where the two terms meet
set f0 2e6
set f1 80e6
lassign [model::cell $settings $target $f0] out0 in0
lassign [model::cell $settings $target $f1] out1 in1
set r0 [expr {($vdd / 2.0 - $target) / $out0}]
set r1 [expr {($vdd / 2.0 - $target) / $out1}]
set slope [expr {($r0 - $r1) / (1.0 / $f0 - 1.0 / $f1)}]
set fsl [expr {($r0 - $slope / $f0) / 10.0}]
set flying [expr {10.0 / (4.0 * $slope)}]
set edge_charge [expr {(($in1 - $out1 / 2.0) - ($in0 - $out0 / 2.0)) / (2.0 * ($f1 - $f0))}]

# steady currents in the 0.75 V range, which the input-current row names
set quiet [model::quiescent $settings 0.75 1 20]

# plan constants: window comparator and StrongARM delays, 2 nF on VOUT
set parameters [dict create supply_voltage $vdd reference_voltage $vref \
    top $top bit_step0 [lindex $bit_steps 0] bit_step1 [lindex $bit_steps 1] bit_step2 [lindex $bit_steps 2] \
    bit_step3 [lindex $bit_steps 3] bit_step4 [lindex $bit_steps 4] low_top $low_top \
    low_bit_step0 [lindex $low_bit_steps 0] low_bit_step1 [lindex $low_bit_steps 1] \
    low_bit_step2 [lindex $low_bit_steps 2] low_bit_step3 [lindex $low_bit_steps 3] \
    low_bit_step4 [lindex $low_bit_steps 4] \
    vco_supply $vco_supply vco_charge $vco_charge \
    fine_mid $fine_mid fine_high $fine_high fine_top $fine_top rail_low $fine_rail_low rail_high $fine_rail_high \
    track_step $track_step acquire_step $acquire_step preset_time $preset_time \
    fsl $fsl flying $flying output_cap 2e-9 edge_charge $edge_charge \
    over_delay 12e-9 mid_delay 20e-9 under_delay 10e-9 fast_delay 3e-9 decision_delay 5e-9 \
    over_supply [dict get $quiet over] mid_supply [dict get $quiet mid] under_supply [dict get $quiet under] \
    fast_supply [dict get $quiet fast] strongarm_supply [dict get $quiet strongarm] \
    pump_supply [dict get $quiet pump] logic_supply [dict get $quiet logic] bias_supply [dict get $quiet bias] \
    ladder_supply [dict get $quiet ladder] reference_supply [dict get $quiet reference]]
dict for {name value} $parameters { dict set parameters $name [format %.8g $value] }
set handle [open [file join [dict get $settings dir] parameters.txt] w]
dict for {name value} $parameters { puts $handle [format "%-18s %s" $name $value] }
close $handle

# input current at 20 uA in the 0.75 V range
set light [model::simulate $settings $parameters {+scenario=settle +target=0.75 +load=20e-6}]
if {![model::value $light settled]} { error "the model did not settle at 20 uA, 0.75 V" }
puts [format "iin_ua = %.3f" [model::value $light iin_ua]]

# the settled point at this load, the search from code 31 ending where the fine loop holds
set point [model::simulate $settings $parameters [list +scenario=settle +target=$target +load=$iload]]
if {![model::value $point settled]} { error "the model did not settle at $iload A, $target V" }
set table [list 1.0 $v_min $fine_rail_low $v_rail_lo $fine_mid $v_mid $fine_high $v_high $fine_rail_high $v_rail_hi $fine_top $vdd]
puts [format "settled_code = %d" [model::value $point code]]
puts [format "settled_high_preset = %d" [model::value $point high_preset]]
puts [format "settled_vctrl_v = %.4f" [model::vctrl $table [model::value $point fine]]]
puts [format "settled_vout_error_mv = %.3f" [model::value $point vout_error_mv]]
puts [format "settled_ripple_mv = %.3f" [model::value $point ripple_mv]]
puts [format "settled_efficiency_pct = %.3f" [model::value $point efficiency_pct]]

# efficiency and ripple against load in both ranges, with sweep.csv in the run's own range
set folder [dict get $settings dir]
set names {0.75 0v75 0.60 0v60}
set worst {}
foreach {level name} $names {
    set path [file join $folder sweep_$name.csv]
    set sweep [model::simulate $settings $parameters [list +scenario=sweep +target=$level +table=$path]]
    puts [format "sweep_unsettled_$name = %d" [model::value $sweep sweep_unsettled]]
    puts [format "sweep_margin_mv_$name = %.3f" [model::value $sweep sweep_margin_mv]]
    puts [format "sweep_hunting_$name = %d" [model::value $sweep sweep_hunting]]
    lappend worst [model::value $sweep sweep_margin_mv]
    if {($level > 0.675) == ($target > 0.675)} {
        file copy -force $path [file join $folder sweep.csv]
        puts [format "sweep_unsettled = %d" [model::value $sweep sweep_unsettled]]
    }
}
puts [format "sweep_margin_mv = %.3f" [tcl::mathfunc::min {*}$worst]]
puts stderr "efficiency and ripple against load: [file join $folder sweep.csv]"

# the search from START_CODE 31 just below 2 mA in the 0.60 V range, where a coarse step
# lands closest to the window's edge
set search [model::simulate $settings $parameters {+scenario=search +target=0.60 +points=6 +lightest=1.9e-3}]
puts [format "search_unsettled_0v60 = %d" [model::value $search search_unsettled]]
puts [format "search_margin_mv_0v60 = %.3f" [model::value $search search_margin_mv]]

# A 100 ns pulse of 2 mA from the settled 20 uA point, watched for 20 us after it. The 20 uA
# point gets 0.8 ms to settle, because in the 0.60 V range the fine loop can hunt between two
# codes and never meet the settling test.
foreach {level name} $names {
    set pulse [model::simulate $settings $parameters \
        [list +scenario=step +target=$level +limit=0.8e-3 +phase=0 +length=100 +after=20000]]
    puts [format "pulse_settled_$name = %d" [model::value $pulse step_settled]]
    puts [format "pulse_excursion_mv_$name = %.3f" [model::value $pulse step_excursion_mv]]
    puts [format "pulse_restarts_$name = %d" [model::value $pulse step_restarts]]
}

# the 20 uA to 2 mA step and back at ten phases against CLK, with the transistor bench's 2 us
# at 2 mA and 8.9 us after the step back
foreach {level name} $names {
    set worst_phase {}
    set worst_excursion -1.0
    set unsettled 0
    for {set phase 0} {$phase < 100} {incr phase 10} {
        set step [model::simulate $settings $parameters \
            [list +scenario=step +target=$level +limit=0.8e-3 +phase=$phase +length=2000 +after=8900]]
        if {![model::value $step step_settled]} { incr unsettled }
        set excursion [model::value $step step_excursion_mv]
        puts stderr [format "  step at %d ns after CLK rises, %s V: %.3f mV down, %.3f mV up, settled %d" $phase $level \
            [model::value $step step_undershoot_mv] [model::value $step step_overshoot_mv] [model::value $step step_settled]]
        if {$excursion > $worst_excursion} {
            set worst_excursion $excursion
            set worst_phase $phase
        }
    }
    puts [format "step_unsettled_$name = %d" $unsettled]
    puts [format "step_worst_phase_ns_$name = %d" $worst_phase]
    puts [format "step_worst_excursion_mv_$name = %.3f" $worst_excursion]
}
puts stderr [format "the model ran for %.1f s in Icarus" $model::icarus_seconds]
