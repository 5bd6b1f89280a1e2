# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of the sinc3 decimator
# ----------------------------------------------------------------------------
current_design sinc3

# ---- clock -----------------------------------------------------------------
create_clock -name clk -period 195.3125 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ---- ports -----------------------------------------------------------------
set inputs  [get_ports {bit_in rst_n}]
set outputs [all_outputs]

# The comparator's bit settles 20 ns after CLK rises and holds until the next
# rise; the registers take it on the fall.
set_input_delay  -clock clk -max 20.0 $inputs
set_input_delay  -clock clk -min  0.0 $inputs
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min  0.0 $outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 $outputs

# ---- derate ----------------------------------------------------------------
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
