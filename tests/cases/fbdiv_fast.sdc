# fbdiv constraints with a clock just faster than the min_period of DIV2T_X1, the
# first stage, at the slow corner (0.341 ns in the committed Liberty)

current_design fbdiv

set clk_period 0.33
set io_delay 0.4

# Define input clock
create_clock -name clk_in -period $clk_period [get_ports clk_in]

# Derive divided clocks
set master clk_in
for {set i 0} {$i < 4} {incr i} {
  create_generated_clock -name div_stage$i -master_clock $master \
    -source [get_pins u_stage$i/CLK] -divide_by 2 [get_pins u_stage$i/Q]
  set master div_stage$i
}

# Enable changes only while clk_in is low, so that the AND gate passes no
# runt pulse: launch it from the falling edge.
set_input_delay $io_delay -clock clk_in -clock_fall [get_ports en]

# Constrain reset and outputs
set_input_delay $io_delay -clock clk_in [get_ports rst_n]
set_output_delay $io_delay -clock clk_in [get_ports {div_out div_raw}]

# The raw output is the last divided clock, which trails clk_in by the whole
# ripple of the chain: leave it untimed and take div_out for timed logic.
set_false_path -to [get_ports div_raw]
