export SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = dac_sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_FLOW)/../../rtl/dac_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
# Yosys would recode the state one-hot, and the unused encodings that the RTL returns to OFF would
# then differ from those of the testbench, so the encoding is kept.
export SYNTH_ARGS = -nofsm

export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export SEQUENCER_SDC = $(SEQUENCER_FLOW)/constraint.sdc

# FLOORPLAN
# Fixed outline, wide enough for two met4 stripes of the stock power grid
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.50

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# TIMING REPAIR AFTER THE TREE
# The constraints are read again once the tree exists, so port delays count from the propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl

# PD and RST_N gate the clock ahead of every register, where report_checks -from an input may not
# return. The flow's own metrics are skipped, since scripts/seq_flow.tcl times the routed layout itself.
export SKIP_REPORT_METRICS = 1
