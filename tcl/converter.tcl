# shared steps of the whole-converter command benches
source [file join [file dirname [info script]] measure.tcl]

namespace eval converter {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# corner and conditions from the sign-off environment
proc converter::settings {} {
    set settings [dict create]
    foreach {key name} {dir DIR header HEADER netlist NETLIST vdd VDD vref VREF temp TEMP corner CORNER} {
        if {![info exists ::env(SIGNOFF_$name)]} { error "SIGNOFF_$name is not set" }
        dict set settings $key $::env(SIGNOFF_$name)
    }
    foreach {key name} {iload ILOAD target TARGET} {
        if {[info exists ::env(SIGNOFF_$name)]} { dict set settings $key $::env(SIGNOFF_$name) }
    }
    return $settings
}

# one ngspice run in the bench folder; any error in its log fails the bench
proc converter::simulate {settings name body} {
    set folder [dict get $settings dir]
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "$name"
    puts $handle ".include [dict get $settings header]"
    puts $handle ".include [dict get $settings netlist]"
    puts $handle $body
    puts $handle ".end"
    close $handle

    set log [file join $folder $name.log]
    set started [clock milliseconds]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck -o $log 2>@1} message]
    cd $here
    if {$failed} { error "ngspice failed on $name: $message" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|\merror:|fatal|singular matrix|timestep too small} $line]} {
            error "$name: $line (see $log)"
        }
    }
    puts stderr "$name ran in [expr {([clock milliseconds] - $started) / 1000.0}] s"
    return $text
}

# lines 'name = number' of a log
proc converter::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value] && [string is double -strict $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc converter::value {found name} {
    if {![dict exists $found $name]} { error "the run printed no $name" }
    dict get $found $name
}

# bench around the whole converter: real source impedances and kit-cell clock and reset drivers
proc converter::bench {settings start_code range_level {reset_ns 5}} {
    set vdd [dict get $settings vdd]
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend bits [expr {($start_code >> $bit) & 1 ? "vin" : "0"}]
    }
    set range [expr {$range_level ? "vin" : "0"}]
    variable root
    return [string map [list @ROOT@ $root @VDD@ $vdd @RANGE@ $range @BITS@ [join $bits] @RESET@ $reset_ns] {
.include @ROOT@/circuits/saicap.spice

* supply, reference, bias
Vsupply supply 0 @VDD@
Rsupply supply vin 0.2
Vreference reference 0 {vref}
Rreference reference vref 10
Ibias vin ibias 2u

* 10 MHz clock and reset through kit inverters
Vclock clock_bar 0 pulse(@VDD@ 0 20n 0.2n 0.2n 49.8n 100n)
Xclock clock_bar 0 0 vin vin clk sky130_fd_sc_hd__clkinv_2
Vreset reset_bar 0 pwl(0 @VDD@ @RESET@n @VDD@ {@RESET@n + 0.2n} 0)
Xreset reset_bar 0 0 vin vin rst_n sky130_fd_sc_hd__clkinv_2
Rrange @RANGE@ range 1k

Xdut vin 0 vout vref ibias clk rst_n range @BITS@ saicap
}]
}

# whole converter from a start code and VCTRL with the given loads; returns the recorded table
proc converter::transient {settings name code vctrl loads stop vectors {longest_step 2n}} {
    set target [dict get $settings target]
    set body [bench $settings $code [expr {$target > 0.675}]]

    # Flying capacitors start at half the supply. Left open by the operating point, or settled on
    # their restart phases, they moved VOUT by 10 to 18 mV at reset release and the acquisition
    # gear overshot.
    set charged {}
    for {set cell 0} {$cell < 10} {incr cell} {
        append charged " v(xdut.xarray.xcell$cell.top)=[expr {[dict get $settings vdd] / 2.0}] v(xdut.xarray.xcell$cell.bottom)=0"
    }
    append body "$loads
.ic v(vout)=$target v(xdut.vctrl)=$vctrl
.ic$charged
.options klu
.save $vectors
.tran 0.5n $stop 0 $longest_step
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata $name.txt $vectors
rusage totiter traniter tranpoints accept rejected totcputime
.endc
"
    simulate $settings $name $body
    measure::read_table [file join [dict get $settings dir] $name.txt]
}
