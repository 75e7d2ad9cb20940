# sar_cal at the 20 MHz calibration clock
set period 50.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and load at the macro boundary
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# synchronous ports
# start comes from a register on clk and cmp settles a whole trial ahead of
# its sampling edge, so both take 20% of the period at the latest and
# nothing at the earliest.
set sync_inputs [get_ports {start cmp}]
set_input_delay -clock clk -max $io_delay $sync_inputs
set_input_delay -clock clk -min 0.0 $sync_inputs
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# asynchronous inputs
# en enters the two-flop synchroniser and rst_n clears every register. Both
# change with no relation to clk, so they get a bound on the wire instead of
# a hold check.
set async_inputs [get_ports {rst_n en}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
