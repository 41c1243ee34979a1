export DESIGN_NAME = dm_ctrl
export DESIGN_NICKNAME = dm_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dm_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/dm_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The die is sized for the kit's power grid, whose TopMetal1 straps need a 54 um core.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, and that binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export DM_CTRL_SDC = $(SDC_FILE)

# FILL
# Decap cells are left out of the fill on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# PORTS
# No buffers on the ports. The logic's neighbours are on the same die, and in power-down each
# buffer would only add its leakage.
export DONT_BUFFER_PORTS = 1
