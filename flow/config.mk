# trim_engine on sg13g2_stdcell: the stock ORFS flow (run by flow/flow.tcl)
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = trim_engine
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/trim_engine.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# about 100 cells: a small core; the platform's rings take CORE_MARGIN around it
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# repair at both corners, on the kit's Liberty that flow/sta.tcl times
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers only: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
