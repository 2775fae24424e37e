export DESIGN_NAME = lift_block
export PLATFORM = lift
export PLATFORM_DIR = $(LIFT_ROOT)/build/platform

# The netlist is written from lift cells, so synthesis is skipped.
export SYNTH_NETLIST_FILES = $(LIFT_ROOT)/block/lift_block.v
export SDC_FILE = $(LIFT_ROOT)/block/constraint.sdc

# FLOORPLAN
export DIE_AREA = 0 0 44.16 33.6
export CORE_AREA = 1.92 3.36 42.24 30.24
export POST_FLOORPLAN_TCL = $(LIFT_ROOT)/block/shifters.tcl
export TAPCELL_TCL = $(LIFT_ROOT)/block/tapcell.tcl
export PDN_TCL = $(LIFT_ROOT)/block/pdn.tcl
export POST_PDN_TCL = $(LIFT_ROOT)/block/vddh.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export PRE_FLOORPLAN_TCL = $(LIFT_ROOT)/block/no_buffer.tcl
export PRE_RESIZE_TCL = $(LIFT_ROOT)/block/no_buffer.tcl

# PLACE
export PLACE_DENSITY = 0.6
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export OR_SEED = 1

# CTS AND ROUTE
export PRE_CTS_TCL = $(LIFT_ROOT)/block/no_buffer.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
