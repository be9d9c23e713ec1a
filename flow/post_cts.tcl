set ::clock_tree_built 1                   ;# POST_CTS_TCL: the tree is built
read_sdc $::env(ADPLL_SDC)                 ;# port budgets again, from the registers' mean clock arrival
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper -setup -max_iterations 200   ;# bounded: a logic 1.35 ns short ran 520 in 8 min for 95 ps
# Hold repair stops in ODB-1200 on a full or half adder's second output (SN taken as a load of
# another net: OpenROAD issue 10213): the adders' output nets are kept out of it, and each of their
# hold paths is repaired at another net of the path.
set adder_nets {}
foreach inst [get_cells -quiet -filter "ref_name =~ FAx1* || ref_name =~ HAxp5*" *] {
  foreach pin [get_pins -quiet -of_objects $inst -filter "direction == output"] {
    set net [get_nets -quiet -of_objects $pin]
    if {$net ne ""} { lappend adder_nets $net }
  }
}
foreach net $adder_nets { set_dont_touch $net }
repair_timing_helper -hold                 ;# unbounded, to HOLD_SLACK_MARGIN
foreach net $adder_nets { unset_dont_touch $net }
detailed_placement                         ;# the repair's buffers placed legally
check_placement -verbose
# The tree's worst setup slack at each corner, as the repairs leave it (placement parasitics):
# nothing after this step repairs setup (SKIP_INCREMENTAL_REPAIR, no repair at detailed route),
# so bench flow reads it to stop a flow whose routed setup can no longer reach zero.
estimate_parasitics -placement
sta::redirect_file_begin $::env(REPORTS_DIR)/4_cts_units.rpt; report_units; sta::redirect_file_end
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full -digits 3 \
    > $::env(REPORTS_DIR)/4_cts_checks_${corner}_max.rpt
}
