# Controller constraints

current_design deskew_ctrl

# Time clk_div at 400 MHz, in ps as the kit's Liberty
set period 2500
create_clock -name clk -period $period [get_ports clk]

# Derate every delay by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget a fifth of the period outside for the register bus and every output
set io_delay [expr {0.2 * $period}]
set_input_delay $io_delay -clock clk [get_ports {reg_addr* reg_wdata* reg_we}]
set_output_delay $io_delay -clock clk [all_outputs]

# The comparators, the lock windows, harm and gate_req enter through two-flop synchronisers. rst_n and ref_ok only
# assert the clears of the reset and reference synchronisers, whose release leaves them timed from clk.
set_false_path -from [get_ports {gate_req win_hi win_lo in_fine in_coarse harm ref_ok rst_n}]
