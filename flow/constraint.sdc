# cal_sar at 100 MHz beside the analog blocks

# The platform reads ABC's delay target from a line "set clk_period", so the period keeps that name.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# port budgets, a quarter of the period each way
set inputs [get_ports {grows rst_n wide}]
set_input_delay -clock clk -max [expr {0.25 * $clk_period}] $inputs

# grows moves no sooner than the comparator decides, at least 495 ps after its own clock at fast_cold over
# 8 mismatch samples (the comparator's offset record, make offset), and that clock lags clk through the
# gate and its driver. We keep 0.40 ns, about 20 % under the fastest sample.
set_input_delay -clock clk -min 0.40 [get_ports grows]

# rst_n is asynchronous to clk. Only the synchroniser's first stage can see its release near an edge,
# because run holds every other register for two more cycles, so this budget is nominal.
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# wide is a static pin, and it is read only on the lock edge, so its budget is nominal too.
set_input_delay -clock clk -min 0.5 [get_ports wide]

# logic_clk_en goes to the top level's clock gate, whose latch closes on the rising edge of clk, so it takes
# the same budget as the other outputs.
set_output_delay -clock clk -max [expr {0.25 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The falling edge of rst_n clears every register without the clock, so only its release is timed
# (recovery and removal at each register).
set_false_path -fall_from [get_ports rst_n]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
