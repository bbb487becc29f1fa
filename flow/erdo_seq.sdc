# Erdo sequencer constraints

current_design erdo_seq

# 32.768 kHz
set period 30517.578
create_clock -name clk -period $period [get_ports clk]

# ripple stages of the count, each clocked by the falling edge of the one below
proc erdo_driver {net} {
  return [get_pins -of_objects [get_nets $net] -filter "direction == output"]
}
create_generated_clock -name count0 -source [get_ports clk] -divide_by 2 [erdo_driver count0]
create_generated_clock -name count1 -source [erdo_driver count0] -master_clock count0 \
  -edges {2 4 6} [erdo_driver count1]
create_generated_clock -name count2 -source [erdo_driver count1] -master_clock count1 \
  -edges {2 4 6} [erdo_driver count2]

# ports
# CLK and PD come through the macro's kit input buffers, and each output
# drives a kit buffer to the analog side.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# PD is asynchronous, and the macro's timing asks only that it is not released
# within 5 ns of a rising clk edge. These delays place that window, so the
# recovery and removal checks of every flop bound it.
set_input_delay -clock clk -max [expr {$period - 5.0}] [get_ports pd]
set_input_delay -clock clk -min 5.0 [get_ports pd]

# The switches need their edges within a few microseconds, far above any path here.
set_output_delay -clock clk -max 1000.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# PD drives the outputs without a clock (EN rises as PD falls, the rest are
# cleared), so those paths are not timed against clk.
set_false_path -from [get_ports pd] -to [all_outputs]

# The falling-edge copies are cleared by PD and copy flops that PD clears as
# well, so a release next to a falling edge leaves them low either way. Only
# the rising-edge flops keep their recovery and removal checks.
set_false_path -from [get_ports pd] -to [all_registers -fall_clock clk -async_pins]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
