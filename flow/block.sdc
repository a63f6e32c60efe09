# flow/block.sdc -- batik_pcu: one clock; the DML clock nets are tied (static mode).
# Every value comes from spec/batik.tcl (spec sdc, derate, limits). ORFS copies
# this file into its results directory before reading it, so the spec is found
# through BATIK_SPEC (exported by flow/config.mk), else beside this file.
if {[info exists ::env(BATIK_SPEC)] && $::env(BATIK_SPEC) ne ""} {
    source $::env(BATIK_SPEC)
} else {
    source [file join [file dirname [file normalize [info script]]] .. spec batik.tcl]
}
current_design batik_pcu
set batik_clk [get_ports [spec sdc clock_port]]
create_clock -name clk -period [spec sdc clock_period] $batik_clk
set_input_delay  [spec sdc input_delay]  -clock clk [all_inputs -no_clocks]
set_output_delay [spec sdc output_delay] -clock clk [all_outputs]
# every input, the clock port too: its slew enters the propagated clock tree
# (an ideal 0 ns edge at the clock pin would be optimistic)
set_input_transition [spec sdc input_transition] [all_inputs]
set_load [spec sdc output_load] [all_outputs]
# late (setup) and early (hold) derates on cell and net delays, data and clock paths
set_timing_derate -late  -cell_delay [spec derate late]
set_timing_derate -late  -net_delay  [spec derate late]
set_timing_derate -early -cell_delay [spec derate early]
set_timing_derate -early -net_delay  [spec derate early]
set_max_transition  [spec limits max_transition]  [current_design]
set_max_capacitance [spec limits max_capacitance] [current_design]
set_max_fanout      [spec limits max_fanout]      [current_design]
