# ----------------------------------------------------------------------------
# config.mk    first routed block on sky130hd
# ----------------------------------------------------------------------------

export DESIGN_NAME     = first
export DESIGN_NICKNAME = first
export PLATFORM        = sky130hd

# the netlist is written from the cell table, so synthesis is skipped
export SYNTH_NETLIST_FILES = $(JIDRA_BUILD)/first.v
export SDC_FILE            = $(JIDRA_ROOT)/block/first/constraint.sdc

# jidra's views beside the kit's
export ADDITIONAL_LEFS = $(wildcard $(JIDRA_ROOT)/cells/*/*.lef)
export ADDITIONAL_LIBS = $(JIDRA_ROOT)/lib/jidra__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(wildcard $(JIDRA_ROOT)/build/gds/dr_*.gds)

# supplies joined and rails held before any repair
export PRE_FLOORPLAN_TCL = $(JIDRA_ROOT)/block/first/hold.tcl
export JIDRA_DONT_TOUCH  = $(JIDRA_BUILD)/dont_touch.tcl

export CORE_UTILIZATION  = 47
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# the clock tree is the netlist's own
export PRE_CTS_TCL = $(JIDRA_ROOT)/block/first/cts.tcl

# A diode on one rail alone would load it more than its complement, and the
# rails are dont_touch, so antennas are reported and not repaired
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
