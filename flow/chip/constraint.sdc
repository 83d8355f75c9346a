# cr_chip at typ (mos_tt, 1.20 V, 25 C): written by clusterring/flow/sdc.py
# from clusterring/tech/spec.py; do not edit (tests/test_spec.py reads it back).
# cr_chip: the selected ring, after the output mux and keep_clkbuf, clocks the ripple divider.
# The ring clock: the fastest ring at this corner (1.645 GHz), its period rounded down.
current_design cr_chip
set clk_period 0.6
create_clock -name ring_clk -period $clk_period [get_pins keep_clkbuf/X]
# the ripple divider: each stage's Q clocks the next (all with the master's source pin:
# OpenSTA did not return from timing with -source on each stage's own CLK pin)
create_generated_clock -name ring_div2 -source [get_pins keep_clkbuf/X] -divide_by 2 [get_pins keep_div0/Q]
create_generated_clock -name ring_div4 -source [get_pins keep_clkbuf/X] -divide_by 4 [get_pins keep_div1/Q]
create_generated_clock -name ring_div8 -source [get_pins keep_clkbuf/X] -divide_by 8 [get_pins keep_div2/Q]
create_generated_clock -name ring_div16 -source [get_pins keep_clkbuf/X] -divide_by 16 [get_pins keep_div3/Q]
create_generated_clock -name ring_div32 -source [get_pins keep_clkbuf/X] -divide_by 32 [get_pins keep_div4/Q]
create_generated_clock -name ring_div64 -source [get_pins keep_clkbuf/X] -divide_by 64 [get_pins keep_div5/Q]
create_generated_clock -name ring_div128 -source [get_pins keep_clkbuf/X] -divide_by 128 [get_pins keep_div6/Q]
create_generated_clock -name ring_div256 -source [get_pins keep_clkbuf/X] -divide_by 256 [get_pins keep_div7/Q]
# address, enable and reset are static: set from outside the chip and held (reset is asynchronous to the rings)
set_false_path -from [all_inputs]
# the outputs are divided clocks read by an instrument: each must settle through its pad
# within one period of the clock that launched it (div_PAD: the last stage, clocked by the
# one before; tap_PAD: stage 4, clocked by the one before it)
set_output_delay 0 -clock ring_div128 [get_ports div_PAD]
set_output_delay 0 -clock ring_div8 [get_ports tap_PAD]
# on-chip variation on cell and net delays, clock and data paths (spec DERATE)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# the limits the Liberty carries (max_capacitance stays per output pin there: it scales with drive)
set_max_transition 2.5074 [current_design]
set_max_fanout 32 [current_design]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
