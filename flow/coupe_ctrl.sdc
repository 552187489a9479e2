# Controller constraints

set period 13.333
create_clock -name clk_logic -period $period [get_ports clk_logic]
set_clock_uncertainty -setup 0.25 [get_clocks clk_logic]
set_clock_uncertainty -hold 0.05 [get_clocks clk_logic]

# Derate every cell and net by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs
# q, vc_lo, vc_hi and dcc_hi come from the analog blocks with no relation to clk_logic and land
# only on the first stage of a two-flop synchroniser. rst_n asserts asynchronously and is released
# through the reset synchroniser, whose output is timed by the recovery and removal checks.
set async_inputs [get_ports {q[*] vc_lo vc_hi dcc_hi[*] rst_n}]
set_input_delay 0 -clock clk_logic $async_inputs
set_false_path -from $async_inputs

# Register port
# The host drives reg_addr, reg_wdata and reg_we from its own flops on clk_logic, with up to 30%
# of the period for its clock-to-output and wiring, and at least 0.3 ns.
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -max [expr {0.3 * $period}] -clock clk_logic $register_inputs
set_input_delay -min 0.3 -clock clk_logic $register_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# Outputs
# The host captures reg_rdata on the next edge and keeps 30% of the period for wiring and setup.
# reg_rdata is a read multiplexer on reg_addr, so 40% remains for that path inside the block. The
# analog controls and status bits leave flops and get the same budget.
set_output_delay -max [expr {0.3 * $period}] -clock clk_logic [all_outputs]
set_output_delay -min 0 -clock clk_logic [all_outputs]
set_load 0.02 [all_outputs]
