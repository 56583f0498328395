# ----------------------------------------------------------------------------
# constraint.sdc    timing of the trim logic at 40 MHz
# ----------------------------------------------------------------------------

current_design cal_top

set clock_period 25.0
set io_fraction  0.2

create_clock -name clk -period $clock_period [get_ports clk]

# comparator and analog pins
set_input_delay  [expr {$clock_period * $io_fraction}] -clock clk [get_ports q]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]

# rst_n and start enter through their own two-stage synchronisers
set_false_path -from [get_ports {rst_n start}]

# 5 % on every delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
