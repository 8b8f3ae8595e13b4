# Raivel sequencer on the stock flow, sky130hd
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SC_HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = raivel_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/raivel_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/raivel_seq.sdc

# The flow takes ABC's target from the SDC's -period as picoseconds, which
# would ask for 100 ps. The clock is slow, so we map for area at 100 ns.
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 100000

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Both library corners are repaired, not the typical one alone. At 1.60 V
# the cold library is the slower one, so the slow corner is ss at -40 C.
# The fastest library in the kit is ff at 1.95 V, 30 mV under our fast
# corner's supply.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port delays count from the built tree, so timing is repaired only after
# the SDC is read again with the tree in place (post_cts.tcl). SDC_FILE is
# gone from the environment by then.
export SKIP_CTS_REPAIR_TIMING = 1
export RAIVEL_SDC             = $(SDC_FILE)
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# tie cell spacing before every legalisation (npc.2)
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# slack at each corner, read by run.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
