# bench/bench.sdc -- the benchmark circuits are simulated, not timed: one
# virtual clock so that the flow's timing steps have a reference.
create_clock -name vclk -period 10.0
set_input_delay  0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
