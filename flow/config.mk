# ZARIN's logic (rtl/, top zarin_logic) through the stock OpenROAD flow
# scripts on sky130hd. Run by bench/flow.py (make -C $FLOW_HOME
# DESIGN_CONFIG=<this file> WORK_HOME=<run folder>); nothing of the flow is
# copied into the project.

# The project's root and this folder, from the path the flow was given.
ZARIN_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
ZARIN_ROOT := $(abspath $(ZARIN_FLOW)/..)
ZARIN_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = zarin_logic
export DESIGN_NICKNAME = zarin_logic
export PLATFORM        = sky130hd

# SystemVerilog through Yosys's read_slang (the port `ref` is an escaped
# identifier, a keyword of SystemVerilog).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(ZARIN_ROOT)/rtl/*.sv))
export SDC_FILE      = $(ZARIN_FLOW)/zarin_logic.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the path under our own name.
export ZARIN_SDC     = $(ZARIN_FLOW)/zarin_logic.sdc

# Repair at the kit's slow and fast corners, not at the platform's typical
# one alone: ss, 100 C, 1.60 V and ff, -40 C, 1.95 V. Synthesis maps on the
# platform's tt Liberty (LIB_FILES).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(ZARIN_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(ZARIN_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is repaired to 100 ps over zero at both corners (the sign-off
# timing here is one corner at a time, with 5 % derates).
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# Timing repair after the clock tree runs in POST_CTS_TCL, once the SDC has
# been read again with the tree built (propagated clocks).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ZARIN_FLOW)/post_cts.tcl

# A small die: about a thousand cells, about 11,000 um2 of them.
export CORE_UTILIZATION  = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.65
