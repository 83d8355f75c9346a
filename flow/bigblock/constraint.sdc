# cr_engine: written by clusterring/flow/bigblock.py from clusterring/tech/spec.py (BIGBLOCK);
# do not edit (tests/test_bigblock.py reads it back). A relaxed clock, the same on both
# platforms: each one's best closing period is this period minus its worst setup slack.
current_design cr_engine
set clk_period 10
create_clock -name clk -period $clk_period [get_ports clk]
# every input and output: 0.2 of the period (rst_n's release is timed as recovery)
set_input_delay 2 -clock clk [get_ports {rst_n in_valid in_byte[*]}]
set_output_delay 2 -clock clk [get_ports {in_ready out_valid out_byte[*]}]
# on-chip variation on cell and net delays, clock and data paths (spec DERATE)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# the limits our Liberty carries (spec LIMITS)
set_max_transition 2.5074 [current_design]
set_max_fanout 32 [current_design]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
