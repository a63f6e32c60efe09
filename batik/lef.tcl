# batik/lef.tcl -- LEF views, run inside Magic batch mode (one process, many cells):
#
#   BATIK_CELLS="a/batik__x.mag b/batik__y.mag" BATIK_OUT=dir \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc batik/lef.tcl
#
# Writes dir/NAME.lef per cell (NAME = Magic cell name) and dir/batik.lef, all
# cells merged in name order. Prints "LEF NAME ok" or "LEFERROR NAME why",
# then "LEFDONE N" (N = cells written); exits 1 if any cell failed.
#
# Writer: `lef write NAME.lef` (no -toplayer): each pin is written with its
# real shapes on every routing layer it has, so a signal pin is on li1 at its
# track crossing even where the net also runs on in-cell met1 (with
# -toplayer such a pin would be met1 only); power pins on the met1 rails,
# VPB/VNB on their well; every other shape goes to OBS. (`-hide` cuts the
# pin to one tile and covers the rest of li1 with one OBS block, so it does
# not give "pins with their shapes".)
# Magic leaves cut layers out of LEF; the in-cell li1-met1 contacts are added
# to OBS on layer mcon (batik::lef::cuts), so a router keeps its own vias
# clear of them.
# Each cell must already carry FIXED_BBOX (set by the generator); the script
# sets LEFclass CORE, LEFsite (template site_name), LEFsymmetry "X Y", and checks
# that the written SIZE equals FIXED_BBOX.
# Normalised so that regenerating gives byte-identical files: Magic's text is
# kept, except that the RECTs under each LAYER line are sorted, and
# trailing blanks are dropped. Magic's NOWIREEXTENSIONATPIN line is dropped:
# the statement is obsolete since LEF 5.6 (readers warn, LEFPARS-2008) and
# the file says VERSION 5.7.
set ::batik_dir [file dirname [file normalize [info script]]]
source [file join $::batik_dir template.tcl]

namespace eval batik::lef {}

# Sort the RECT lines of each LAYER group; everything else is kept in order.
proc batik::lef::normalise {text} {
    set out {}
    set group {}
    set flush {
        foreach r [lsort -dictionary $group] { lappend out $r }
        set group {}
    }
    foreach line [split [string trimright $text "\n"] "\n"] {
        set line [string trimright $line]
        if {[regexp {^\s*NOWIREEXTENSIONATPIN\M} $line]} continue
        if {[regexp {^\s*(RECT|POLYGON)\s} $line]} {
            lappend group $line
        } else {
            eval $flush
            lappend out $line
        }
    }
    eval $flush
    return "[join $out \n]\n"
}

# The MACRO ... END NAME block of a single-cell LEF text.
proc batik::lef::macro {text name} {
    set i [string first "MACRO $name\n" $text]
    set e [string first "END $name\n" $text $i]
    if {$i < 0 || $e < 0} { error "no MACRO $name block" }
    return [string range $text $i [expr {$e + [string length "END $name\n"] - 1}]]
}

# The header (lines before the first MACRO).
proc batik::lef::header {text} {
    return [string range $text 0 [expr {[string first "MACRO " $text] - 1}]]
}

# The li1-met1 contact areas (Magic type viali, the kit's mcon) of the .mag
# file, in microns: Magic stores them as tile fragments, merged here into one
# rectangle per connected area. `lef write` leaves cut layers out, so a router
# that lands its own L1M1 via next to an in-cell mcon of the same net cannot
# see it, and the two cuts overlap partially (mcon.1/mcon.2 in the block).
proc batik::lef::cuts {mag upm fb} {
    set fh [open $mag r]; set text [read $fh]; close $fh
    # .mag coordinates are internal units only if the file's FIXED_BBOX reads
    # back as the loaded one
    if {![regexp {string FIXED_BBOX ([-0-9 ]+)} $text -> mfb] || [string trim $mfb] ne $fb} {
        error "$mag: FIXED_BBOX {$mfb} in the file differs from the loaded {$fb} (scale)"
    }
    set rs {}; set on 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> l]} { set on [expr {$l eq "viali"}]; continue }
        if {$on && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} { lappend rs [list $a $b $c $d] }
    }
    # connected components of touching fragments, each kept as its bbox
    set groups {}
    foreach r $rs {
        lassign $r x0 y0 x1 y1
        set keep {}
        foreach g $groups {
            lassign $g a b c d
            if {$x0 <= $c && $a <= $x1 && $y0 <= $d && $b <= $y1} {
                set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]
                set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$d)}]
            } else { lappend keep $g }
        }
        set groups [linsert $keep end [list $x0 $y0 $x1 $y1]]
    }
    set out {}
    foreach g [lsort -dictionary $groups] {
        lappend out "        RECT [join [lmap v $g {format %.3f [expr {$v / double($upm)}]}] { }] ;"
    }
    return $out
}

proc batik::lef::one {mag out} {
    set name [file rootname [file tail $mag]]
    file delete -force [file join $out $name.lef]
    load [file normalize $mag]
    set cn [cellname list self]
    if {$cn ne $name} { error "file $mag holds cell $cn" }
    if {[catch {property FIXED_BBOX} fb] || [llength $fb] != 4} {
        error "FIXED_BBOX not set (the generator must set it)"
    }
    # internal units per micron, measured rather than assumed
    box 0 0 1um 1um
    set upm [lindex [box values] 2]
    lassign $fb x0 y0 x1 y1
    set w [format %.3f [expr {($x1 - $x0) / double($upm)}]]
    set h [format %.3f [expr {($y1 - $y0) / double($upm)}]]
    property LEFclass CORE
    property LEFsite [batik::t site_name]
    property LEFsymmetry "X Y"
    set here [pwd]
    cd $out
    set tmp batik_lef_tmp_[pid]
    set rc [catch {lef write $tmp} err]
    cd $here
    set tmpf [file join $out $tmp.lef]
    if {$rc || ![file exists $tmpf]} { error "lef write failed: $err" }
    set fh [open $tmpf r]; set text [read $fh]; close $fh
    file delete -force $tmpf
    if {![regexp {\n\s*SIZE ([-0-9.]+) BY ([-0-9.]+) ;} $text -> sw sh]} {
        error "no SIZE in LEF"
    }
    if {$sw ne $w || $sh ne $h} { error "LEF SIZE $sw x $sh differs from FIXED_BBOX $w x $h" }
    set cuts [cuts [file normalize $mag] $upm $fb]
    if {[llength $cuts]} {
        set obs "      LAYER mcon ;\n[join $cuts \n]\n"
        if {[regexp -indices {\n  OBS\n} $text ix]} {
            set text [string replace $text [lindex $ix 1] [lindex $ix 1] "\n$obs"]
        } else {
            set e [string first "END $name\n" $text]
            set text "[string range $text 0 [expr {$e - 1}]]  OBS\n${obs}  END\n[string range $text $e end]"
        }
    }
    set text [normalise $text]
    set fh [open [file join $out $name.lef] w]
    fconfigure $fh -translation lf
    puts -nonewline $fh $text
    close $fh
    return [list $name $text]
}

proc batik::lef::main {} {
    set cells [expr {[info exists ::env(BATIK_CELLS)] ? $::env(BATIK_CELLS) : ""}]
    set out [file normalize [expr {[info exists ::env(BATIK_OUT)] ? $::env(BATIK_OUT) : [pwd]}]]
    file mkdir $out
    set texts [dict create]
    set bad 0
    foreach mag $cells {
        set name [file rootname [file tail $mag]]
        if {[catch {batik::lef::one $mag $out} res]} {
            puts "LEFERROR $name $res"
            incr bad
        } else {
            dict set texts {*}$res
            puts "LEF $name ok"
        }
    }
    set names [lsort [dict keys $texts]]
    if {[llength $names]} {
        set merged [header [dict get $texts [lindex $names 0]]]
        foreach n $names { append merged [macro [dict get $texts $n] $n] "\n" }
        append merged "END LIBRARY\n"
        set fh [open [file join $out batik.lef] w]
        fconfigure $fh -translation lf
        puts -nonewline $fh $merged
        close $fh
    }
    puts "LEFDONE [llength $names]"
    return $bad
}

exit [expr {[batik::lef::main] ? 1 : 0}]
