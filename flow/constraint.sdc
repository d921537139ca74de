# CLOCK
create_clock -name clk -period 16.667 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CLOCK PIN
# The output budget counts from the edge at the clock pin. clk is given the slew
# of the clkbuf_4 that drives it in the testbenches, not the cell itself, whose
# delay would come before the pin. Into the 60 fF of the leaf clock buffers and
# their wire that slew is 0.36 ns at the slow corner and 0.14 ns at the fast one.
set_input_transition -max 0.36 [get_ports clk]
set_input_transition -min 0.10 [get_ports clk]

# DRIVERS AND LOADS
# Loads are the input capacitance of the core's kit buffers and inverters at the
# slow corner, plus 5 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {cmp rst_n pd trim_req trim_load trim_in[*]}]
set_load 0.028 [get_ports {dac_hi[8] dac_hi[7] dac_lo[8] dac_lo[7]}]
set_load 0.016 [get_ports {dac_hi[6] dac_hi[5] dac_hi[4] dac_hi[3] dac_hi[2] dac_hi[1]}]
set_load 0.016 [get_ports {dac_lo[6] dac_lo[5] dac_lo[4] dac_lo[3] dac_lo[2] dac_lo[1]}]
set_load 0.007 [get_ports {dac_hi[0] dac_lo[0] sample_en cmp_en short_en trim_sign trim_mag[*] trim_half}]
set_load 0.010 [get_ports {trim_code[*] dout[*] dvalid ready}]

# COMPARATOR
# The comparator is strobed on the falling edge and decides within 3 ns, and its
# latch holds the decision until the next strobe.
set_input_delay -clock clk -clock_fall -max 3.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# OUTPUTS
# Of the 2.3 ns from the clock edge to the bit-8 bottom plate, the core's kit
# buffers and drivers took 0.7 ns at slow_cold, and 0.1 ns is kept for the wire
# from the port to them, so every output must reach its port 1.5 ns after the
# clock pin's rising edge. The hold side only asks that nothing moves before it.
set output_budget 1.5
set_output_delay -clock clk -max [expr {16.667 - $output_budget}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# RESET
# rst_n asserts at any time and its release passes a two-flop synchroniser, so it
# has no hold or removal relation to clk. A one-period bound keeps the net
# buffered so that every register is in reset by the next edge.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 16.667 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# MODE INPUTS
# pd, trim_req, trim_load and trim_in change at any time and each enters the
# first flop of a two-flop synchroniser, so like rst_n they have no hold relation
# to clk. A one-period bound, as on rst_n, keeps the path from each pin to its
# first flop within a clock period.
set mode_inputs [get_ports {pd trim_req trim_load trim_in[*]}]
set_input_delay -clock clk 0.0 $mode_inputs
set_max_delay -ignore_clock_latency 16.667 -from $mode_inputs
set_false_path -hold -from $mode_inputs
