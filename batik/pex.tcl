# batik/pex.tcl -- extraction with parasitics (R and C), run inside Magic batch
# mode, one process for many cells:
#
#   BATIK_CELLS="a/batik__x.mag[=sch.spice] ..." BATIK_OUT=dir \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc batik/pex.tcl
#
# Writes dir/NAME.pex.spice (NAME = Magic cell name), a .subckt NAME whose port
# order is the schematic's: the .subckt line of sch.spice (default
# cells/CELL.spice, CELL = NAME without the batik__ prefix). Magic's own port
# order is replaced by the schematic's when the two hold the same names; a
# port missing on either side is an error. The .ext/.res.ext files are kept in
# dir/pex/ (never committed).
# Extraction: batik/rcx.tcl (R and C, every element kept).
# Prints "PEX NAME ok R=n C=n" or "PEXERROR NAME why", then "PEXDONE N";
# exits 1 if any cell failed.
set ::batik_dir [file dirname [file normalize [info script]]]
source [file join $::batik_dir template.tcl]
source [file join $::batik_dir rcx.tcl]

namespace eval batik::pex {}

# Port list of the first .subckt in FILE (continuation lines joined).
proc batik::pex::ports {file {want {}}} {
    set fh [open $file r]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> nm rest]} {
            if {$want ne "" && ![string equal -nocase $nm $want]} continue
            set ps {}
            foreach w $rest {
                if {[string first = $w] >= 0} break
                lappend ps $w
            }
            return [list $nm $ps]
        }
    }
    error "$file: no .subckt [expr {$want eq {} ? {} : $want}]"
}

proc batik::pex::one {mag sch out} {
    set name [file rootname [file tail $mag]]
    set cell [regsub {^batik__} $name {}]
    if {$sch eq ""} { set sch [file join $::batik_dir .. cells $cell.spice] }
    lassign [ports $sch] -> sports
    set dst [file join $out $name.pex.spice]
    file delete -force $dst
    set work [file join $out pex]
    file mkdir $work
    foreach f [glob -nocomplain -directory $work $name.*] { file delete -force $f }
    load [file normalize $mag]
    if {[cellname list self] ne $name} { error "file $mag holds cell [cellname list self]" }
    set rc [catch {batik::rcx::run $work [file join $work $name.raw.spice]} err]
    set raw [file join $work $name.raw.spice]
    if {$rc || ![file exists $raw]} { error "extraction failed: $err" }
    set fh [open $raw r]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text { } text
    set lines {}
    set found 0
    set nr 0; set nc 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s+(.*)\$" $line -> rest]} {
            set found 1
            set mports [string trim $rest]
            set a [lsort [string toupper $mports]]
            set b [lsort [string toupper $sports]]
            if {$a ne $b} { error "ports differ: layout {$mports}, schematic {$sports}" }
            # schematic order, with the layout's spelling
            set np {}
            foreach p $sports {
                lappend np [lindex $mports [lsearch -exact -nocase $mports $p]]
            }
            set line ".subckt $name [join $np { }]"
        }
        if {[regexp {^R} $line]} { incr nr }
        if {[regexp {^C} $line]} { incr nc }
        lappend lines $line
    }
    if {!$found} { error "no .subckt $name in extracted netlist" }
    set fh [open $dst w]
    puts -nonewline $fh [join $lines \n]
    close $fh
    return "R=$nr C=$nc"
}

proc batik::pex::main {} {
    set cells [expr {[info exists ::env(BATIK_CELLS)] ? $::env(BATIK_CELLS) : ""}]
    set out [file normalize [expr {[info exists ::env(BATIK_OUT)] ? $::env(BATIK_OUT) : [pwd]}]]
    file mkdir $out
    set bad 0; set n 0
    foreach arg $cells {
        set sch ""
        if {[regexp {^([^=]+)=(.+)$} $arg -> mag sch]} { set sch [file normalize $sch] } else { set mag $arg }
        set name [file rootname [file tail $mag]]
        if {[catch {batik::pex::one $mag $sch $out} res]} {
            puts "PEXERROR $name $res"
            incr bad
        } else {
            puts "PEX $name ok $res"
            incr n
        }
    }
    puts "PEXDONE $n"
    return $bad
}

exit [expr {[batik::pex::main] ? 1 : 0}]
