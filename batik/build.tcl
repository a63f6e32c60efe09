# batik/build.tcl -- top-level cell build, run inside Magic batch mode:
#
#   BATIK_ARGS="FILE.spice DIR ?--no-met1?" magic -dnull -noconsole -rcfile .../sky130A.magicrc batik/build.tcl
#
# Reads the .subckt, orders the columns, folds, places, routes, pins and
# paints it, and writes DIR/NAME.mag, DIR/NAME.gds and DIR/NAME.route.txt
# (NAME = the .subckt name, e.g. batik__inv_1, also the Magic/GDS cell name).
# Layout attempts in the order of the template's `route attempts` list
# {MET1 SPREAD EXTRA} until one routes: MET1 1 allows met1 wires (reported in
# NAME.route.txt), SPREAD um is added to every gate gap, EXTRA sites to W.
# Errors print "batik: MESSAGE" on stderr and exit 1; no output is written.
set ::batik_dir [file dirname [file normalize [info script]]]
foreach f {template spice graph order fold place paint route pins views} {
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

# attempt NL FC ATT -> dict: status ok (pl rt) | fail (lastfail lastnet) |
# error (msg opts), and log (lines for NAME.route.txt).  Pure Tcl, so the
# attempts can also run in tclsh children (batik/attempt.tcl).
proc batik::attempt {nl fc att} {
    lassign $att m1 spread extra
    set pl [batik::place::place $nl $fc $spread $extra]
    set log {}
    # the router steers met1 off every pin's landing via; an attempt
    # whose met1 still blocks a pin is rejected
    foreach keep [expr {$m1 ? {1 0} : {1}}] {
        if {[catch {batik::route::route $pl $m1 $keep} rt opts]} {
            set ec [dict get $opts -errorcode]
            if {[lrange $ec 0 1] ne {BATIK ROUTE}} {
                return [dict create status error msg $rt opts $opts log $log]
            }
            lappend log "attempt met1=$m1 spread=$spread extra=$extra pinkeep=$keep: $rt"
            set lastfail $rt
            set lastnet [lindex $ec 2]
            continue
        }
        set rt [batik::route::pin_repick $rt $pl]
        set blk [batik::route::pin_blocked $rt $pl]
        if {$blk ne ""} {
            lappend log "attempt met1=$m1 spread=$spread extra=$extra pinkeep=$keep: met1 blocks pin access of [join $blk ,]"
            set lastfail "met1 blocks the access via of pin [lindex $blk 0]"
            set lastnet [lindex $blk 0]
            continue
        }
        lappend log "attempt met1=$m1 spread=$spread extra=$extra: routed"
        return [dict create status ok pl $pl rt $rt log $log]
    }
    return [dict create status fail lastfail $lastfail lastnet $lastnet log $log]
}

# run_attempts NL FC ATTS -> the results of ATTS in order, up to and with the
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

proc batik::build {file dir} {
    set nl [batik::spice::read $file]
    set name [dict get $nl name]
    set ord [batik::build_order $nl]
    set fc [batik::fold::fold $nl $ord]
    set atts {}
    foreach att [batik::t route attempts] {
        if {[lindex $att 0] && [info exists ::batik::opt_nomet1] && $::batik::opt_nomet1} continue
        lappend atts $att
    }
    if {$atts eq ""} {
        return -code error -errorcode {BATIK ROUTE} "cell [dict get $nl cell]: no layout attempt allowed"
    }
    set log {}
    set done 0
    foreach r [batik::run_attempts $nl $fc $atts] {
        lappend log {*}[dict get $r log]
        switch -- [dict get $r status] {
            error { return -options [dict get $r opts] [dict get $r msg] }
            fail { set lastfail [dict get $r lastfail]; set lastnet [dict get $r lastnet] }
            ok { set pl [dict get $r pl]; set rt [dict get $r rt]; set done 1 }
        }
    }
    if {!$done} {
        # the attempts, for the user who must now change the schematic or table
        foreach l $log { puts stderr "batik: [dict get $nl cell]: $l" }
        return -code error -errorcode [list BATIK ROUTE $lastnet] \
            "cell [dict get $nl cell]: $lastfail"
    }
    set sites [expr {[dict get $pl W] / [dict get [batik::place::K] site]}]
    set m1nets [dict get $rt met1]
    set rep "cell $name\nsites $sites\nbreaks [dict get $ord breaks]\nmet1 [expr {[llength $m1nets] ? [join $m1nets ,] : "none"}]\n"
    if {[llength $m1nets]} {
        append rep "note: li1+poly could not route this cell; met1 used for nets [join $m1nets ,]\n"
    }
    append rep [join $log \n] \n
    set work [file join [file normalize $dir] .work.[pid]]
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
    if {$rc} { return -options $opts $err }
    return [batik::views::write_mag_gds $name $dir [list $name.route.txt $rep]]
}

if {![info exists ::env(BATIK_NORUN)]} {
    set a [expr {[info exists ::env(BATIK_ARGS)] ? $::env(BATIK_ARGS) : ""}]
    if {[llength $a] < 2} {
        puts stderr "batik: build.tcl needs BATIK_ARGS=\"FILE.spice DIR ?--no-met1?\""
        exit 2
    }
    set ::batik::opt_nomet1 0
    foreach o [lrange $a 2 end] {
        switch -- $o {
            --no-met1 { set ::batik::opt_nomet1 1 }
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
