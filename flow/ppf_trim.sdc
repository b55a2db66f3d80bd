current_design ppf_trim

# CLOCKS
# sclk runs at 10 MHz, as from an SPI host.
set sclk_period 100.0
create_clock -name sclk -period $sclk_period [get_ports sclk]

# The word is taken on the rising edge of cs_n, modelled as a clock at half the sclk rate. It rises
# half an sclk period after the last rising sclk edge of a frame and falls half a period before
# the first, which are the host's select hold and setup times.
create_clock -name cs_load -period [expr {2 * $sclk_period}] \
    -waveform [list [expr {0.5 * $sclk_period}] [expr {1.5 * $sclk_period}]] [get_ports cs_n]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each code line carries its trim switch's gate, on, at the fast corner (the largest), and the
# line's wiring in the extracted bias, in pF. The route from the register to the bias is not
# drawn yet and comes on top.
set code_loads {0.1829 0.0798 0.0408 0.0212 0.0114}
foreach bit {0 1 2 3 4} {
    set_load [lindex $code_loads $bit] [get_ports "code\[$bit\]"]
}

# The mode line carries the mode switches' gates and their wiring in the extracted bias (15.3 fF at
# most over the corners, charge a swing), in pF. The route from the register is not drawn yet.
set mode_load 0.016
set_load $mode_load [get_ports mode]

# The host changes sdi on the falling sclk edge.
set_input_delay -clock sclk -clock_fall -max 10.0 [get_ports sdi]
set_input_delay -clock sclk -clock_fall -min 0.0 [get_ports sdi]

# rst_n moves only while cs_n is high and sclk is idle, 10 to 30 ns after cs_n rises. This bounds
# its recovery and removal at every register without a synchroniser.
set_input_delay -clock cs_load -max 30.0 [get_ports rst_n]
set_input_delay -clock cs_load -min 10.0 [get_ports rst_n]

# The mode and code set static bias switches and only have to settle within the frame that follows.
set_output_delay -clock cs_load -max 20.0 [get_ports {mode code[*]}]
set_output_delay -clock cs_load -min 0.0 [get_ports {mode code[*]}]
