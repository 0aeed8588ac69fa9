current_design sleep_sequencer

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs come from the processor's registers through its own top-level wiring, so they
# are driven by a small buffer and arrive between 0.5 and 4 ns after the edge.
set inputs [list [get_ports rst_n] [get_ports sleep] [get_ports ce] [get_ports we]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs

# rd_req and wr_req feed the access registers (dfrtp_1) beside the sequencer and swon the
# sleep driver's first inverter, about 5 fF of gate each with its wire. ready leaves the
# macro for a processor register, so it gets a longer wire and the larger budget. The
# receivers share this clock with no useful skew, so the hold budget is zero.
set_load 0.01 [get_ports {rd_req wr_req swon}]
set_load 0.03 [get_ports ready]
set_output_delay -clock clk -max 2.0 [get_ports {rd_req wr_req swon}]
set_output_delay -clock clk -max 3.0 [get_ports ready]
set_output_delay -clock clk -min 0.0 [all_outputs]

# READY falls after a falling edge only when a reset edge has cancelled a wake taken at the
# falling edge before it, and RST_N then holds both requests low, so from the falling edge only
# its rise is timed. The rise has half a period less the 3 ns budget.
set_false_path -fall_from [get_clocks clk] -fall_to [get_ports ready]
