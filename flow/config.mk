# convclock_logic on ihp-sg13g2, read by the stock flow through DESIGN_CONFIG
export DESIGN_NAME = convclock_logic
export PLATFORM = ihp-sg13g2

FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)/..)

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc

# The SDC sets its periods through variables, which the platform's period scan can't read.
export ABC_CLOCK_PERIOD_IN_PS = 7100

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan and placement; the grid has no core ring, so the core reaches close to the edge
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PDN_TCL = $(FLOW_SOURCES)/pdn.tcl
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_SOURCES)/make_tracks.tcl

# Liberty's fanout limit of 8 holds on the clock nets too. The leaves are capped by the
# cluster size, and the buffer distance keeps the root's fanout down (at 100 um the root of
# clk_div drove 16 buffers).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# The port delays count from the clock tree's mean arrival, which exists only once the tree
# is built, so timing is repaired in our own step after CTS rather than the flow's.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)/post_cts.tcl
export CONVCLOCK_SDC = $(SDC_FILE)

# routing
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# Decaps go in before detailed routing, and only the plain fillers close the gaps after it.
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SOURCES)/decaps.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Metal fill on Metal1 to TopMetal2. Our rules are the platform's with smaller and closer
# fill on Metal2 and Metal3 (0.45 um from wires, where the kit asks for 0.42), because the
# platform's own fill left both layers under the kit's global density of 35 %.
# The platform sets FILL_CONFIG after this file is read, hence the override.
export USE_FILL = 1
override export FILL_CONFIG = $(FLOW_SOURCES)/fill.json

# corner figures after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)/corner_report.tcl
