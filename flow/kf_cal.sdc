# ---------------------------------------------------------------------------
# kf_cal.sdc  constraints of the calibration logic
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name clk -period 1000.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# ---------------------------------------------------------------------------
# Derates, drive and load
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]
set_load 0.020 [all_outputs]
set_max_transition 1.5 [current_design]

# ---------------------------------------------------------------------------
# Asynchronous inputs
# ---------------------------------------------------------------------------

# en and cmp take clk as a reference only so that their paths are timed at
# all. The exceptions below set their real bounds.
set_input_delay 0.0 -clock clk [get_ports {en cmp}]

# cmp has no relation to clk and is sampled by cmp_meta_q, whose clock edge
# ends the ramp. Its path is held to 10 ns, under 0.1 LSB of ramp time, so
# the sampling instant stays that of the clock. Hold has no meaning for it.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]

# en clears the reset synchroniser and gates every output. Its release is
# taken up by the synchroniser, so only its delay is bounded.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

# The ramp runs from the ramp_rst edge to the cmp_meta_q edge 16 cycles
# later, so every output must follow its clock edge at the port within
# 10 ns, clock tree included.
set_output_delay 0.0 -clock clk [all_outputs]
set_max_delay 10.0 -to [all_outputs]
