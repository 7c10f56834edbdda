# logic: reset test of the controller RTL, and the self-checking bench around the model, in Icarus
set folder $::env(SIGNOFF_DIR)
set image [file join $folder reset_tb.vvp]
exec iverilog -g2012 -o $image tests/logic/reset_tb.sv rtl/saicap_ctrl.sv 2>@1
set output [exec vvp -n $image]
set found [regexp -line {^reset_unknowns = (\d+)$} $output -> count]
if {!$found} { error "the reset test printed no count:\n$output" }
puts "reset_unknowns = $count"

# one line a case, then the count of failed cases; a bench that stops early prints no count
set image [file join $folder logic_tb.vvp]
exec iverilog -g2012 -s logic_tb -o $image tests/logic/logic_tb.sv {*}[lsort [glob model/*.sv]] rtl/saicap_ctrl.sv 2>@1
set output [exec vvp -n $image]
set handle [open [file join $folder logic_tb.log] w]
puts $handle $output
close $handle
foreach line [split $output \n] {
    if {[string match "case *" $line]} { puts stderr $line }
}
if {![regexp -line {^failures = (\d+)$} $output -> failures] || ![regexp {\$finish called} $output]} {
    error "the logic bench did not finish:\n$output"
}
puts "failures = $failures"
