###############################################################################
# Created by write_sdc
###############################################################################
current_design adc_ctrl
create_clock -name clk -period 5.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 4.3000 -clock [get_clocks {clk}] -max -add_delay [get_ports {qs}]
set_output_delay 1.2000 -clock [get_clocks {clk}] -clock_fall -rise -max -add_delay [get_ports {dum}]
set_load -pin_load 0.0120 [get_ports {dum}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
