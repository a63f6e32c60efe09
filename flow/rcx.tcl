# flow/rcx.tcl -- OpenRCX extraction of the routed block at one RC corner.
#   BATIK_ODB=6_final.odb BATIK_RC=nom BATIK_SPEF=6_final.nom.spef \
#   [BATIK_SPEC=spec/batik.tcl] openroad -no_splash -exit flow/rcx.tcl
# The rules file is spec(rc BATIK_RC), one of the kit's OpenRCX rules in
# $PDK_ROOT/sky130A/libs.tech/openlane/. Wire resistance and capacitance both
# come from that file (no -lef_res), so the max corner has max R and max C.
# flow/run.sh runs it once per RC corner that a CI corner names
# (spec(corner C rc)); flow/sta.tcl then times corner C on that SPEF.
# Prints  RCX rc RC rules FILE spef FILE  before, and  RCX ok RC nets N  after.
if {[info exists ::env(BATIK_SPEC)] && $::env(BATIK_SPEC) ne ""} {
    source $::env(BATIK_SPEC)
} else {
    source [file join [file dirname [file normalize [info script]]] .. spec batik.tcl]
}
set rc $::env(BATIK_RC)
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set rules [file join $pdk sky130A libs.tech openlane [spec rc $rc]]
if {![file readable $rules]} { puts "RCX FAIL $rc no rules file $rules"; exit 1 }
puts "RCX rc $rc rules $rules spef $::env(BATIK_SPEF) odb $::env(BATIK_ODB)"
read_db $::env(BATIK_ODB)
define_process_corner -ext_model_index 0 $rc
extract_parasitics -ext_model_file $rules
write_spef $::env(BATIK_SPEF)
set n 0
set fh [open $::env(BATIK_SPEF)]
while {[gets $fh line] >= 0} { if {[string match {\*D_NET *} $line]} { incr n } }
close $fh
if {$n == 0} { puts "RCX FAIL $rc no *D_NET in $::env(BATIK_SPEF)"; exit 1 }
puts "RCX ok $rc nets $n"
