# bench/pex.tcl -- Magic extraction with parasitics (R and C) of a routed
# benchmark's merged GDS, for ngspice.
#   BENCH_GDS=6_final.gds BENCH_TOP=top BENCH_OUT=dir magic -dnull -noconsole -rcfile $RC bench/pex.tcl
# The ports come from the GDS pin labels that ORFS writes (signal pins and the
# VDD/VSS power pins). Writes dir/TOP.pex.spice; prints "PEX ok R=n C=n ports"
# or "PEX fail why", then PEXDONE.
source [file join [file dirname [file normalize [info script]]] .. batik rcx.tcl]

proc main {} {
    set out [file normalize $::env(BENCH_OUT)]; set top $::env(BENCH_TOP)
    file mkdir $out; cd $out
    drc off
    gds read [file normalize $::env(BENCH_GDS)]
    load $top
    select top cell
    batik::rcx::run $out $out/$top.pex.spice
    if {![file exists $out/$top.pex.spice]} { error "no $top.pex.spice written" }
    set fh [open $out/$top.pex.spice]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    set nr [regexp -all -line {^R} $t]; set nc [regexp -all -line {^C} $t]
    if {![regexp -line "^\\.subckt $top (.*)\$" $t -> ports]} { error "no .subckt $top" }
    puts "PEX ok R=$nr C=$nc ports: $ports"
}
if {[catch main err]} { puts "PEX fail $err" }
puts PEXDONE
quit -noprompt
