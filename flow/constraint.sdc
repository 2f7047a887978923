# Decimator constraints
current_design sinc3

set period 3906
create_clock -name clk -period $period [get_ports clk]

# On-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Modulator bit
# DOUT settles within 1 us after CLK rises and is captured on the falling edge.
set_input_delay -max 1000 -clock clk [get_ports dout]
set_input_delay -min 0 -clock clk [get_ports dout]

# Host side, registered on CLK rising
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports reset]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {data[*] valid}]
