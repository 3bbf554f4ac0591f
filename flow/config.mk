# ORFS configuration of one logic block, named by BLOCK

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = $(BLOCK)
export DESIGN_NICKNAME = $(BLOCK)
export PLATFORM = ihp-sg13g2
export NUM_CORES = 1
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/flow/$(BLOCK).v
export SDC_FILE = $(FLOW_DIR)$(BLOCK).sdc

# Corners from the kit's own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Small floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export PDN_TCL = $(FLOW_DIR)pdn.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# Tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Clock tree within the kit's fanout limit of 8, with no dummy loads
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -dont_use_dummy_load

# Leave the ports unbuffered, because every block drives or is driven by analog
# cells and each added cell costs transistor simulation time
export DONT_BUFFER_PORTS = 1

# Keep cells in place
# The delay chains and feedback of clockgen and the interlock of dac_driver are
# sized by hand and simulated on transistors, so the flow may place and route
# them but never resize, buffer, remove or add cells, antenna diodes included.
ifneq ($(filter clockgen dac_driver,$(BLOCK)),)
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)keep.tcl
export PRE_CTS_TCL = $(FLOW_DIR)no_tree.tcl
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export SKIP_REPAIR_TIE_FANOUT = 1
endif

# Write the figures that the flow bench reads
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)summary.tcl
