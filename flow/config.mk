# skimpass controller on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = skimpass_ctrl
export DESIGN_NICKNAME = skimpass_ctrl
export PLATFORM = ihp-sg13g2

# Sources and constraints
RTL_DIR ?= $(abspath $(FLOW_DIR)/../rtl)
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,skimpass_pwm.sv skimpass_phase.sv skimpass_seq.sv skimpass_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/skimpass_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 2500
export SYNTH_HDL_FRONTEND = slang

# Repair against the kit's own slow and fast Liberty, as the flow bench times them
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Keep clock nets within the kit's fanout limit of 8. Build the tree, and the delay
# that balances the gated trees, from small buffers, which draw a fraction of the
# power of buf_8 and buf_16 at 400 MHz.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2

# Repair once the tree is built, after the port delays have been read against it.
# The flow unsets SDC_FILE by then, so the hook gets the path under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CTRL_SDC_FILE = $(FLOW_DIR)/skimpass_ctrl.sdc

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill with filler cells only, leaving out the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
