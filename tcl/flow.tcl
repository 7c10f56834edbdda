# tclsh tcl/flow.tcl : the controller through the kit's stock OpenROAD flow, with its slack and violations
package require json

set root [pwd]
set out build/flow
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} { set out $::env(SIGNOFF_DIR) }
set out [file normalize $out]
set flow $::env(FLOW_HOME)
set design sky130hd/saicap_ctrl/base

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} { fail "no [file tail $path] in [file dirname $path]" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc metric {path key} {
    set metrics [json::json2dict [read_text $path]]
    if {![dict exists $metrics $key]} { fail "no $key in $path" }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} { fail "$key in $path is $value" }
    return $value
}

# the netlist that the converter simulates, built beforehand because corners may run at once
if {[catch {exec make -q ctrl}]} { fail "build/ctrl is missing or older than its sources, run make ctrl" }

# fresh run folders
foreach folder {logs objects reports results} { file delete -force [file join $out $folder] }
file mkdir $out

# the platform's DRC deck runs on four threads, so the run takes a copy set to one
set deck [read_text $flow/platforms/sky130hd/drc/sky130hd.lydrc]
if {![regsub {\nthreads\(\d+\)\n} $deck "\nthreads(1)\n" deck]} { fail "the DRC deck sets no thread count" }
set one_thread [file join $out sky130hd_one_thread.lydrc]
set handle [open $one_thread w]
puts -nonewline $handle $deck
close $handle

set log [file join $out flow.log]
set command [list make -C $flow DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$out NUM_CORES=2 \
    KLAYOUT_DRC_FILE=$one_thread finish drc]
if {[catch {exec {*}$command >& $log}]} { fail "the flow stopped, see $log" }

# worst of the slow and fast corners, as the final report times them together
set final [file join $out logs $design 6_report.json]
set setup [metric $final finish__timing__setup__ws]
set hold [metric $final finish__timing__hold__ws]

# router, antenna and KLayout DRC violations
set route [file join $out logs $design 5_2_route.json]
set violations 0
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    incr violations [expr {int([metric $route $key])}]
}
set count [string trim [read_text [file join $out reports $design 6_drc_count.rpt]]]
if {![string is integer -strict $count]} { fail "6_drc_count.rpt holds '$count'" }
incr violations $count

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "route_violations = $violations"
