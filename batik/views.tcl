# batik/views.tcl -- writes the views of the current Magic cell.
#
#   batik::views::write_mag_gds NAME DIR  -> list of files written
#
# Files are written under temporary names in DIR and renamed at the end, so
# a failed build never leaves partial outputs (nor touches older ones).
# DIR/NAME.mag and DIR/NAME.gds, NAME = the .subckt name (batik__CELL), which
# is also the Magic and GDS cell name, so LVS names match.
# Magic shadows Tcl's array/clock with its own commands; use the originals.
if {[info commands ::tcl_array] ne ""} { interp alias {} ::batik::views::array {} ::tcl_array }
namespace eval batik::views {
    namespace export write_mag_gds
}

proc batik::views::write_mag_gds {name dir {extra {}}} {
    file mkdir $dir
    set tmp [file join $dir .tmp.[pid]]
    file delete -force $tmp
    file mkdir $tmp
    set here [pwd]
    cd $tmp
    set rc [catch {
        select top cell
        save $name
        gds write $name.gds
        foreach {fname text} $extra {
            set fh [open $fname w]; puts -nonewline $fh $text; close $fh
        }
    } err opts]
    cd $here
    if {$rc} {
        file delete -force $tmp
        return -options $opts $err
    }
    set out {}
    foreach f [concat [list $name.mag $name.gds] [dict keys $extra]] {
        file rename -force [file join $tmp $f] [file join $dir $f]
        lappend out [file join $dir $f]
    }
    file delete -force $tmp
    return $out
}
