# CLOCK
# Four clock cycles a conversion, 64 MHz at 16 MS/s.
set period 15.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Track as the sampler sees it: high from edge 1 to edge 3 (one clock period) and low
# until edge 9. Its latency is the clock-to-track delay through the register and the
# output buffer, which counts against the conversion result below, so the port has no
# output delay of its own.
create_generated_clock -name track -source [get_ports clk] -edges {1 3 9} [get_ports track]

# The top phase bit rises two edges after track falls and falls at the edge that starts
# the next track window, where it clocks the register that marks the first conversion.
create_generated_clock -name phase_top -source [get_ports clk] -edges {5 9 13} \
  [get_pins {phase\[1\]$_DFF_PN0_/Q}]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Track drives the clock buffers of both samplers (2.9 fF each), the sequencer's track
# inverter with its drawn lane (10.6 fF in the extracted cell) and 15 fF of wire, from
# the charge that each takes on a rising edge at tt.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n dp[*] dn[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.032 [get_ports track]
set_load 0.010 [get_ports {code[*] eoc timeout}]

# CONVERSION RESULT
# dp/dn settle at most 45 ns after track falls (the conversion time of the
# specification) and are read at the edge three cycles after the one that ends track.
# They clear when track rises again at that same edge, so the hold check counts from
# the rising edge of track plus the sequencer's clear delay. The first dp/dn fell
# 0.474 ns after track rose at the sequencer's port (vdd/2 to vdd/2), whole converter
# with the extracted sequencer at ff, 1.89 V, -40 C (0.505 ns at 105 C); the early
# derate of 5 % makes that 0.45 ns.
set result [get_ports {dp[*] dn[*]}]
set_input_delay -clock track -clock_fall -max 45.0 $result
set_input_delay -clock track -min 0.45 -add_delay $result
set_multicycle_path -setup 3 -from $result
set_multicycle_path -hold -end 2 -from $result

# HOST SIDE
# rst_n comes from a reset synchroniser on clk, and the code, eoc and timeout are read
# by registers on clk, each with 40 % of the period outside the control.
set outside [expr {0.4 * $period}]
set_input_delay -clock clk -max $outside [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_output_delay -clock clk -max $outside [get_ports {code[*] eoc timeout}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] eoc timeout}]
