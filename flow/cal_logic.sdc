# Calibration logic on the receiver's 25 MHz clock
current_design cal_logic

# Clock
set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
# The comparator's output stage is about as strong as a buf_1. The clock and reset come from the
# chip's own logic through a buffer. Every output drives one inverter in the DAC or the comparator,
# about 3 fF, at the end of some 100 um of wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp]
set_load 0.02 [all_outputs]

# Comparator decision
# The comparator fires on the falling edge and its output latch holds the decision until the next
# falling edge, so cmp is timed from that edge. We give the decision and the latch half of the low
# phase.
set_input_delay -clock clk -clock_fall -max [expr {$clk_period / 4}] [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# Reset
# rst_n is asynchronous and reaches only the two synchroniser flops. Its release is bounded so that
# it is seen within one cycle, and the removal check is dropped because a release close to the edge
# is what the second flop is there for.
set_input_delay -clock clk -max [expr {$clk_period / 5}] [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Outputs
# The code and the swap must settle in the DAC and the front end before the comparator fires on the
# falling edge, so every output must be valid 10 ns after the rising edge.
set_output_delay -clock clk -max [expr {$clk_period * 3 / 4}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
