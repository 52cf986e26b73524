export DESIGN_NAME = nonslew_ctrl
export DESIGN_NICKNAME = nonslew_ctrl
export PLATFORM = ihp-sg13g2

NONSLEW_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
NONSLEW_ROOT := $(abspath $(NONSLEW_FLOW)/..)

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(NONSLEW_ROOT)/rtl/nonslew_ctrl.sv
export SDC_FILE = $(NONSLEW_FLOW)/nonslew_ctrl.sdc

# CORNERS
# Repair and report at both ends of the kit's range, not only the typical
# library that the platform loads by default.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The die is the controller's slot in the macro, below the switch: twelve rows,
# with half a micron to the die edge for the pins. The inputs leave at the
# bottom towards the macro's pins, the outputs at the top towards the drivers,
# a cell's width apart so that each driver stands over its pin.
export DIE_AREA = 0 0 57.0 46.4
export CORE_AREA = 0.48 0.52 56.52 45.88
export PLACE_DENSITY = 0.75
export MAKE_TRACKS = $(NONSLEW_FLOW)/tracks.tcl
export IO_CONSTRAINTS = $(NONSLEW_FLOW)/pins.tcl
export PLACE_PINS_ARGS = -min_distance 1.92

# POWER
# Metal1 rails and TopMetal1 straps only, and no ring: the macro's supply
# wiring meets the straps at the die edge.
export PDN_TCL = $(NONSLEW_FLOW)/pdn.tcl

# CLOCK TREE
# The kit's fanout limit of 8 binds the tree as well as the logic. Latency
# balancing behind the gates on TRACK (the latch enable, and CK into its
# synchroniser) inserted over 5000 delay buffers and placement failed, so the
# tree is built without insertion delay. Repair after the tree stopped with
# ODB-0445 until the tree was built without a non-default rule.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -apply_ndr none \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE)

# ROUTING
export FASTROUTE_TCL = $(NONSLEW_FLOW)/fastroute.tcl

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(NONSLEW_FLOW)/corner_slack.tcl
