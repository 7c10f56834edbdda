SHELL := /bin/bash
export TMPDIR := /tmp

CONFIG := signoff/saicap.toml
CTRL := build/ctrl/saicap_ctrl.spice

.PHONY: all ctrl test typical signoff pending clean recorded step-phase load-pulse startup-light plots

all: ctrl layout

# controller, synthesised to kit cells and written as a SPICE subcircuit
ctrl: $(CTRL)

$(CTRL): rtl/saicap_ctrl.sv tcl/synth_ctrl.tcl tcl/ctrl_spice.tcl
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c tcl/synth_ctrl.tcl
	tclsh tcl/ctrl_spice.tcl build/ctrl/saicap_ctrl.json $@

# measurement code, and the controller's sequences on its RTL and its cells
test: ctrl
	tclsh tests/all.tcl

# controller through the kit's stock OpenROAD flow, into build/flow
.PHONY: flow
flow: ctrl
	tclsh tcl/flow.tcl

# whole converter at typical, 1 mA, 0.75 V
typical: ctrl
	signoff sim $(CONFIG) closed_loop --corner tt --at iload=1e-3 --at target=0.75

signoff: ctrl
	signoff run $(CONFIG)

# runs outside CI, recorded in doc/design_notes.md with their CPU time, failures too
recorded: step-phase load-pulse startup-light

step-phase: ctrl
	for target in 0.75 0.6; do signoff sim $(CONFIG) step --corner fast --at target=$$target --at phase=0.5; done

load-pulse: ctrl
	for target in 0.75 0.6; do signoff sim $(CONFIG) step --corner fast --at target=$$target --at pulse=100; done

startup-light: ctrl
	for target in 0.75 0.6; do signoff sim $(CONFIG) startup --corner tt --at target=$$target --at load=20e-6 --at hold=6e-6; done

# datasheet plots from the last sign-off run and the drawn core, outside CI (needs matplotlib)
plots: layout
	python3 doc/plots.py build/signoff/saicap

pending:
	@cat signoff/pending

clean:
	rm -rf build

# core layout from the kit's device generators, into build/layout
.PHONY: layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
