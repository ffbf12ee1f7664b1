FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = bril_ctrl
export DESIGN_NICKNAME = bril_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/bril_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Synthesis maps at the slow corner, and every repair sees both ends of vddd.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
# Hold is repaired to 0.1 ns so that it stays positive under the 5% derate.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# PLACEMENT
export PLACE_DENSITY = 0.6
# Only inputs get port buffers. A buffer on the gclk output makes the tree
# builder take the gated net as built and skip it (CTS-0105), which leaves 22
# registers on the gate's output.
export BUFFER_PORTS_ARGS = -inputs

# CLOCK TREE
# Liberty allows a fanout of 8 on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING AND FILL
# Decap cells break Metal1 spacing (M1.b) in the kit's DRC, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
