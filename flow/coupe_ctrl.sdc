# Controller constraints

set period 13.333
create_clock -name clk_logic -period $period [get_ports clk_logic]
set_clock_uncertainty -setup 0.25 [get_clocks clk_logic]
set_clock_uncertainty -hold 0.05 [get_clocks clk_logic]

# Derate every cell and net by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs
# q, q8_early, q8_late, vc_lo, vc_hi and dcc_hi come from the analog blocks with no relation to
# clk_logic and land only on the first stage of a two-flop synchroniser. rst_n asserts
# asynchronously and is released through the reset synchroniser, whose output is timed by the
# recovery and removal checks.
set async_inputs [get_ports {q[*] q8_early q8_late vc_lo vc_hi dcc_hi[*] rst_n}]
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

# Output loads
# Gate from bench/loads.sp, wire from the line's extraction (band) or the deck's estimate
set_load 0.02 [get_ports {lock lol range_low range_high lock_fail reg_rdata[*]}]

# bank switches along the line
set_load 0.087 [get_ports {band[0]}]
set_load 0.116 [get_ports {band[1]}]
set_load 0.167 [get_ports {band[2]}]

# detector and pump
set_load 0.055 [get_ports pfd_en]
set_load 0.038 [get_ports pre_hi]
set_load 0.039 [get_ports pre_lo]

# interpolator codes, one lane each
set_load 0.056 [get_ports {code0[0] code1[0] code2[0] code3[0]}]
set_load 0.057 [get_ports {code0[1] code1[1] code2[1] code3[1]}]
set_load 0.059 [get_ports {code0[2] code1[2] code2[2] code3[2]}]
set_load 0.062 [get_ports {code0[3] code1[3] code2[3] code3[3]}]
set_load 0.056 [get_ports {code0[4] code1[4] code2[4] code3[4]}]
set_load 0.057 [get_ports {code0[5] code1[5] code2[5] code3[5]}]

# duty trims, one buffer each
set_load 0.052 [get_ports {trim0[*] trim1[*] trim2[*] trim3[*]}]
