# Constraints of the block (the Lucil specification, section 6; values in lucil-spec.toml,
# tables block_sdc, block_derates and block_limits). Read by sta.tcl at every corner; the test
# crates/block/tests/spec_match.rs parses this file and compares each value with the spec.
# Units: ns, pF.
# The clock is real: named and timed as [block_sdc] (clock_name, clock_period) on the block's
# clock port clk, the port that drives the latches' gate pins (flow/block/lucil_block.v), and
# propagated through the routed clock net with its SPEF. Input and output delays are relative to
# it; the input delay is on every input but the clock port.
create_clock -name vclk -period 10.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay 2.0 -clock vclk [all_inputs -no_clocks]
set_output_delay 2.0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 1.5 [current_design]
set_max_fanout 10 [current_design]
