# Sequencer constraints

set clk16_period 62.5
set ck_mon_period [expr {1000.0 / 54.24}]

# Clocks
create_clock -name clk16 -period $clk16_period [get_ports clk16]
create_generated_clock -name clk16_gated -combinational \
    -source [get_ports clk16] [get_pins clock_gate/GCLK]

# ck_mon is the RF clock divided by 16 in clock_gen. The ck_mon divider counts
# on ck_mon gated by pd_sync, which synthesis maps to an OR gate ahead of
# falling-edge flops, so its clock is put on that gate's output.
create_clock -name ck_mon -period $ck_mon_period [get_ports ck_mon]
set monitor_net [get_nets -of_objects [get_pins monitor_count*/CLK_N]]
set monitor_pin [get_pins -of_objects $monitor_net -filter "direction == output"]
create_generated_clock -name monitor_clock -combinational \
    -source [get_ports ck_mon] $monitor_pin

# The counter's top bit reaches the clk16 side only through the two-flop
# synchroniser, and pd_sync gates and resets the counter without regard to
# ck_mon, so the two groups are not timed against each other.
set_clock_groups -asynchronous \
    -group {clk16 clk16_gated} -group {ck_mon monitor_clock}

# Inputs and outputs
# pd sets the synchroniser flops directly and is released through them.
set_input_delay 0 -clock clk16 [get_ports pd]
set_false_path -from [get_ports pd]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_output_delay [expr {0.2 * $clk16_period}] -clock clk16 [all_outputs]
set_load 0.02 [all_outputs]
