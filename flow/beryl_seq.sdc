# ---------------------------------------------------------------------------
# beryl_seq.sdc  10 MHz constraints of the sequencer
# ---------------------------------------------------------------------------

set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
# DEC leaves the comparator's latch within the high half of the clock, and
# the bench inputs change away from the rising edge, so both have 60 % of
# the period at most. The outputs drive kit buffers beside the analog blocks.

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  -clock clk -max 60.0 $inputs
set_input_delay  -clock clk -min 0.0  $inputs
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
