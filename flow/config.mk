# Power sequencer through the stock ORFS flow on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = napwell_sequencer
export PLATFORM = ihp-sg13g2

# Sources and constraints
export VERILOG_FILES = $(FLOW_DIR)/../rtl/napwell_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# We keep the state code as written, like the synthesis for the SPICE benches.
export SYNTH_ARGS = -nofsm

# The flow unsets SDC_FILE before the clock tree hook, so the hook reads this.
export SEQUENCER_SDC = $(SDC_FILE)

# Corners
# Hold is repaired to 0.1 ns so that the step from the flow's estimated
# parasitics to the extracted ones cannot leave a hold miss.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core sits on the site grid (0.48 by 3.78 um) and is wide enough
# for the power grid's TopMetal1 and TopMetal2 straps. The 18 um margin holds
# the core ring.
export DIE_AREA = 0 0 102 102
export CORE_AREA = 18.24 18.9 83.52 83.16
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The thread count is fixed rather than taken from the machine, so that a
# 2-core and an 8-core machine run the same flow.
export NUM_CORES = 2
