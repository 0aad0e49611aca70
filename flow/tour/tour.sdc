# ----------------------------------------------------------------------------
# tour.sdc  the tour block's clock and its port delays
# ----------------------------------------------------------------------------
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay  2.0 -clock clk [get_ports din*]
set_output_delay 2.0 -clock clk [get_ports {dout* parity}]
