###############################################################################
# Created by write_sdc
###############################################################################
current_design kahlevel_logic
create_clock -name ck2g -period 500.0000 [get_ports {ck2g}]
set_clock_uncertainty -setup 10.0000 ck2g
create_clock -name ck1g -period 1000.0000 [get_ports {ck1g}]
set_clock_latency -source -early 10.0000 [get_clocks {ck1g}]
set_input_delay 20.0000 -clock [get_clocks {ck1g}] -min -add_delay [get_ports {cmp_out}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
