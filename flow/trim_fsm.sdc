# trim_fsm at 50 kHz
current_design trim_fsm

set period 20000.0
create_clock -name clk -period $period [get_ports clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# latch decision
# The latch decides on the falling edge of clk and then holds cmp through its precharge, so cmp
# moves between 10 and 12 us after a rising edge.
set_input_delay {*}$outside -max 12000.0 [get_ports cmp]
set_input_delay {*}$outside -min 10000.0 [get_ports cmp]

# reset
# rst_n is released at any phase of clk into a two-flop synchroniser, so its removal is not checked
# and its recovery only bounds the wire.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 2000.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DAC code, hold and done
# The stage and DAC settle for most of a half period before the latch decides, so the outputs
# may take 1 us after the edge.
set outputs [get_ports {code[*] hold done}]
set_output_delay {*}$outside -max [expr {$period - 1000.0}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# latch clock
# latch_clk is clk gated by running, and it rises on the falling edge of clk. Its budget counts from
# that edge, so running must settle 1 us before clk falls. Nothing captures latch_clk, and the code
# it decides on settled 10 us before, so its edge may lead the registers' clock by up to 1 us.
set_output_delay {*}$outside -clock_fall -max [expr {$period / 2 - 1000.0}] [get_ports latch_clk]
set_output_delay {*}$outside -clock_fall -min 1000.0 [get_ports latch_clk]
