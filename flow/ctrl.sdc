# Times in ps and loads in fF, the units of the ASAP7 libraries.
current_design ctrl

# CLOCKS
create_clock -name clk_ref -period 4000 [get_ports clk_ref]

# FB is the divider's output. Its fastest is the ring's top (4.96 GHz at ff, band 31, VCTRL 0.45 V)
# over the smallest N of 6, 827 MHz. VCTRL can rise past the window to REG1's 0.60 V, about 9% more
# at 0.6 per volt, so we time FB at 1 GHz.
create_clock -name fb -period 1000 [get_ports fb]

set_clock_uncertainty -setup 25 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set register_inputs [get_ports {addr[*] wdata[*] we}]
set register_outputs [get_ports {rdata[*] lock lol}]
set analog_outputs [get_ports {band[*] trim[*] n[*] fs en pfd_en pre_en pre_sel[*] clk_en}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 3 $register_outputs
set_load 6 $analog_outputs

# REGISTER PORT
# The host's registers sit on the same reference, so 1600 ps (40%) is left for its clock-to-output
# and wires, and 1600 ps for its setup on rdata. 60 ps is its fastest clock-to-output.
set_input_delay -clock clk_ref -max 1600 $register_inputs
set_input_delay -clock clk_ref -min 60 $register_inputs
set_output_delay -clock clk_ref -max 1600 $register_outputs
set_output_delay -clock clk_ref -min 0 $register_outputs

# ANALOG CONTROLS
# 1000 ps for the wires and the input stages of the analog blocks. They have no capture clock,
# so the hold budget is zero.
set_output_delay -clock clk_ref -max 1000 $analog_outputs
set_output_delay -clock clk_ref -min 0 $analog_outputs

# ASYNCHRONOUS INPUTS
# LDW and the reset's assertion come at any time. Each is taken through a two-flop synchroniser,
# so it gets a bound of a quarter of the reference period and no hold check.
set async_inputs [get_ports {ldw rst_n}]
set_input_delay -clock clk_ref 0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 1000
set_false_path -hold -from $async_inputs

# CROSSINGS
# Every crossing is a Gray count or a level into a two-flop synchroniser. One FB period keeps the
# bits of a Gray count within one step of each other at the first stage, and latency is ignored
# because the two clocks are unrelated.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref] 1000
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fb] 1000
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb]

# The watchdog's alarm and cut gate CLK_EN, LOCK, LOL and PFD_EN directly. That path gets one FB
# period on top of the port's own 1000 ps budget.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_ports {clk_en lock lol pfd_en}] 2000
