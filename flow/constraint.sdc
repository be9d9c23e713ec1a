source /opt/signoff/sdc.tcl   ;# ps and fF (asap7); read again after the tree (post_cts.tcl) for the port budgets

# ckr: the reference's falling edge, buffered, 250 MHz. Defined first: ABC takes the first
# clock's period.
create_clock -name ckr -period 4000 [get_ports ckr]
# div: the divider's output, the frequency counter's clock (u_count's Gray counter and u_rs_div).
# Its highest rate is 6 GHz / N = 12 = 500 MHz (about f_ref in lock; above it only while the band
# search moves the DCO).
create_clock -name div -period 2000 [get_ports div]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % on every delay, cells and nets, clock and data: late paths 5 % slower, early 5 % faster.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: driven by a BUFx2 (the kit's buffer at the analog blocks and the bus), loaded by 2 fF
# (a buffer's input and some 20 um of wire).
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 2 [all_outputs]

set bus_in  [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set tdc_in  [get_ports {tdc_q[*]}]
set bus_out [get_ports {reg_rdata[*]}]
set ana_out [get_ports {row_on[*] row_sel[*] col[*] fine[*] dith p[*] restart}]
set sta_out [get_ports {lock lol cal_fail dbg_e[*] dbg_state[*] dbg_i[*]}]

set outside [at_mean_arrival ckr]

# Register bus, ckr domain: the host's flops launch addr, wdata and we within 1200 ps of ckr's
# edge (clock to Q and wire); none changes before the edge (0). The read is combinational: rdata
# must reach the port 1200 ps before the next edge (wire and the host's setup), so the path
# addr -> rdata keeps 1600 ps of the 4000.
set_input_delay  {*}$outside -max 1200 $bus_in
set_input_delay  {*}$outside -min 0    $bus_in
set_output_delay {*}$outside -max 1200 $bus_out
set_output_delay {*}$outside -min 0    $bus_out

# TDC q: the samplers decide on div's edge, about ref's rising edge, half a period (2000 ps) after
# ckr's edge; 500 ps more for the line's linear range (+-161 ps at ss), the decision and the
# buffer: 2500. Hold is counted from ckr's edge itself (0), the earliest that q can move.
set_input_delay  {*}$outside -max 2500 $tdc_in
set_input_delay  {*}$outside -min 0    $tdc_in

# Codes to the DCO and divider, and status: registers, taken by the analog blocks within half a
# reference period (2000 ps for the kit's buffers and wire); hold counted from the edge (0).
set_output_delay {*}$outside -max 2000 $ana_out
set_output_delay {*}$outside -min 0    $ana_out
set_output_delay {*}$outside -max 2000 $sta_out
set_output_delay {*}$outside -min 0    $sta_out

# rst_n: asynchronous by design. It clears the reset synchroniser (u_rs_ckr) at once, which
# releases the ckr domain on its own second edge, so the release needs no timing to ckr. Kept
# bounded: it reaches it within half a reference period (2000 ps), no hold.
set_input_delay  -clock ckr 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 2000 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# div -> ckr: the frequency counter's Gray count (u_count.gray_q) into its two-flop synchroniser
# (u_count.s1_q). The Gray count moves one bit a div edge, so a sample reads the old or the new
# count as long as the bits' delays stay within one div period: bounded to 2000 ps with the clock
# latencies left out, no hold (the second flop takes what the first resolved).
set_max_delay -ignore_clock_latency 2000 -from [get_clocks div] -to [get_clocks ckr]
set_false_path -hold -from [get_clocks div] -to [get_clocks ckr]
# ckr -> div: the ckr domain's released reset (u_rs_ckr.q_q[1]) clears the frequency counter's
# div flops (u_count.bin_q, gray_q) asynchronously; nothing else from ckr reaches a div register.
# It falls with rst_n and rises on ckr's second edge after it, while the divider is held in
# restart (restart's reset value): the divider takes the hold at the reference's rising edge before
# that ckr edge, half a reference period earlier, and gives its first edge after the hold a
# reference period after restart falls, in the band search's wait, at least three ckr edges later.
# No div edge comes within half a reference period of the release, so its recovery and removal
# against div are met by the sequence, not by timing: bounded to half a reference period (2000 ps)
# with the clock latencies left out, no hold (removal) check.
set_max_delay -ignore_clock_latency 2000 -from [get_clocks ckr] -to [get_clocks div]
set_false_path -hold -from [get_clocks ckr] -to [get_clocks div]
