export DESIGN_NAME = saicap_ctrl
export PLATFORM    = sky130hd

export SAICAP_HOME := $(realpath $(dir $(DESIGN_CONFIG))..)

# the netlist that the converter simulates, not a second synthesis
export VERILOG_FILES       = $(SAICAP_HOME)/rtl/saicap_ctrl.sv
export SYNTH_NETLIST_FILES = $(SAICAP_HOME)/build/ctrl/saicap_ctrl.v
export SDC_FILE            = $(SAICAP_HOME)/flow/constraint.sdc

# Slowest and fastest kit corners around the specification's 1.62 to 1.98 V and -20 to 85 C.
# At 1.60 V the cold library is the slower one, and at 1.95 V the cold one is the faster.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# the converter simulates the controller with no port buffers, so the flow adds none
export DONT_BUFFER_PORTS = 1

# At 10 MHz the tree needs no delay chains to match the gated registers' insertion delay,
# and no dummy loads, so it stays a few buffers deep.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load
