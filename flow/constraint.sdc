create_clock -name CLK -period 10 [get_ports CLK]

# A 49/51 clock moves the falling edge by 0.1 ns, which every half-clock path loses.
set_clock_uncertainty -setup 0.1 [get_clocks CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# RST_N is released at any time and the synchroniser (arm, run) takes the
# release, so its recovery is not timed against CLK. One period bounds its wire.
set_input_delay 0 -clock CLK [get_ports RST_N]
set_max_delay 10 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# TM is quasi-static and read only at a window boundary, on the falling edge.
# It is taken to change on the rising edge, from logic on the same clock, with
# 1 ns for that logic's clock-to-output and wire.
set_input_delay 1 -max -clock CLK [get_ports {TM[*]}]
set_input_delay 0 -min -clock CLK [get_ports {TM[*]}]

# OUTPUTS
# Each output drives one flip-flop input in retime (about 2 fF) and its wire.
set_load 0.005 [all_outputs]

set i_controls [get_ports {TAPI[*] SELI RDI RSTI}]
set q_controls [get_ports {TAPQ[*] SELQ RDQ RSTQ}]

# retime takes the I controls into flip-flops on the rising edge, half a clock
# after the sequencer launches them. 0.5 ns ahead of that edge covers retime's
# clock pair and its setup, and 0.3 ns after it its hold.
set_output_delay 0.5 -max -clock CLK $i_controls
set_output_delay -0.3 -min -clock CLK $i_controls

# The Q flip-flops take theirs on the falling edge.
set_output_delay 0.5 -max -clock CLK -clock_fall $q_controls
set_output_delay -0.3 -min -clock CLK -clock_fall $q_controls
