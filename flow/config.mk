# iris_cal (LO-leakage calibration logic) through OpenROAD-flow-scripts on IHP SG13G2.
# Run by flow/run_flow.sh: make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=<this file>, in build/flow/work.

# This folder, whatever the make's working folder is.
IRIS_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM     = ihp-sg13g2
export DESIGN_NAME  = iris_cal
export VERILOG_FILES = $(IRIS_FLOW_DIR)/../rtl/iris_cal.sv
export SDC_FILE      = $(IRIS_FLOW_DIR)/constraint.sdc

# SystemVerilog (enum, typedef, functions with locals): Yosys's built-in read_slang.
export SYNTH_HDL_FRONTEND = slang

# The flow repairs one corner unless given both: slow (1.08 V, 125 C) and fast (1.32 V, -40 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan. The platform's power ring (TopMetal1/TopMetal2, 2 x 5 um + 2 um + 4.5 um offset = 16.5 um)
# needs a core of 100 um or more and about 20 um between core and die. The floorplan snaps rows to
# multiples of the 3.78 um row height from the die's origin, and sites to 0.48 um, so the corners sit
# there (and on the routing tracks below): x 20.16 = 42 x 0.48, y 22.68 = 6 x 3.78; the core is
# 210 sites x 27 rows = 100.80 x 102.06 um. The logic (about 5,400 um^2 after synthesis) fills about
# half of it.
export DIE_AREA  = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.60

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1..Metal5; the platform's own miss it)
# and a global-routing layer adjustment of 0.3.
export MAKE_TRACKS   = $(IRIS_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(IRIS_FLOW_DIR)/fastroute.tcl

# Filler only: the decap cells break rule M1.b in the kit's DRC.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Clock tree: the Liberty's fanout limit of 8 holds on the clock too, so leaf clusters of 8 at
# most, and buffers every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair every endpoint, with margins: setup 0.3 ns at the slow corner, since the comparator inputs'
# add-and-saturate path lost up to 0.2 ns between the placement estimate and the routed extraction;
# hold 0.05 ns at the fast corner.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.3
export TNS_END_PERCENT    = 100

# The only seed of the flow (placement and detailed routing).
export OR_SEED = 1

