# every path from this folder, so that a copy of the project runs its own sources
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)/..)

export PLATFORM      = asap7
export DESIGN_NAME   = adpll_ctrl
# the logic alone: rtl/cosim is simulation-only
export VERILOG_FILES = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# the SDC again after the tree (POST_CTS_TCL), under a name of its own: SDC_FILE is unset by then
export ADPLL_SDC     = $(FLOW_DIR)/constraint.sdc

# the IP's own cells: low threshold, as the analog blocks
export ASAP7_USE_VT  = LVT
# synthesis against the slow corner's cells (the platform's default is the fast one)
export CORNER        = WC
# placement, the tree, routing and their repairs see both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# hold repaired to 40 ps over zero at both corners: the routed RC moved the fast corner's worst
# hold path by 4 ps after the last repair (20 ps repaired, 16.4 routed, in a trial)
export HOLD_SLACK_MARGIN = 40

# Floorplan: a square core at 35 % cell utilisation, placement at 0.5 density, one site of
# padding each side of every cell. Against 50 %, 0.6 and no padding: global route's pin access
# 142 s -> 13 s; 3,563 violations after detailed route's first pass, not 3,993; that pass about
# 10 minutes either way. Global route uses 13 % of the routing resources.
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing repair after the tree is flow/post_cts.tcl's: the SDC's port budgets count from the
# registers' mean clock arrival, known only once the tree is built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL  = $(FLOW_DIR)/post_cts.tcl

# Time. What each bought on the logic before its rework (23,858 routed cells, failing setup by 1.3
# to 2 ns at the slow corner), 4 cores; the rework meets setup after the tree with no repair:
# - no timing repair at the floorplan, on wire-load models (ABC's buffers removed instead): the
#   floorplan step 236 s -> 8 s; that repair had gained 36 ps of 2.09 ns
# - repair on the worst 5 % of the failing endpoints (the worst one always) and no last-gasp
#   pass: the worst slack is what the rows judge
# - no metrics reports between the steps: detailed placement 65 s -> 15 s (the bench times
#   the routed design itself)
# - no repair at global route (SKIP_INCREMENTAL_REPAIR): nothing moves after the tree's
#   repair, so detailed route takes global route's pin access (-no_pin_access) instead of
#   computing it again (3 min 19 s at 50 % without padding; not measured with the padding,
#   which cut global route's own to 13 s). Hold has its margin above.
# Timing-driven global placement stays (135 s against 20 s): with it the tree's repair starts at
# -1.41 ns and ends at -1.35 ns; without it, at -3.40 and -2.10 ns.
export REMOVE_ABC_BUFFERS  = 1
export TNS_END_PERCENT     = 5
export SKIP_LAST_GASP      = 1
export SKIP_REPORT_METRICS = 1
export SKIP_INCREMENTAL_REPAIR = 1
# Global route keeps M2 and M3 for the cells' pins. With the platform's flat 0.25 it put 95 % of
# the wire on M2 and M3 (M4 to M7 nearly empty) and detailed route's first pass left 3,563
# violations at the pins in 35 CPU minutes (the logic before its rework), 4,599 in 37.7 (the
# rework without adder cells); with M2 at 0.7 and M3 at 0.5 the rework with adder cells left
# 2,494 in 24.5 (M2 0.85, M3 0.65, M4 0.4: 2,392, no faster). The pass took 24.6 CPU minutes
# with 13 % fewer cells: its time does not follow the cell count.
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/grt_layers.tcl
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# No IR-drop analysis at the final report: the rows need the routed design and its parasitics
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
