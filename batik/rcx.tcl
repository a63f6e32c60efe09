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
        # twice: in a fresh Magic process (8.3.629 here) the first extresist
        # leaves out every net without a label ("Nets extracted: 8" of 12 on
        # dmlxor2b_1) and only a second extract + extresist covers them all;
        # once a process has run it, one pass does (tests/test_views.sh)
        extract all
        extresist all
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
