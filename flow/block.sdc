# flow/block.sdc -- batik_pcu: one clock; the DML clock nets are tied (static mode).
current_design batik_pcu
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay  2.0 -clock clk [get_ports {a[*] b[*]}]
set_output_delay 2.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
