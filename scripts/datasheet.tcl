# scripts/datasheet.tcl -- writes the short cell datasheet (reports/datasheet.md).
#
#   tclsh scripts/datasheet.tcl ?-out reports/datasheet.md? ?-lib LIBERTY?
#       ?-lef LEF? ?-cells build/cells? ?-pictures build/pictures? ?-norender?
#
# Per cell of cells/hd_neighbours.tsv: function, pins (subckt order), width in
# sites (LEF SIZE of batik__NAME from -lef, default lib/batik.lef; else the
# FIXED_BBOX of build/cells/NAME/batik__NAME.mag scaled by the template
# height) beside the hd neighbour's width (kit LEF; a+b+c = sum), diffusion
# breaks (`tclsh batik/cli.tcl order`), and, from a Liberty file (-lib, else
# build/lib/*<views lib_corner>*.lib if exactly one exists):
#   Cin    capacitance of each input pin, fF
#   delay  first input -> output, mean of cell_rise and cell_fall at the
#          middle index of the table, ps, beside the hd neighbour's same arc
#          in the kit's Liberty at the same corner
#   energy same arc, mean of rise_power and fall_power (Liberty internal
#          energy) at the middle index, fJ, beside the hd neighbour's
# the nets routed on met1 inside the cell (the `met1` line of
# build/cells/NAME/batik__NAME.route.txt: "none" = li1 alone),
# and a link to build/pictures/NAME.png, rendered here by KLayout
# (check/render.py, kit .lyp) from build/cells/NAME/batik__NAME.gds.
# Anything missing is "-". No dates: regenerating with the same inputs gives
# the same file.
set ROOT [file normalize [file join [file dirname [info script]] ..]]
set ::BATIK_VERILOG_NOMAIN 1
source [file join $ROOT char verilog.tcl]   ;# batik::lib (Liberty reader), batik::vlog::table

proc slurp {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }

# LEF SIZE widths: dict MACRO -> width um
proc lef_widths {file} {
    set r {}
    if {![file exists $file]} { return $r }
    set cell ""
    foreach line [split [slurp $file] \n] {
        if {[regexp {^MACRO\s+(\S+)} $line -> cell]} continue
        if {$cell ne "" && [regexp {^\s+SIZE\s+([\d.]+)\s+BY} $line -> w]} {
            dict set r $cell $w
            set cell ""
        }
    }
    return $r
}

proc mag_width {mag} {
    if {![file exists $mag]} { return "" }
    if {[regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} [slurp $mag] -> x0 y0 x1 y1]} {
        return [expr {($x1 - $x0) * [batik::t height] / double($y1 - $y0)}]
    }
    return ""
}

proc sites {w} {
    if {$w eq ""} { return - }
    return [expr {round($w / [batik::t site])}]
}

proc breaks {spice} {
    if {[catch {exec tclsh [file join $::ROOT batik cli.tcl] order $spice 2>@1} out]} { return - }
    if {[regexp {breaks (\d+) \((heuristic)?} $out -> b h]} {
        return [expr {$h eq "" ? $b : "$b (heuristic)"}]
    }
    return -
}

proc fmt {x scale {f %.1f}} {
    if {$x eq "" || ![string is double -strict $x]} { return - }
    return [format $f [expr {$x * $scale}]]
}

# Arc figures {delay_ps energy_fJ slew_ns load_fF} of CELL's arc from pin P
# (or its first arc) in LIB; "-" when absent.
proc arcfig {lib cellname pin} {
    if {$lib eq ""} { return {- - - -} }
    set it [batik::lib::cell $lib $cellname]
    if {$it eq ""} { return {- - - -} }
    set arcs [batik::lib::arcs $it $lib]
    set a ""
    foreach x $arcs { if {[dict get $x related] eq $pin} { set a $x; break } }
    if {$a eq ""} { set a [lindex $arcs 0] }
    if {$a eq ""} { return {- - - -} }
    set u [dict get $lib units]
    set tn [dict get $u time_ns]
    set e [expr {[dict get $u cap_pf] * [dict get $u volt] ** 2 * 1e3}]   ;# table unit -> fJ
    set d -; set en -
    if {[string is double -strict [dict get $a rise]] && [string is double -strict [dict get $a fall]]} {
        set d [fmt [expr {([dict get $a rise] + [dict get $a fall]) / 2.0}] [expr {$tn * 1e3}]]
    }
    if {[string is double -strict [dict get $a erise]] && [string is double -strict [dict get $a efall]]} {
        set en [fmt [expr {([dict get $a erise] + [dict get $a efall]) / 2.0}] $e]
    }
    return [list $d $en [fmt [dict get $a slew] $tn %.3f] [fmt [dict get $a load] [expr {[dict get $u cap_pf] * 1e3}]]]
}

proc main {argv} {
    set out [file join $::ROOT reports datasheet.md]
    set libf ""; set lef [file join $::ROOT lib batik.lef]
    set cdir [file join $::ROOT build cells]; set pdir [file join $::ROOT build pictures]
    set render 1
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            -out      { set out [lindex $argv [incr i]] }
            -lib      { set libf [lindex $argv [incr i]] }
            -lef      { set lef [lindex $argv [incr i]] }
            -cells    { set cdir [lindex $argv [incr i]] }
            -pictures { set pdir [lindex $argv [incr i]] }
            -norender { set render 0 }
            default   { error "unknown argument [lindex $argv $i]" }
        }
    }
    set corner [batik::t views lib_corner]
    if {$libf eq ""} {
        set c [glob -nocomplain -directory [file join $::ROOT build lib] *$corner*.lib]
        if {[llength $c] == 1} { set libf [lindex $c 0] }
    }
    set lib [expr {$libf ne "" && [file exists $libf] ? [batik::lib::open_lib $libf] : ""}]
    set hdlibf [file join [file dirname [batik::pdkfile hd_lib]] sky130_fd_sc_hd__$corner.lib]
    set hdlib [expr {[file exists $hdlibf] ? [batik::lib::open_lib $hdlibf] : ""}]
    set mine [lef_widths $lef]
    set hdw [lef_widths [batik::pdkfile hd_lef]]
    # library cells only: rows of cells kept in cells/wip/ have no views
    set rows [lmap r [batik::vlog::table [file join $::ROOT cells hd_neighbours.tsv]] {
        if {![file exists [file join $::ROOT cells [dict get $r cell].spice]]} continue
        set r
    }]

    # pictures: one KLayout run for every cell with a GDS
    set pairs {}
    foreach r $rows {
        set n [dict get $r cell]
        set gds [file join $cdir $n batik__$n.gds]
        if {[file exists $gds]} { lappend pairs "$gds=[file join $pdir $n.png]" }
    }
    if {$render && [llength $pairs]} {
        file mkdir $pdir
        catch {exec klayout -zz -r [file join $::ROOT check render.py] \
            -rd lyp=[batik::pdkfile klayout_lyp] -rd ppu=[batik::t views picture_px_per_um] \
            -rd pairs=[join $pairs " "] 2>@1} msg
    }

    set t "# batik cell datasheet\n\n"
    # the run: the commit the views were built from
    set rev [exec bash [file join $::ROOT scripts rev.sh]]
    append t "Written by `make datasheet` (scripts/datasheet.tcl) at $rev; every figure is read from a generated file, \"-\" = not available.\n"
    append t "Sites of [batik::t site] um; hd = nearest sky130_fd_sc_hd cell (a+b = the hd cells an hd netlist would use, widths summed).\n"
    append t "Liberty: [expr {$lib eq "" ? "none found (build/lib/*$corner*.lib)" : [file tail $libf]}]; hd: sky130_fd_sc_hd__$corner.lib.\n"
    append t "Cin per input in subckt order (fF). Delay: first input -> output, mean of cell_rise/cell_fall at the middle table index (slew, load given); "
    append t "energy: same arc, mean of Liberty rise/fall internal energy at the middle index (fJ). hd figures: the hd cell's arc from the same pin at its own middle index.\n"
    append t "Area um2 and leakage (cell_leakage_power, nW) from the Liberty (hd: one hd cell only); max load: the output's max_capacitance (fF), where its transition reaches max_transition.\n"
    append t "met1 nets: nets routed on met1 inside the cell (the build's route.txt; none = li1 alone), where a block router finds them as obstructions.\n\n"
    append t "| cell | function | pins | sites (hd) | area um2 (hd) | breaks | Cin fF | delay ps (hd) | energy fJ (hd) | at slew ns / load fF | leakage nW (hd) | max load fF | met1 nets | picture |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
        set n [dict get $r cell]
        set hd [dict get $r hd_cell]
        set spice [file join $::ROOT cells $n.spice]
        set pins [expr {[file exists $spice] ? [batik::vlog::subckt_ports $spice] : "-"}]
        set w ""
        if {[dict exists $mine batik__$n]} { set w [dict get $mine batik__$n] } else {
            set w [mag_width [file join $cdir $n batik__$n.mag]]
        }
        set hw 0.0
        foreach h [split $hd +] {
            if {[dict exists $hdw sky130_fd_sc_hd__$h]} { set hw [expr {$hw + [dict get $hdw sky130_fd_sc_hd__$h]}] } else { set hw ""; break }
        }
        set ins [split [dict get $r inputs] ,]
        set cin {}
        set it [expr {$lib eq "" ? "" : [batik::lib::cell $lib batik__$n]}]
        foreach p $ins {
            set c [expr {$it eq "" ? "" : [batik::lib::attr [batik::lib::pin $it $p] capacitance]}]
            lappend cin [fmt $c [expr {$lib eq "" ? 1 : [dict get $lib units cap_pf] * 1e3}]]
        }
        lassign [arcfig $lib batik__$n [lindex $ins 0]] d e s l
        set hdd -; set hde -; set hda -; set hdl -
        if {[llength [split $hd +]] == 1} {
            lassign [arcfig $hdlib sky130_fd_sc_hd__$hd [lindex $ins 0]] hdd hde
            set hit [expr {$hdlib eq "" ? "" : [batik::lib::cell $hdlib sky130_fd_sc_hd__$hd]}]
            if {$hit ne ""} {
                set hda [fmt [batik::lib::attr $hit area] 1 %.2f]
                set hdl [fmt [batik::lib::attr $hit cell_leakage_power] 1 %.4f]
            }
        }
        set area -; set leak -; set maxc -
        if {$it ne ""} {
            set area [fmt [batik::lib::attr $it area] 1 %.2f]
            set leak [fmt [batik::lib::attr $it cell_leakage_power] 1 %.4f]
            set maxc [fmt [batik::lib::attr [batik::lib::pin $it [dict get $r output]] max_capacitance] [expr {[dict get $lib units cap_pf] * 1e3}]]
        }
        set m1 -
        set rt [file join $cdir $n batik__$n.route.txt]
        if {[file exists $rt]} { regexp -line {^met1 (\S+)} [slurp $rt] -> m1 }
        set png [file join $pdir $n.png]
        set pic [expr {[file exists $png] ? "\[png\]([relpath [file dirname $out] $png])" : "-"}]
        set f "[dict get $r output] = [dict get $r function]"
        if {[dict get $r static_clk] ne "-"} { append f " (static CLK=[dict get $r static_clk])" }
        append t "| $n | `[string map {| \\|} $f]` | [join $pins { }] | [sites $w] ($hd [sites $hw]) | $area ($hda) | [breaks $spice] |"
        append t " [join $cin /] | $d ($hdd) | $e ($hde) | $s / $l | $leak ($hdl) | $maxc | $m1 | $pic |\n"
    }
    file mkdir [file dirname $out]
    set fh [open $out.tmp w]; fconfigure $fh -translation lf
    puts -nonewline $fh $t; close $fh
    file rename -force $out.tmp $out
    puts "datasheet: wrote $out"
}

# Path of FILE relative to directory DIR (both absolute).
proc relpath {dir file} {
    set a [file split [file normalize $dir]]
    set b [file split [file normalize $file]]
    set i 0
    while {$i < [llength $a] && $i < [llength $b] && [lindex $a $i] eq [lindex $b $i]} { incr i }
    set up [lrepeat [expr {[llength $a] - $i}] ..]
    return [join [concat $up [lrange $b $i end]] /]
}

if {[catch {main $argv} err]} {
    puts stderr "datasheet: $err"
    exit 1
}
