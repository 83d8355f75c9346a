# cr_readout at typ (mos_tt, 1.20 V, 25 C): written by clusterring/flow/sdc.py
# from clusterring/tech/spec.py; do not edit (tests/test_spec.py reads it back).
# cr_readout: the selected ring, after the output mux and keep_clkbuf, clocks a ripple prescaler.
# The ring clock: the fastest ring at this corner (1.645 GHz), its period rounded down.
current_design cr_readout
set clk_period 0.6
create_clock -name ring_clk -period $clk_period [get_pins keep_clkbuf/X]
# the ripple divider: each stage's Q clocks the next (all with the master's source pin:
# OpenSTA did not return from timing with -source on each stage's own CLK pin)
create_generated_clock -name ring_div2 -source [get_pins keep_clkbuf/X] -divide_by 2 [get_pins keep_div0/Q]
create_generated_clock -name ring_div4 -source [get_pins keep_clkbuf/X] -divide_by 4 [get_pins keep_div1/Q]
create_generated_clock -name ring_div8 -source [get_pins keep_clkbuf/X] -divide_by 8 [get_pins keep_div2/Q]
create_generated_clock -name ring_div16 -source [get_pins keep_clkbuf/X] -divide_by 16 [get_pins keep_div3/Q]
# the control inputs and the outputs: 0.2 of the prescaled clock's period
set_input_delay 1.92 -clock ring_div16 [get_ports {rst_n en addr[*] div_sel[*]}]
set_output_delay 1.92 -clock ring_div16 [get_ports {ring_en[*] div_out probe probe_n id[*]}]
# rst_n is asynchronous to the rings: its release cannot be timed against a free-running
# oscillator (a prescaler stage that misses the first edge only shifts the count by one)
set_false_path -from [get_ports rst_n]
# the ring outputs only reach the clock definition point (through the mux): not data
set_false_path -from [get_ports {ring[*]}]
# on-chip variation on cell and net delays, clock and data paths (spec DERATE)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# the limits the Liberty carries (max_capacitance stays per output pin there: it scales with drive)
set_max_transition 2.5074 [current_design]
set_max_fanout 32 [current_design]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
