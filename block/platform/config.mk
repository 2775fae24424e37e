export PROCESS = ihp-sg13g2

# TECH AND LIBRARY
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/lift_site.lef
export ADDITIONAL_LEFS += $(filter-out $(SC_LEF) $(TECH_LEF),$(wildcard $(PLATFORM_DIR)/lef/*.lef))
export LIB_FILES = $(PLATFORM_DIR)/lib/lift_typ_0p60V_25C.lib
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds)

# The Liberty marks these dont_use as well.
export DONT_USE_CELLS = lift_shift_mirror_1 lift_tie lift_tap $(FILL_CELLS)
export TIEHI_CELL_AND_PORT = lift_tie HI
export TIELO_CELL_AND_PORT = lift_tie LO
export FILL_CELLS ?= $(sort $(filter lift_fill_%,$(basename $(notdir $(wildcard $(PLATFORM_DIR)/lef/*.lef)))))

# FLOORPLAN
export PLACE_SITE = LiftSite
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl

# ROUTE
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal4
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# KLAYOUT
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt

# Supplies for the flow's own IR report; VDD is the rows' VDDL.
export PWR_NETS_VOLTAGES = VDD 0.6
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
