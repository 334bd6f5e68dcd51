current_design sar_control

# CLOCK
create_clock -name CLK -period 25.0 [get_ports CLK]
set_input_transition 0.2 [get_ports CLK]

# DRIVERS AND LOADS
# DECISION comes from the comparator's NAND S-R latch (1 um devices), about a kit nand2_1.
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports DECISION]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {RST_N PD}]

# A DOWN line carries 11.5 um of driver gate and 3.8 um of inverter gate in the two arrays
# (24 fF at the kit inverter's 1.54 fF/um) and 20 fF of route, taken at index 6 for all.
set dac_lines [get_ports {DOWN_P[*] DOWN_N[*]}]
set_load 0.045 $dac_lines
# SAMPLE: 0.9 um of phase generator input gate and 5 fF of route
set_load 0.007 [get_ports SAMPLE]
# CMP_EN: 3.5 um of clock buffer gate and 5 fF of route
set_load 0.011 [get_ports CMP_EN]
# DOUT and VALID go to the chip's logic, taken as two kit flip-flop inputs and 50 um of route.
set_load 0.015 [get_ports {DOUT[*] VALID}]

# COMPARATOR DECISION
# The comparator decides on the falling edge and its decision time at 1 mV is at most 2.5 ns.
# The latch output cannot move before that edge, so the early arrival is the edge itself.
set_input_delay -max 2.5 -clock CLK -clock_fall [get_ports DECISION]
set_input_delay -min 0.0 -clock CLK -clock_fall [get_ports DECISION]

# RESET AND POWER-DOWN
# RST_N and PD come from outside the clock domain and clear the control asynchronously. Their
# release is re-timed by the two-flop synchroniser, so they get no clock relation and no hold
# check. The path is still bounded, because the comparator forces DECISION low as soon as PD
# rises and a slow clear would widen the window in which a forced bit is registered. Only the
# release edge is checked (recovery), and the assertion passes the same cells.
set async_inputs [get_ports {RST_N PD}]
# The input delay only gives the ports a clock, and the bound below replaces its checks.
set_input_delay 0.0 -clock CLK $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ANALOG OUTPUTS
# The DAC is given 11 ns to settle before the falling edge at which the comparator decides
# (9 bits at a 1.2 ns time constant take 7.5 ns). SAMPLE passes the phase generator first,
# about 1.4 ns to DRIVE at slow_cold, which fits in the difference. CMP_EN is gated on the
# opposite phase in the clock buffer and needs less, but shares the bound.
set analog_outputs [get_ports {SAMPLE CMP_EN DOWN_P[*] DOWN_N[*]}]
set_output_delay -max 11.0 -clock CLK -clock_fall $analog_outputs
set_output_delay -min 0.0 -clock CLK -clock_fall $analog_outputs

# CODE OUTPUTS
# The chip's logic registers DOUT and VALID on the next rising edge, and keeps half the cycle
# for its own route and setup.
set code_outputs [get_ports {DOUT[*] VALID}]
set_output_delay -max 12.5 -clock CLK $code_outputs
set_output_delay -min 0.0 -clock CLK $code_outputs
