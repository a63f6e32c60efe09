# batik/rcx.tcl -- the one R+C extraction sequence, shared by the cell views
# (batik/pex.tcl) and the routed benchmarks (bench/pex.tcl), so both give
# ngspice the same kind of netlist. Run inside Magic with the cell loaded.
namespace eval batik::rcx {}

# Extract the loaded top cell into DIR (the .ext/.res.ext files stay there)
# and write FILE: ngspice format, hierarchy on, every R and C kept.
# (not named "extract": inside the namespace that would shadow Magic's command)
proc batik::rcx::run {dir file} {
    set here [pwd]
    cd $dir
    set rc [catch {
        extract path $dir
        extract do resistance
        extract all
        extresist all
        ext2spice format ngspice
        ext2spice hierarchy on
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice extresist on
        ext2spice -o $file
    } err]
    cd $here
    if {$rc} { error $err }
}
