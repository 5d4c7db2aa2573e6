# Phase generator in the stock ORFS flow

export DESIGN_NAME = phasegen
export PLATFORM = ihp-sg13g2

# read the netlist of logic/synth.tcl, the one the loop benches simulate
export SYNTH_NETLIST_FILES = $(LAUREL_ROOT)/build/phasegen/phasegen.v
export SDC_FILE = $(LAUREL_ROOT)/flow/phasegen.sdc

export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60
export PDN_TCL = $(LAUREL_ROOT)/flow/pdn.tcl

export CORNERS = slow fast

# Every cell and net is dont_touch from the floorplan on, so the repair steps
# leave the fifteen cells as they are. The timing is judged afterwards by
# flow/timing.tcl.
export PRE_FLOORPLAN_TCL = $(LAUREL_ROOT)/flow/keep_cells.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 7
