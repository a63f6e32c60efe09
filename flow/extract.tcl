# flow/extract.tcl -- Magic extraction of a merged block GDS for LVS.
#   BATIK_GDS=x.gds BATIK_TOP=top BATIK_OUT=dir magic -dnull -noconsole -rcfile $RC flow/extract.tcl
# The power nets come from the GDS pin labels (VDD, VSS on met5, written by
# ORFS from the PDN pins) and are checked to be present as ports; every
# label-less fragment would show up as an extra net in netgen.
# Writes dir/TOP.spice (ext2spice lvs); prints EXTRACT ok|fail, EXTRACTDONE.
proc main {} {
    set out [file normalize $::env(BATIK_OUT)]; set top $::env(BATIK_TOP)
    file mkdir $out; cd $out
    drc off
    gds read [file normalize $::env(BATIK_GDS)]
    load $top
    select top cell
    set ports {}
    set p [port first]
    while {$p ne "" && $p != -1 && [llength $ports] < 100000} {
        lappend ports [port $p name]; set p [port $p next]
    }
    foreach pw {VDD VSS} {
        if {[lsearch -exact $ports $pw] < 0} { error "no $pw port label in the GDS" }
    }
    extract path $out
    # LVS needs no parasitics; coupling capacitance dominates the run time
    extract no coupling
    extract no capacitance
    extract all
    ext2spice lvs
    ext2spice -o $out/$top.spice
    if {![file exists $out/$top.spice]} { error "no $top.spice written" }
    puts "EXTRACT ok [llength $ports] ports"
}
if {[catch main err]} { puts "EXTRACT fail $err" }
puts EXTRACTDONE
quit -noprompt
