# flow/lvs_netgen.tcl -- netgen script: extracted block vs powered netlist.
#   netgen -batch source flow/lvs_netgen.tcl   with env
#   BATIK_LAYOUT (Magic spice) BATIK_PWRV (write_verilog -include_pwr_gnd)
#   BATIK_SPICE (cell schematics: kit hd spice + cells/*.spice) BATIK_TOP
#   BATIK_REPORT (text report; netgen writes the JSON beside it)
set top $::env(BATIK_TOP)
set c1 [readnet spice $::env(BATIK_LAYOUT)]
set c2 -1
foreach f $::env(BATIK_SPICE) {
    if {$c2 < 0} { set c2 [readnet spice $f] } else { readnet spice $f $c2 }
}
readnet verilog $::env(BATIK_PWRV) $c2
lvs "$c1 $top" "$c2 $top" $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $::env(BATIK_REPORT) -json
