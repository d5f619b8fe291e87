# ============================================================================
# constraint.sdc   clocks and budgets of the logic
# ============================================================================

# Clocks
# div_clk is taken at its fastest, the ring's top at ff (about 1.5 GHz) over
# the smallest ratio of 8, which the band search can visit.
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name div_clk -period 5.3  [get_ports div_clk]

# Crossings
# The clocks are unrelated, but the edge count and the watchdog's reference
# count cross as Gray codes, whose bits must arrive within one period of the
# receiving clock. Clock groups would leave that skew open, so each crossing
# gets a max delay of the faster clock's period and no hold check instead.
set_max_delay 5.3 -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_max_delay 5.3 -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Inputs and outputs
# lead comes from the retimer just after the rising edge and is sampled on
# the falling edge of ref_clk.
set inputs [get_ports {rst_n lead reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay  2.0 -clock ref_clk $inputs
set_input_delay  4.0 -clock ref_clk [get_ports lead]
set_output_delay 4.0 -clock ref_clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.02 [all_outputs]
