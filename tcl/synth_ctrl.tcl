# yosys -c tcl/synth_ctrl.tcl : maps the controller onto sky130_fd_sc_hd
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set avoid {-dont_use *lpflow* -dont_use *probe* -dont_use *clkbuf* -dont_use *clkinv*}

read_liberty -lib $liberty
read_verilog -sv rtl/saicap_ctrl.sv
synth -top saicap_ctrl -flatten
opt -full
dfflibmap -liberty $liberty -dont_use *lpflow*
# area script, written to a file because yosys splits a command line at semicolons
set script build/ctrl/abc.script
set handle [open $script w]
puts $handle "strash; &get -n; &fraig -x; &put; scorr; dc2; dretime; strash; &get -n; &dch -f; &nf -R 1000; &put"
close $handle
abc -liberty $liberty {*}$avoid -script $script
opt_clean
check -assert
tee -o build/ctrl/stat.txt stat -liberty $liberty
write_verilog -noattr build/ctrl/saicap_ctrl.v
write_json build/ctrl/saicap_ctrl.json
