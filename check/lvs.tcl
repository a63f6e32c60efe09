# check/lvs.tcl -- Magic extraction for LVS of many cells in ONE Magic process.
#   BATIK_CELLS="a/x.mag b/y.mag" BATIK_OUT=dir \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc check/lvs.tcl
# Writes dir/NAME.ext and dir/NAME.spice (ext2spice lvs: no parasitics) and
# prints "EXTRACT NAME ok|fail msg"; ends with "EXTRACTDONE".
# `extract path DIR` keeps the .ext out of the cell's own directory; ext2spice
# then runs with DIR as the working directory (ext2spice -p failed).
proc env {k d} { expr {[info exists ::env($k)] && $::env($k) ne "" ? $::env($k) : $d} }
set outdir [file normalize [env BATIK_OUT [pwd]]]
file mkdir $outdir
cd $outdir
drc off
foreach f [env BATIK_CELLS ""] {
    set f [file normalize $f]
    set n [file rootname [file tail $f]]
    addpath [file dirname $f]
    file delete -force $outdir/$n.ext $outdir/$n.spice
    if {[catch {
        load $n
        select top cell
        extract path $outdir
        extract all
        ext2spice lvs
        ext2spice -o $outdir/$n.spice
    } err]} {
        puts "EXTRACT $n fail $err"
    } elseif {![file exists $outdir/$n.spice]} {
        puts "EXTRACT $n fail no $n.spice"
    } else {
        puts "EXTRACT $n ok"
    }
}
puts EXTRACTDONE
quit -noprompt
