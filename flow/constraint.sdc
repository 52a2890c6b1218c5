# The decimator runs on DCLK = CLK inverted, 5 MHz (200 ns). Its inputs come from the comparator
# and the chip's timing controller on the same clock; 20% of the period is given to each side.
current_design decimator
set clk_period 200.0
set clk_io_pct 0.2
create_clock -name dclk -period $clk_period [get_ports clk]
set_input_delay  [expr $clk_period * $clk_io_pct] -clock dclk [all_inputs -no_clocks]
set_output_delay [expr $clk_period * $clk_io_pct] -clock dclk [all_outputs]
# On-chip variation: 5% early and late on cells and nets (the specification's derate).
set_timing_derate -early 0.95
set_timing_derate -late 1.05
