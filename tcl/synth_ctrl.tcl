# yosys -c tcl/synth_ctrl.tcl : maps the controller onto sky130_fd_sc_hd
yosys -import

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set avoid {-dont_use *lpflow* -dont_use *probe* -dont_use *clkbuf* -dont_use *clkinv*}

# MOSFETs a cell, from the kit's cell netlists
set handle [open $kit/spice/sky130_fd_sc_hd.spice]
set mosfets [dict create]
foreach line [split [read $handle] \n] {
    if {[regexp {^\.subckt (\S+)} $line whole cell]} { dict set mosfets $cell 0 }
    if {[regexp {^X\S+ .* sky130_fd_pr__\S*fet} $line]} { dict incr mosfets $cell }
}
close $handle

# Mapping liberty with each cell's area replaced by its MOSFETs plus one.
# The converter's simulation time follows its device count, and the one keeps the cell count down.
set handle [open $liberty]
set text [read $handle]
close $handle
set mapped {}
set cell {}
foreach line [split $text \n] {
    regexp {^\s*cell \("(\S+)"\)} $line whole cell
    if {[regexp {^(\s*)area :} $line whole indent]} {
        set line "${indent}area : [expr {[dict get $mosfets $cell] + 1}].0;"
    }
    lappend mapped $line
}
set mapping build/ctrl/mosfets.lib
set handle [open $mapping w]
puts $handle [join $mapped \n]
close $handle

read_liberty -lib $liberty
read_verilog -sv rtl/saicap_ctrl.sv
synth -top saicap_ctrl -flatten
# flattened port names would otherwise name the nets in place of the controller's own
yosys rename -hide {w:*.*}
opt -full
dfflibmap -liberty $mapping -dont_use *lpflow*

# mapping script, written to a file because yosys splits a command line at semicolons
set script build/ctrl/abc.script
set handle [open $script w]
puts $handle "strash; &get -n; &synch2; &dch; &nf -a; &put"
close $handle
abc -liberty $mapping {*}$avoid -script $script

opt_clean -purge
check -assert
tee -o build/ctrl/stat.txt stat -liberty $liberty
write_verilog -noattr build/ctrl/saicap_ctrl.v
write_json build/ctrl/saicap_ctrl.json

# MOSFET count after the cell table
set handle [open build/ctrl/saicap_ctrl.v]
set total 0
foreach {whole cell} [regexp -all -inline -line {^\s*(sky130_fd_sc_hd__\S+) } [read $handle]] {
    incr total [dict get $mosfets $cell]
}
close $handle
set handle [open build/ctrl/stat.txt a]
puts $handle "   MOSFETs: $total"
close $handle
