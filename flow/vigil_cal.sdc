# vigil_cal at 200 MHz
set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_clock_transition 0.15 [get_clocks clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Each output drives a DAC switch driver or the clock gate's GATE pin, and
# 20 fF covers that input and the wire into the core.
set_load 0.02 [all_outputs]

# dec is launched by a flop on the falling edge of the same clock, so it
# arrives half a period after the rising edge plus that flop's clock-to-Q.
set_input_delay -clock clk -clock_fall -max 0.6 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.1 [get_ports dec]

# The clock gate's latch takes CAL in the low phase and the DAC must settle
# before the next decision, so every output gets half a period.
set_output_delay -clock clk -max [expr {$period / 2}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n asserts asynchronously and its release is resynchronised by the
# two-flop synchroniser, so it keeps only a bound on its delay and no hold check.
set_max_delay -ignore_clock_latency 2.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
