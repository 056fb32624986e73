# badge_cal timing: clk at 25 MHz (the top of its 20-25 MHz range), 5% derate.
set period 40.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# After the tree (flow/post_cts.tcl sets ::clock_tree_built) the clock is propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# cmp comes from badge_comp, valid from 2 ns after a rising edge until the next.
set_input_delay -clock clk -min 2.0 [get_ports cmp]
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports cmp]

# en, bias_ok, recal, force_en and force_code are asynchronous: each bit enters
# a two-flop synchroniser (en also clears every register at once). Bound their
# wire to one period, with no hold check.
set async_in [get_ports {en bias_ok recal force_en force_code[*]}]
set_max_delay $period -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# Outputs drive badge's input inverters (trim, cal, cmpen) or the chip's logic
# (cal_done, the read port code); they settle well within a cycle. cmpen comes
# from a falling-edge flop and gates badge_comp's clock: timed against the next
# rising edge with these delays, it settles a quarter period before that edge,
# while clk is still low.
set outs [get_ports {trim[*] cal cmpen cal_done code[*]}]
set_output_delay -clock clk -max [expr {0.25 * $period}] $outs
set_output_delay -clock clk -min 0.0 $outs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports {en bias_ok cmp recal force_en force_code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports clk]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
