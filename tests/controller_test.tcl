# controller sequences in Icarus, on the RTL and on the synthesised kit cells
set root [file dirname [file dirname [file normalize [info script]]]]
set kit_verilog [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set work [file join $root build tests]
file mkdir $work

proc sequence_checks {name sources defines} {
    set image [file join $::work $name.vvp]
    exec iverilog -g2012 {*}$defines -o $image [file join $::root tests logic sequence_tb.sv] {*}$sources 2>@1
    set output [exec vvp -n $image]
    set checks [regexp -all -inline -line {^check (\S+) +(ok|FAIL)$} $output]
    if {![llength $checks]} { error "the sequence bench printed no checks:\n$output" }
    if {![regexp -line {\$finish called} $output]} { error "the sequence bench did not finish:\n$output" }
    set results {}
    foreach {whole check verdict} $checks { lappend results $check $verdict }
    return $results
}

set views [list \
    rtl [list [file join $root rtl saicap_ctrl.sv]] {} \
    cells [list [file join $root build ctrl saicap_ctrl.v] [file join $kit_verilog primitives.v] [file join $kit_verilog sky130_fd_sc_hd.v]] {-DFUNCTIONAL -DUNIT_DELAY=#0.1}]

foreach {view sources defines} $views {
    if {[catch {sequence_checks $view $sources $defines} results]} {
        test $view-sequence "the sequence bench runs on the $view view" -body [list error $results] -result {}
        continue
    }
    foreach {check verdict} $results {
        test $view-$check "$check on the $view view" -body [list set verdict $verdict] -result ok
    }
}
