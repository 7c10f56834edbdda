package require tcltest
namespace import ::tcltest::*
configure -verbose {} -singleproc 1

set folder [file dirname [file normalize [info script]]]
foreach file {measure_test.tcl model_test.tcl controller_test.tcl} {
    source [file join $folder $file]
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
