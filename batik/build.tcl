# batik/build.tcl -- top-level cell build, run inside Magic batch mode:
#
#   BATIK_ARGS="FILE.spice DIR ?--allow-met1|--li1-only? ?--no-check? ?--sites N?" magic -dnull -noconsole -rcfile .../sky130A.magicrc batik/build.tcl
#
# Reads the .subckt, orders the columns, folds, places, routes, pins and
# paints it, checks it (batik/selfcheck.tcl: Magic drc(full) between kit taps
# and abutted to itself and to its mirror, netgen LVS against FILE) and only
# then writes DIR/NAME.mag, DIR/NAME.gds and DIR/NAME.route.txt
# (NAME = the .subckt name, e.g. batik__inv_1, also the Magic/GDS cell name).
# A refused layout is exit 1 naming the cell and the first rule or netgen's
# difference, and nothing is written; --no-check skips the check (for speed
# by hand; no make target or test harness passes it).
# Candidate orders: the ordering's own, and for a cell of at most template
# `order alt_max_devices` devices every other order with as few breaks (up to
# `order alternatives` of them, narrowest placement first).  Layout attempts
# {CANDIDATE MET1 SPREAD EXTRA}, one per candidate and entry of the template's
# `route attempts` list {MET1 SPREAD EXTRA}, are tried narrowest first until
# one routes: MET1 1 allows met1 wires inside the cell.  Routing modes:
#   default      every li1-only attempt first; only if none routes, the met1
#                attempts, and a met1 layout prints one warning line naming
#                its met1 nets (above route li_try_max_devices devices, the
#                li1-only attempts are not run, as for a cell allowed met1);
#   --li1-only   li1 alone; no met1 attempt, met1 inside the cell an error;
#   "* batik: allow-met1" in the schematic, or --allow-met1: li1 and met1
#                attempts on equal terms, narrowest first.
# Every attempt is bounded by counts (the template's lists and iteration
# limits), so a cell that cannot be routed says so after a fixed number of
# attempts, naming the net.  SPREAD um is added to every gate gap, EXTRA
# sites to W.  --sites N tries N sites wide only (a test hook: one site too
# few must fail, and say so).
# Errors print "batik: MESSAGE" on stderr and exit 1; no output is written.
set ::batik_dir [file dirname [file normalize [info script]]]
foreach f {template spice graph order fold place paint route pins views selfcheck} {
    set p [file join $::batik_dir $f.tcl]
    if {[file exists $p]} { source $p }
}

# Fallback ordering when order.tcl is missing: one column per device.
proc batik::build_order {nl} {
    if {[info commands ::batik::order::order] ne ""} {
        return [batik::order::order $nl]
    }
    set cols {}
    foreach d [dict get $nl devices] {
        set s [dict create dev [dict get $d name] left [dict get $d d] right [dict get $d s]]
        lappend cols [dict create gate [dict get $d g] \
            p [expr {[dict get $d type] eq "p" ? $s : {}}] n [expr {[dict get $d type] eq "n" ? $s : {}}]]
    }
    return [dict create columns $cols breaks -1 exact 0]
}

# candidates NL ORD -> {FCS INFO}: the finger-column lists to try, the
# ordering's own first, then (small cells) the other orders with as few
# breaks, narrowest placement first (then least net span, then enumeration
# order), at most template `order alternatives` in all; INFO: log lines.
proc batik::candidates {nl ord {nodes ""}} {
    if {$nodes eq ""} { set nodes [batik::t order alt_nodes] }
    # the default routing plans li1 and then met1 from the same candidates:
    # enumerate them once
    variable cand_memo
    set key [list $nl $ord $nodes]
    if {[info exists cand_memo] && [dict exists $cand_memo $key]} { return [dict get $cand_memo $key] }
    set r [batik::candidates_ $nl $ord $nodes]
    dict set cand_memo $key $r
    return $r
}
proc batik::candidates_ {nl ord nodes} {
    set fc0 [batik::fold::fold $nl $ord]
    set ndev [llength [dict get $nl devices]]
    if {$ndev > [batik::t order alt_max_devices]} {
        # too many devices to enumerate the other orders; but the
        # sub-circuits' own exact orders side by side (order.tcl clustered),
        # when the ordering did not choose them, are tried as well: more
        # breaks, but far shorter nets (a 28-device mux4 routed so, its
        # interleaved beam order never came below a hundred conflicts)
        set cc [batik::order::clustered $nl]
        if {$cc ne ""} {
            set fc1 [batik::fold::fold $nl [dict create columns $cc]]
            if {[batik::candkey $fc1] ne [batik::candkey $fc0]} {
                return [list [list $fc0 $fc1] [list "orders: the ordering's own and its sub-circuits' orders concatenated ($ndev devices)"]]
            }
        }
        return [list [list $fc0] [list "orders: the ordering's own ($ndev devices)"]]
    }
    set site [dict get [batik::place::K] site]
    set seen [dict create [batik::candkey $fc0] 1]
    set ranked {}
    set i 0
    # the fingers' own orders (NL is prefolded) ...
    set alts [batik::order::alternatives $nl [dict get $ord breaks] -nodes $nodes]
    foreach cols $alts { lappend ranked {*}[batik::cand_rank $nl [batik::fold::fold $nl [dict create columns $cols]] [incr i] seen] }
    # ... and, for a netlist with folded devices, the devices' orders with
    # each device's fingers side by side (one pad run each, as hd folds)
    set nl1 [dict get $nl unfolded]
    set nalt1 0
    if {[llength [dict get $nl1 devices]] != $ndev} {
        set o1 [batik::order::order $nl1]
        set alts1 [batik::order::alternatives $nl1 [dict get $o1 breaks] -nodes $nodes]
        set nalt1 [llength $alts1]
        foreach cols $alts1 { lappend ranked {*}[batik::cand_rank $nl1 [batik::fold::fold $nl1 [dict create columns $cols] 0] [incr i] seen] }
    }
    set fcs [list $fc0]
    # narrowest first, then fewest pad runs, least net span, enumeration
    # order; at most order alt_per_width of one width, so that wider orders
    # with fewer pad runs (fingers side by side) are tried too
    set perw [dict create]
    foreach e [lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 [lsort -integer -index 3 $ranked]]]] {
        if {[llength $fcs] >= [batik::t order alternatives]} break
        set w [lindex $e 0]
        if {[dict exists $perw $w] && [dict get $perw $w] >= [batik::t order alt_per_width]} continue
        dict incr perw $w
        lappend fcs [lindex $e 4]
    }
    return [list $fcs [list "orders: the ordering's own and [expr {[llength $fcs] - 1}] of [expr {[llength $alts] + $nalt1}] with as few breaks"]]
}

# cand_rank NL FC I SEENV -> {} or {{W RUNS SPAN I FC}} for a new candidate
proc batik::cand_rank {nl fc i seenv} {
    upvar 1 $seenv seen
    set key [batik::candkey $fc]
    if {[dict exists $seen $key]} { return {} }
    dict set seen $key 1
    set w [expr {[dict get [batik::place::place $nl $fc 0 0] W] / [dict get [batik::place::K] site]}]
    set runs 0; set prev ""
    foreach c $fc { set g [string toupper [dict get $c gate]]; if {$g ne $prev} { incr runs }; set prev $g }
    return [list [list $w $runs [batik::order::Span $fc {VPWR VGND}] $i $fc]]
}

# candkey FC -> a key equal for a finger-column list and its mirror image
proc batik::candkey {fc} {
    set a {}; set b {}
    foreach c $fc {
        lappend a [dict get $c gate]
        foreach r {p n} { set s [dict get $c $r]; lappend a [expr {$s eq "" ? "-" : "[dict get $s dev]:[string toupper [dict get $s left]]:[dict get $s w]"}] }
    }
    foreach c [lreverse $fc] {
        lappend b [dict get $c gate]
        foreach r {p n} { set s [dict get $c $r]; lappend b [expr {$s eq "" ? "-" : "[dict get $s dev]:[string toupper [dict get $s right]]:[dict get $s w]"}] }
    }
    return [lindex [lsort [list $a $b]] 0]
}

# attempt NL FCS ATT -> dict: status ok (pl rt) | fail (lastfail lastnet) |
# error (msg opts), and log (lines for NAME.route.txt).  FCS: the candidate
# finger-column lists; ATT {CANDIDATE MET1 SPREAD EXTRA}.  Pure Tcl, so the
# attempts can also run in tclsh children (batik/attempt.tcl).
proc batik::attempt {nl fcs att} {
    lassign $att ci m1 spread extra jog
    set fc [lindex $fcs $ci]
    set pl [batik::place::place $nl $fc $spread $extra $jog]
    set att [lrange $att 1 end]
    set log {}
    # the router steers met1 off every pin's landing via; an attempt
    # whose met1 still blocks a pin is rejected
    foreach keep [expr {$m1 ? {1 0} : {1}}] {
        if {[catch {batik::route::route $pl $m1 $keep} rt opts]} {
            set ec [dict get $opts -errorcode]
            if {[lrange $ec 0 1] ne {BATIK ROUTE}} {
                return [dict create status error msg $rt opts $opts log $log]
            }
            lappend log "attempt order=$ci met1=$m1 spread=$spread extra=$extra jog=$jog pinkeep=$keep: $rt[expr {[lindex $ec 3] eq "1" ? " (far off: given up)" : ""}]"
            set lastfail $rt
            set lastnet [lindex $ec 2]
            # an attempt given up as far off is not retried without the
            # pins' keep-outs (those retries never came close either)
            if {[lindex $ec 3] eq "1"} break
            continue
        }
        set rt [batik::route::pin_repick $rt $pl]
        set blk [batik::route::pin_blocked $rt $pl]
        if {$blk ne ""} {
            lappend log "attempt order=$ci met1=$m1 spread=$spread extra=$extra jog=$jog pinkeep=$keep: met1 blocks pin access of [join $blk ,]"
            set lastfail "met1 blocks the access via of pin [lindex $blk 0]"
            set lastnet [lindex $blk 0]
            continue
        }
        lappend log "attempt order=$ci met1=$m1 spread=$spread extra=$extra jog=$jog: routed"
        return [dict create status ok pl $pl rt $rt log $log att [list $ci $m1 $spread $extra $jog]]
    }
    return [dict create status fail lastfail $lastfail lastnet $lastnet log $log]
}

# run_attempts NL FCS ATTS -> the results of ATTS in order, up to and with the
# first that routes.  Attempts are independent, so when cores are idle they
# run ahead in tclsh children (at most BATIK_JOBS, default nproc; a new one
# starts only while fewer processes are runnable than cores).  The result
# is the same as trying them one after the other, whatever the core count
# and whichever child finishes first: each attempt is a pure function of
# (NL, FC, ATT) (routing's shuffles are seeded by the attempt's own try
# number), results are taken strictly in index order, and the first one
# that is not "fail" ends the list; later children are killed and their
# results never read.  Only the next result needed can stop the build: a
# child that died later in the list is an error only if its attempt is
# reached, as it would be in the serial run.  Each child has its own run
# folder (TMP/INDEX/).
proc batik::run_attempts {nl fc atts} {
    # (FC: the candidate list, passed whole to every attempt)
    set n [llength $atts]
    set ncpu [batik::ncpu]
    set jmax [expr {[info exists ::env(BATIK_JOBS)] ? $::env(BATIK_JOBS) : $ncpu}]
    set out {}
    if {$jmax <= 1 || $n <= 1} {
        foreach att $atts {
            set r [batik::attempt $nl $fc $att]
            lappend out $r
            if {[dict get $r status] ne "fail"} break
        }
        return $out
    }
    set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : {/tmp}}] batik.attempts.[pid]]
    file delete -force $tmp
    file mkdir $tmp
    set fh [open $tmp/in w]; puts $fh [list $nl $fc $atts]; close $fh
    set child [file join $::batik_dir attempt.tcl]
    set pids [dict create]       ;# index -> pid, running
    set next 0
    set rc [catch {
        while {1} {
            # collect the results that are ready, in order
            while {[llength $out] < $n && [file exists $tmp/[llength $out]/res]} {
                set i [llength $out]
                set fh [open $tmp/$i/res]; set r [read $fh]; close $fh
                lappend out $r
                dict unset pids $i
                if {[dict get $r status] ne "fail"} break
            }
            if {[llength $out] && [dict get [lindex $out end] status] ne "fail"} break
            if {[llength $out] == $n} break
            # the next result needed: its child must still be alive
            set i [llength $out]
            if {[dict exists $pids $i] && ![file exists $tmp/$i/res]} {
                set pid [dict get $pids $i]
                # (it may have written its result and ended since the check above)
                if {(![file exists /proc/$pid] || [batik::zombie $pid]) && ![file exists $tmp/$i/res]} {
                    catch {exec kill $pid}
                    error "attempt child $i (pid $pid) died without a result"
                }
            }
            while {$next < $n && [dict size $pids] < $jmax
                   && ([dict size $pids] == 0 || [batik::runnable] < $ncpu)} {
                file mkdir $tmp/$next
                set pid [exec tclsh $child $tmp/in $next $tmp/$next/res >@stdout 2>@stderr &]
                dict set pids $next $pid
                incr next
            }
            after 200
        }
    } err opts]
    foreach {i pid} $pids { catch {exec kill $pid} }
    file delete -force $tmp
    if {$rc} { return -options $opts $err }
    return $out
}

proc batik::ncpu {} {
    if {[catch {exec nproc} n]} { set n 1 }
    return $n
}
# processes runnable now (4th field of /proc/loadavg: running/total)
proc batik::runnable {} {
    if {[catch {set fh [open /proc/loadavg]; set l [read $fh]; close $fh}]} { return 1 << 30 }
    return [lindex [split [lindex $l 3] /] 0]
}
proc batik::zombie {pid} {
    if {[catch {set fh [open /proc/$pid/stat]; set l [read $fh]; close $fh}]} { return 1 }
    return [expr {[lindex [split [string range $l [string last ) $l] end] " "] 1] eq "Z"}]
}

# plan NL ORD ALLOWM1 ONLY -> {FCS ATTS CINFO ALL0}: the candidate orders,
# the layout attempts {CANDIDATE MET1 SPREAD EXTRA JOG} narrowest first
# (li1-only before met1, straight gates before jogged ones, fewer extra
# sites first -- room spread between the gates routes more often than room
# at the ends --, candidates in rank order, the template's order last), log
# lines, and every attempt's width (ONLY: try that many sites only)
proc batik::plan {nl ord allowm1 only} {
    # a large cell allowed met1 tries fewer orders (each one's failed
    # attempts cost most of its build time), from a smaller search
    set big [expr {$allowm1 && [llength [dict get $nl devices]] > [batik::t route li_try_max_devices]}]
    lassign [batik::candidates $nl $ord [batik::t order [expr {$big ? "alt_nodes_m1" : "alt_nodes"}]]] fcs cinfo
    if {$big} {
        set fcs [lrange $fcs 0 [expr {[batik::t order alternatives_m1] - 1}]]
        set cinfo [list "[lindex $cinfo 0]; the first [llength $fcs] kept (met1 allowed, [llength [dict get $nl devices]] devices)"]
    }
    set site [dict get [batik::place::K] site]
    set ndev [llength [dict get $nl devices]]
    set all {}; set all0 {}
    set ci 0
    foreach fc $fcs {
        set ai 0
        foreach att [batik::t route attempts] {
            lassign $att m1 spread extra
            if {$m1 && !$allowm1} { incr ai; continue }
            set w [expr {[dict get [batik::place::place $nl $fc $spread $extra] W] / $site}]
            foreach jog {0 1} {
                # met1 wires need no jogged gates; a cell allowed met1 is
                # tried on li1 alone only when small (route
                # li_try_max_devices): larger ones have never routed so, and
                # each failed attempt costs most of a build's time
                if {$m1 && $jog} continue
                if {!$m1 && $allowm1 && $ndev > [batik::t route li_try_max_devices]} continue
                lappend all0 [list $w]
                if {$only eq "" || $w == $only} { lappend all [list $w $m1 $jog $extra $ci $ai [list $ci $m1 $spread $extra $jog]] }
            }
            incr ai
        }
        incr ci
    }
    set atts {}
    foreach e [lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 [lsort -integer -index 3 [lsort -integer -index 4 [lsort -integer -index 5 $all]]]]]] {
        lappend atts [lindex $e 6]
    }
    return [list $fcs $atts $cinfo $all0]
}

# route_mode NL -> li1 (--li1-only: met1 never), met1 (the schematic's
# "* batik: allow-met1" line or --allow-met1: met1 on equal terms, narrowest
# layout first) or fallback (the default: every li1 attempt first, then met1
# inside the cell, with a warning naming its nets)
proc batik::route_mode {nl} {
    if {[info exists ::batik::opt_li1only] && $::batik::opt_li1only} { return li1 }
    if {[dict get $nl allow_met1] || ([info exists ::batik::opt_allowm1] && $::batik::opt_allowm1)} { return met1 }
    return fallback
}

proc batik::build {file dir} {
    set nl [batik::fold::prefold [batik::spice::read $file]]
    set name [dict get $nl name]
    set cell [dict get $nl cell]
    set ord [batik::build_order $nl]
    set mode [batik::route_mode $nl]
    set only [expr {[info exists ::batik::opt_sites] ? $::batik::opt_sites : ""}]
    # phases {ALLOWM1 MET1_ONLY}: the fallback tries li1 alone first
    set phases [dict get {li1 {{0 0}} met1 {{1 0}} fallback {{0 0} {1 1}}} $mode]
    set log {}
    set done 0
    set natt 0
    set wmins {}
    set ndev [llength [dict get $nl devices]]
    set li1skip 0
    foreach ph $phases {
        lassign $ph allowm1 m1only
        # the fallback's li1 phase, like a cell allowed met1, is not run for a
        # cell above route li_try_max_devices devices: none that large has
        # routed on li1 alone, and each failed attempt costs most of a build
        if {$mode eq "fallback" && !$allowm1 && $ndev > [batik::t route li_try_max_devices]} {
            lappend log "li1 alone not tried: $ndev devices, above the template's route li_try_max_devices"
            set li1skip 1
            continue
        }
        lassign [batik::plan $nl $ord $allowm1 $only] fcs atts cinfo all0
        if {$m1only} { set atts [lsearch -all -inline -index 1 -exact $atts 1] }
        lappend wmins {*}[lmap e $all0 {lindex $e 0}]
        if {$atts eq ""} continue
        lappend log {*}$cinfo
        foreach r [batik::run_attempts $nl $fcs $atts] {
            incr natt
            lappend log {*}[dict get $r log]
            switch -- [dict get $r status] {
                error { return -options [dict get $r opts] [dict get $r msg] }
                fail { set lastfail [dict get $r lastfail]; set lastnet [dict get $r lastnet] }
                ok { set pl [dict get $r pl]; set rt [dict get $r rt]; set watt [dict get $r att]; set done 1 }
            }
        }
        if {$done} break
    }
    set how [dict get {li1 "on li1 alone (--li1-only)" met1 "on li1 and met1" fallback "on li1 alone, then on li1 and met1"} $mode]
    if {$li1skip} { set how "on li1 and met1 (li1 alone not tried above [batik::t route li_try_max_devices] devices)" }
    if {$natt == 0} {
        if {$only ne ""} {
            set wmin [lindex [lsort -integer $wmins] 0]
            return -code error -errorcode {BATIK ROUTE} "cell $cell: cannot route in $only sites $how: no placement is $only sites wide (the narrowest is $wmin)"
        }
        return -code error -errorcode {BATIK ROUTE} "cell $cell: no layout attempt allowed"
    }
    if {!$done} {
        # the attempts, for the user who must now change the schematic or table
        foreach l $log { puts stderr "batik: $cell: $l" }
        set where [expr {$only ne "" ? " in $only sites" : ""}]
        return -code error -errorcode [list BATIK ROUTE $lastnet] \
            "cell $cell: $lastfail$where $how ($natt layout attempts, the template's bounded list)"
    }
    set sites [expr {[dict get $pl W] / [dict get [batik::place::K] site]}]
    set m1nets [dict get $rt met1]
    if {[llength $m1nets] && $mode eq "li1"} {
        return -code error -errorcode [list BATIK ROUTE [lindex $m1nets 0]] "cell $cell: net [lindex $m1nets 0] routed on met1, which --li1-only does not allow"
    }
    if {[llength $m1nets]} {
        # one line: the nets a block router will find met1 on inside the cell
        puts stderr "batik: warning: cell $cell: met1 inside the cell for net[expr {[llength $m1nets] > 1 ? "s" : ""}] [join $m1nets ,][expr {$mode ne "fallback" ? " (met1 allowed: allow-met1)" : $li1skip ? " (li1 alone not tried: $ndev devices, above [batik::t route li_try_max_devices])" : " (li1 alone could not route it)"}]"
    }
    # where the width comes from (reports/width.tsv): the order's diffusion
    # pitches, what the pad chain added, what routing added
    lassign $watt wci wm1 wspread wextra wjog
    set p0 [batik::place::place $nl [lindex $fcs $wci] 0 0 $wjog]
    set wplace [expr {[dict get $p0 W] / [dict get [batik::place::K] site]}]
    set pt [dict get $pl pitches]
    set rep "cell $name\nsites $sites\nbreaks [dict get $ord breaks]\nmet1 [expr {[llength $m1nets] ? [join $m1nets ,] : "none"}]\n"
    append rep "width order [dict get $pl Word] place $wplace final $sites spread $wspread extra $wextra\n"
    append rep "pitches columns [llength [dict get $pl gx]] contacted [dict get $pt cont] uncontacted [dict get $pt unc] breaks [dict get $pt brk] steps [dict get $pt step]\n"
    append rep "winner order $wci met1 $wm1 jog $wjog\n"
    if {[llength $m1nets]} {
        if {$mode eq "met1"} {
            append rep "note: met1 allowed (allow-met1); the narrowest layout that routed uses it for nets [join $m1nets ,]\n"
        } elseif {$li1skip} {
            append rep "note: li1 alone not tried ($ndev devices); met1 used for nets [join $m1nets ,]\n"
        } else {
            append rep "note: li1+poly could not route this cell; met1 used for nets [join $m1nets ,]\n"
        }
    }
    append rep [join $log \n] \n
    set work [file join [file normalize $dir] .work.[pid]]
    set made [expr {![file isdirectory $dir]}]
    file delete -force $work
    file mkdir $work
    set here [pwd]
    cd $work
    set rc [catch {
        batik::paint::paint $name $pl $rt
        batik::pins::pins $nl $pl $rt
    } err opts]
    cd $here
    file delete -force $work
    if {$made} { catch {file delete $dir} }
    if {$rc} { return -options $opts $err }
    set stage [batik::views::stage $name $dir]
    if {[info exists ::batik::opt_nocheck] && $::batik::opt_nocheck} {
        append rep "selfcheck skipped (--no-check)\n"
    } else {
        if {[catch {batik::selfcheck::run $name [file join $stage $name.mag] [file normalize $file] [file join $stage check]} res opts]} {
            batik::views::discard $stage $dir
            return -options $opts $res
        }
        file delete -force [file join $stage check]
        append rep "[dict get $res line]\n"
        puts [format "batik: self-check %s: DRC %.1f s, LVS %.1f s" $name [dict get $res drc_s] [dict get $res lvs_s]]
    }
    return [batik::views::commit $stage $dir $name [list $name.route.txt $rep]]
}

if {![info exists ::env(BATIK_NORUN)]} {
    set a [expr {[info exists ::env(BATIK_ARGS)] ? $::env(BATIK_ARGS) : ""}]
    if {[llength $a] < 2} {
        puts stderr "batik: build.tcl needs BATIK_ARGS=\"FILE.spice DIR ?--allow-met1|--li1-only? ?--no-check? ?--sites N?\""
        exit 2
    }
    set ::batik::opt_allowm1 0
    set opts [lrange $a 2 end]
    for {set i 0} {$i < [llength $opts]} {incr i} {
        set o [lindex $opts $i]
        switch -- $o {
            --allow-met1 { set ::batik::opt_allowm1 1 }
            --li1-only { set ::batik::opt_li1only 1 }
            --no-check { set ::batik::opt_nocheck 1 }
            --sites {
                set ::batik::opt_sites [lindex $opts [incr i]]
                if {![string is integer -strict $::batik::opt_sites] || $::batik::opt_sites < 1} {
                    puts stderr "batik: --sites needs a whole number of sites, not '$::batik::opt_sites'"; exit 2
                }
            }
            default { puts stderr "batik: unknown build option $o"; exit 2 }
        }
    }
    if {[catch {batik::build {*}[lrange $a 0 1]} res]} {
        puts stderr "batik: $res"
        exit 1
    }
    foreach f $res { puts "batik: wrote $f" }
    exit 0
}
