export DESIGN_NAME = gaurix_cal
export PLATFORM = ihp-sg13g2

export GAURIX_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export GAURIX_ROOT := $(abspath $(GAURIX_FLOW)/..)

# the flow reads the kit-cell clock gate in place of rtl/gaurix_clock_gate.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(GAURIX_ROOT)/rtl/gaurix_cal.sv $(GAURIX_FLOW)/gaurix_clock_gate.v
export SDC_FILE = $(GAURIX_FLOW)/constraint.sdc
export GAURIX_SDC = $(GAURIX_FLOW)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 1923

export NUM_CORES = 2

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(GAURIX_FLOW)/make_tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(GAURIX_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
