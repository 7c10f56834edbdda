# logic: reset test of the controller RTL in Icarus
set folder $::env(SIGNOFF_DIR)
set image [file join $folder reset_tb.vvp]
exec iverilog -g2012 -o $image tests/logic/reset_tb.sv rtl/saicap_ctrl.sv 2>@1
set output [exec vvp -n $image]
set found [regexp -line {^reset_unknowns = (\d+)$} $output -> count]
if {!$found} { error "the reset test printed no count:\n$output" }
puts "reset_unknowns = $count"
