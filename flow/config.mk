# Band search on IHP SG13G2, run by flow/run.sh
ORAVO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ORAVO_LIBS := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = oravo_search
export DESIGN_NICKNAME = oravo
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(ORAVO_FLOW)/../rtl/*.sv))
export SDC_FILE = $(ORAVO_FLOW)/constraint.sdc

# The kit's own Liberty. Without CORNERS the flow times and repairs at the
# typical library alone; synthesis still maps with it.
export LIB_FILES = $(ORAVO_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(ORAVO_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(ORAVO_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# ABC takes the first period in the SDC otherwise, which is the 20 ns ref clock
export ABC_CLOCK_PERIOD_IN_PS = 1430

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# repair margins
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# The Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid
export MAKE_TRACKS = $(ORAVO_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(ORAVO_FLOW)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
