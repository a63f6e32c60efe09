# batik/selfcheck.tcl -- the build's check of its own cell, before anything
# is written into the output folder.
#
#   batik::selfcheck::run NAME MAG SCHEMATIC WORK -> dict drc_s lvs_s line
#   (seconds each check took; the verdict line for NAME.route.txt)
#
# MAG is the staged cell as written to disk (batik/views.tcl stage), read
# back by the sign-off tools in their own processes, as a user's flow reads it:
#   - Magic drc(full) (check/drc_magic.tcl): the cell between kit tap cells,
#     and beside itself and beside its mirror image in three rows (upright,
#     and mirrored about x above and below it, sharing the rails);
#   - netgen LVS (check/lvs.sh: Magic extraction, netgen with the kit's setup,
#     check/lvs_judge.tcl) of the cell against SCHEMATIC, the input as
#     written, in the kit's device form (check/kitform.tcl), and the port order
#     of the .subckt line.
# Any DRC error, any mismatch, and a check that could not run (no tool, no
# report, an unparsed verdict) is an error with errorcode {BATIK CHECK}
# naming the cell and the first rule, or netgen's first difference.
# WORK: a folder for the checks' files (the caller deletes it).

namespace eval batik::selfcheck {}

proc batik::selfcheck::ms {} {
    # Magic renames Tcl's clock to orig_clock
    if {[info commands ::orig_clock] ne ""} { return [::orig_clock milliseconds] }
    return [clock milliseconds]
}

proc batik::selfcheck::refuse {cell msg} {
    return -code error -errorcode {BATIK CHECK} "cell $cell: self-check refused the layout: $msg"
}

# exec_env ENV CMD... -> {RC OUTPUT}: CMD run with the variables of the dict
# ENV set (and restored after), stdout and stderr together
proc batik::selfcheck::exec_env {envd args} {
    set saved {}
    dict for {k v} $envd {
        if {[info exists ::env($k)]} { dict set saved $k $::env($k) }
        set ::env($k) $v
    }
    set rc [catch {exec {*}$args </dev/null 2>@1} out opts]
    dict for {k v} $envd {
        if {[dict exists $saved $k]} { set ::env($k) [dict get $saved $k] } else { unset ::env($k) }
    }
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            regsub {\nchild process exited abnormally$} $out {} out
            return [list [lindex $ec 2] $out]
        }
        return [list -1 $out]
    }
    return [list 0 $out]
}

proc batik::selfcheck::run {name mag sch work} {
    set cell [regsub {^batik__} $name {}]
    set root [file dirname $::batik_dir]
    file mkdir $work
    # both checks run, whatever the first one found: the message names every
    # part that failed
    set bad {}
    # --- DRC
    set t0 [ms]
    lassign [exec_env [dict create BATIK_CELLS $mag BATIK_OUT [file join $work drc] BATIK_WRAPONLY {} BATIK_TOP batik_selfcheck] \
                 magic -dnull -noconsole -rcfile [batik::pdkfile magicrc] [file join $root check drc_magic.tcl]] rc out
    set drc_s [expr {([ms] - $t0) / 1000.0}]
    set lines [split $out \n]
    set e [lsearch -inline -regexp $lines {^DRCERROR}]
    if {$e ne ""} {
        lappend bad "Magic DRC could not run: $e"
    } elseif {[lsearch -regexp $lines {^DRCDONE}] < 0} {
        lappend bad "Magic DRC could not run: no DRCDONE (exit $rc): [lindex [split [string trim $out] \n] end]"
    } else {
        # (one cell: the abutment array is the cell beside itself)
        foreach {key label} [list $name "between kit tap cells" selfabut:$name "abutted to itself and to its mirror" \
                                 abut_array "abutted to itself"] {
            set l [lsearch -inline -regexp $lines "^DRC [string map {: \\:} $key] "]
            if {![regexp {^DRC \S+ (\d+)\s*(.*)$} $l -> n rules]} {
                lappend bad "Magic DRC printed no verdict for $key"
            } elseif {$n != 0} {
                lappend bad "Magic drc(full) $label: $n error(s), first: [string trim [lindex [split $rules ";"] 0]]"
                # (the later wrappers hold the earlier ones' errors again)
                break
            }
        }
    }
    # --- LVS
    set t0 [ms]
    lassign [exec_env [dict create BATIK_OUT [file join $work lvs]] bash [file join $root check lvs.sh] $mag=$sch] rc out
    set lvs_s [expr {([ms] - $t0) / 1000.0}]
    set l [lsearch -inline -regexp [split $out \n] "^LVS $name (match|mismatch)"]
    if {$l eq ""} {
        lappend bad "LVS could not run (check/lvs.sh exit $rc): [lindex [split [string trim $out] \n] end]"
    } elseif {![regexp "^LVS $name match\$" $l] || $rc != 0} {
        if {![regexp "^LVS $name mismatch \\((.*)\\)\$" $l -> why]} { set why $l }
        lappend bad "netgen LVS against [file tail $sch]: mismatch ($why)"
    }
    if {[llength $bad]} { refuse $cell [join $bad "; "] }
    return [dict create drc_s $drc_s lvs_s $lvs_s \
        line "selfcheck drc 0 between kit taps, 0 beside itself and its mirror; lvs match"]
}
