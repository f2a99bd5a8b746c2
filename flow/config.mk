export DESIGN_NAME = manpd_cal
export DESIGN_NICKNAME = manpd_cal
export PLATFORM = ihp-sg13g2

MANPD_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(MANPD_FLOW)/../rtl/manpd_cal.sv)
export SDC_FILE = $(MANPD_FLOW)/constraint.sdc

# SDC_FILE is erased before POST_CTS_TCL runs, and the hook reads this copy of the path.
export MANPD_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Tracks on the cells' own grid (0.48 by 0.42 um). The platform's tracks miss it, which slows routing down.
export MAKE_TRACKS = $(MANPD_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(MANPD_FLOW)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MANPD_FLOW)/post_cts.tcl

# ROUTE
# Fill goes in after detailed routing, and the decap cells carry Metal1 inside the row.
# Only the plain fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
