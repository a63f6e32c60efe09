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
# Each cell must already carry FIXED_BBOX (set by the generator); the script
# sets LEFclass CORE, LEFsite (template site_name), LEFsymmetry "X Y", and checks
# that the written SIZE equals FIXED_BBOX.
# Normalised so that regenerating gives byte-identical files: Magic's text is
# kept, except that the RECTs under each LAYER line are sorted, and
# trailing blanks are dropped.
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

# add_mcon_obs TEXT NAME MAG UPM HEIGHT -> TEXT with the cell's signal mcon
# cuts (the .mag's viali rects off the two rails) as OBS on layer mcon.
# Without them the block router may drop its L1M1 via partly over an in-cell
# mcon of the same net, which Magic rejects between subcells (mcon.1).
proc batik::lef::add_mcon_obs {text name mag upm height} {
    set fh [open $mag r]; set lines [split [read $fh] \n]; close $fh
    set rects {}; set in 0
    foreach l $lines {
        if {[regexp {^<< (\S+) >>} $l -> layer]} { set in [expr {$layer eq "viali"}]; continue }
        if {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
            set cy [expr {($b + $d) / 2.0}]
            if {$cy <= 0 || $cy >= $height} continue   ;# rail contacts
            lappend rects [format "        RECT %.3f %.3f %.3f %.3f ;" \
                [expr {$a / double($upm)}] [expr {$b / double($upm)}] [expr {$c / double($upm)}] [expr {$d / double($upm)}]]
        }
    }
    if {$rects eq ""} { return $text }
    set block "      LAYER mcon ;\n[join $rects \n]\n"
    set e [string first "END $name\n" $text]
    set o [string first "\n  OBS\n" $text]
    if {$o >= 0 && $o < $e} {
        set oe [string first "\n  END\n" $text $o]
        return [string replace $text $oe $oe "\n$block"]
    }
    return "[string range $text 0 [expr {$e - 1}]]  OBS\n$block  END\n[string range $text $e end]"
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
    set text [add_mcon_obs $text $name [file normalize $mag] $upm [expr {$y1 - $y0}]]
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
