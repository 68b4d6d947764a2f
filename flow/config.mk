# The flow writes only under WORK_HOME, which the caller names (the bench: $SIGNOFF_DIR/flow).
ifeq ($(origin WORK_HOME),undefined)
  $(error set WORK_HOME to a run folder outside the repository and outside $$FLOW_HOME)
endif

LOGIC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# DESIGN
export PLATFORM = ihp-sg13g2
export DESIGN_NAME = selftest
export VERILOG_FILES = $(abspath $(LOGIC_FLOW_DIR)/../rtl/selftest.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_FLOW_DIR)/constraint.sdc
export LOGIC_SDC = $(SDC_FILE)
export NUM_CORES = 2

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring sits 4.5 to 16.5 um outside the core, so the die keeps 20 um around it. The core's
# corners lie on the site grid (0.48 by 3.78 um).
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20.16 22.68 129.6 128.52
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(LOGIC_FLOW_DIR)/tracks.tcl

# CLOCK TREE
# The Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing repair runs in post_cts.tcl, once the constraints are read against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl
# Plain fill without decap cells, placed by fill.tcl ahead of detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(LOGIC_FLOW_DIR)/fill.tcl
export OR_SEED = 1                  # detailed routing
