# bench/vs_hd_ext.tcl -- the one extraction of bench/vs_hd.tcl, run inside
# Magic batch mode for a batik cell and for an hd cell alike:
#
#   VSHD_GDS=file.gds VSHD_CELL=name VSHD_OUT=dir \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc bench/vs_hd_ext.tcl
#
# Reads the GDS (a batik cell's own build/cells/C/batik__C.gds, or the kit's
# sky130_fd_sc_hd.gds, of which only VSHD_CELL is extracted), extracts the
# cell with capacitance only (no resistance: extract all, ext2spice with
# cthresh 0 and rthresh 0, flat, ngspice format) and writes dir/NAME.ext.spice.
# The .ext file stays in dir. Prints "VSHDEXT ok NAME" or "VSHDEXT fail why".
# The layout is only read: nothing is written back to a GDS or .mag file.
proc vshd_main {} {
    set gds [file normalize $::env(VSHD_GDS)]
    set cell $::env(VSHD_CELL)
    set out [file normalize $::env(VSHD_OUT)]
    file mkdir $out
    cd $out
    if {![file exists $gds]} { error "no GDS $gds" }
    drc off
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { error "$gds holds no cell $cell" }
    load $cell
    if {[cellname list self] ne $cell} { error "loaded [cellname list self], not $cell" }
    select top cell
    extract path $out
    extract all
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice rthresh 0
    set f [file join $out $cell.ext.spice]
    file delete -force $f
    ext2spice -o $f
    if {![file exists $f]} { error "ext2spice wrote no $f" }
    puts "VSHDEXT ok $cell"
}
if {[catch vshd_main err]} { puts "VSHDEXT fail $err" }
quit -noprompt
