# ZARIN-RATIO logic on sg13g2_stdcell

export DESIGN_NAME = zr_logic
export PLATFORM    = ihp-sg13g2

export FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
export HOOK_DIR     = $(WORK_HOME)/hooks

# Sources, read by slang
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, zr_logic.sv zr_ctrl.sv zr_sync.sv zr_clock_mux.sv \
    zr_clock_gate.sv zr_ripple.sv zr_toggle.sv zr_trim.sv)
export SDC_FILE  = $(FLOW_DIR)/constraint.sdc
export LOGIC_SDC = $(SDC_FILE)

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
export CORE_MARGIN      = 17.5
export MAKE_TRACKS      = $(HOOK_DIR)/make_tracks.tcl

# Clock nets without a tree, repaired once the mux clocks exist
export PRE_CTS_TCL            = $(FLOW_DIR)/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HOOK_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(HOOK_DIR)/fastroute.tcl

# Fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
