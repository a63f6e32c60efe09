# batik/views.tcl -- writes the views of the current Magic cell.
#
#   batik::views::stage NAME DIR      -> staging folder holding NAME.mag, NAME.gds
#   batik::views::commit STAGE DIR EXTRA -> list of files written into DIR
#   batik::views::discard STAGE DIR   -> removes the staging folder (and DIR
#                                        when the build made it and it is empty)
#
# Files are written under a staging folder DIR/.tmp.PID and renamed into DIR
# only at the end (after the build's self-check), so a failed or refused
# build never leaves partial outputs (nor touches older ones).
# DIR/NAME.mag and DIR/NAME.gds, NAME = the .subckt name (batik__CELL), which
# is also the Magic and GDS cell name, so LVS names match. EXTRA: a list
# {FILENAME TEXT ...} of more files written beside them.
# Magic shadows Tcl's array/clock with its own commands; use the originals.
if {[info commands ::tcl_array] ne ""} { interp alias {} ::batik::views::array {} ::tcl_array }
namespace eval batik::views {
    namespace export stage commit discard
    variable made {}
}

proc batik::views::stage {name dir} {
    variable made
    set dir [file normalize $dir]
    if {![file isdirectory $dir]} { lappend made $dir }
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
    } err opts]
    cd $here
    if {$rc} {
        discard $tmp $dir
        return -options $opts $err
    }
    return $tmp
}

proc batik::views::commit {tmp dir name {extra {}}} {
    foreach {fname text} $extra {
        set fh [open [file join $tmp $fname] w]; puts -nonewline $fh $text; close $fh
    }
    set out {}
    foreach f [concat [list $name.mag $name.gds] [dict keys $extra]] {
        file rename -force [file join $tmp $f] [file join $dir $f]
        lappend out [file join $dir $f]
    }
    file delete -force $tmp
    return $out
}

proc batik::views::discard {tmp dir} {
    variable made
    file delete -force $tmp
    set dir [file normalize $dir]
    # (file delete without -force refuses a folder that is not empty)
    if {$dir in $made} { catch {file delete $dir} }
}
