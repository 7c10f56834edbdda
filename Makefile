SHELL := /bin/bash
export TMPDIR := /tmp

CONFIG := signoff/saicap.toml
CTRL := build/ctrl/saicap_ctrl.spice

.PHONY: all ctrl test typical signoff pending clean

all: ctrl

# controller, synthesised to kit cells and written as a SPICE subcircuit
ctrl: $(CTRL)

$(CTRL): rtl/saicap_ctrl.sv tcl/synth_ctrl.tcl tcl/ctrl_spice.tcl
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c tcl/synth_ctrl.tcl
	tclsh tcl/ctrl_spice.tcl build/ctrl/saicap_ctrl.json $@

# measurement code
test:
	tclsh tests/measure_test.tcl

# whole converter at typical, 1 mA, 0.75 V
typical: ctrl
	signoff sim $(CONFIG) closed_loop --corner tt --at iload=1e-3 --at target=0.75

signoff: ctrl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
