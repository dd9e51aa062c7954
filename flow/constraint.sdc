# Sequencer at 24 MHz
source /opt/signoff/sdc.tcl

set clk_period 41.667
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator decisions and DAC codes, a fifth of the period each way
set decisions [get_ports {c_hi c_mid c_lo}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $decisions
set_input_delay {*}$outside -min 0.0 $decisions
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n and pd clear every register at once and their release passes two synchroniser stages,
# so they keep a bound on the way to the clear pins but no hold check
set asynchronous [get_ports {rst_n pd}]
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
