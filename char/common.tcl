# char/common.tcl -- shared helpers of the characterisation scripts.
set ::CHAR_DIR [file dirname [file normalize [info script]]]
set ::ROOT [file dirname $::CHAR_DIR]
source [file join $::CHAR_DIR models.tcl]

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}
set ::PDK_ROOT [env_or PDK_ROOT /opt/pdk]
# NETLIST_DIR: NAME.spice files whose top subckt is batik__NAME (default
# build/netlists, the extracted ones: a figure of the schematic says nothing
# of the layout; point it at cells/ on purpose for a schematic run)
set ::NETLIST_DIR [file normalize [env_or NETLIST_DIR [file join $::ROOT build netlists]]]

# The CI corners: name -> {process temperature voltage}, from spec/batik.tcl
source [file join $::ROOT spec batik.tcl]
set ::CORNERS {}
foreach c [spec ci_corners] {
    dict set ::CORNERS $c [list [spec corner $c process] [spec corner $c temperature] [spec corner $c vdd]]
}
# a logic level, in VDD: 1 above SWING, 0 below 1 - SWING (func.tcl, dml.tcl)
set ::SWING [spec tol swing]

# Settle time after each input ramp of a char.tcl table point: S0 ns +
# K ns/pF x load, set at the CI corner of the same process class, with room
# for the slowest sensitising state of any cell: xor4_1's A falling with
# B=1 C=D=0 ripples through all three stages, 50 % out after 0.62 ns at tt
# and 0.99 ns at ss with the smallest load, 80 % some 0.06 / 0.09 ns later
# (at tt 0.6 ns was too short), and dmlnor2af_2's 2-stack of 0.42 pFETs
# into a drive-2 output needs 1.1 ns to finish a 20-80 % rise at ss. Any
# other corner scales both by its hd neighbour's slowdown against that
# corner (cells.tcl hd_slowdown).
set ::SETTLE {
    tt_025C_1v80 {1.0 120.0}
    ss_100C_1v60 {1.6 220.0}
}
# gmin (S): ngspice puts it across every pn junction and, at its default
# 1e-12 S, carries 1.8 pA per reverse-biased junction at 1.8 V: more than a
# cell's real leakage (inv_1 at tt: 0.12 pA with A low). The leakage states
# (DC op) run at LEAK_GMIN, where the result no longer depends on gmin
# (1e-15 and 1e-18 agree within 3 % on inv_1, xor2_1, xor3_1, DML nand/nor,
# both CI corners); transients keep the default.
set ::TRAN_GMIN 1e-12
set ::LEAK_GMIN 1e-18

proc settle_ref {p} { return [expr {$p eq "ss" ? "ss_100C_1v60" : "tt_025C_1v80"}] }

# read_tsv FILE -> the rows of a tab-separated table as dicts (column ->
# value): blank lines and comment lines (#) skipped, the first other line is
# the header
proc read_tsv {file} {
    set cols {}; set rows {}
    foreach line [split [slurp $file] \n] {
        if {$line eq "" || [string match "#*" $line]} continue
        set f [split $line \t]
        if {![llength $cols]} { set cols $f; continue }
        set r {}
        foreach k $cols v $f { dict set r $k $v }
        lappend rows $r
    }
    return $rows
}

# the commit a run is of, as the reports name it (scripts/rev.sh)
proc run_rev {} { return [exec bash [file join $::ROOT scripts rev.sh]] }

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# .spiceinit for a run directory: the kit's spinit, one thread per process
# (parallelism comes from running one ngspice per core). ngspice is built
# with OpenMP here and uses more than one thread unless num_threads says 1,
# so every directory ngspice runs in gets this file.
proc write_spiceinit {dir} {
    set t [slurp [file join $::PDK_ROOT sky130A libs.tech combined spinit]]
    append t "\nset num_threads=1\n"
    spit [file join $dir .spiceinit] $t
}

# worker_dir RUN NAME -> RUN/NAME, emptied and holding its own .spiceinit:
# the run folder of one parallel worker (its decks, log and status files),
# shared with no other worker.
proc worker_dir {run name} {
    set d [file join $run $name]
    file delete -force $d
    file mkdir $d
    write_spiceinit $d
    return $d
}

# Ensure build/models holds the corner-suffixed models (flavour: env MODELS,
# default combined); returns the dir.
proc ensure_models {procs} {
    return [::charmodels::ensure [file join $::ROOT build models] $procs [env_or MODELS combined]]
}

# Run ngspice in batch on DECK in DIR; returns {seconds output}.
proc run_ngspice {dir deck {pin ""}} {
    set t0 [clock milliseconds]
    set cmd [list ngspice -b $deck]
    if {$pin ne ""} { set cmd [linsert $cmd 0 taskset -c $pin] }
    set here [pwd]; cd $dir
    catch {exec {*}$cmd 2>@1} out
    cd $here
    return [list [expr {([clock milliseconds]-$t0)/1000.0}] $out]
}

proc meas_values {out} {
    set r {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)} $line -> k v]} { dict set r $k $v }
    }
    return $r
}

# Background jobs: job_start runs the shell command CMD in DIR, its output in
# DIR/NAME.log, its exit status in DIR/NAME.done when it ends (the .done
# file is the only signal: no pids to reap). NAME may name a sub-folder
# (w3/w3: a worker's own run folder, worker_dir): CMD then runs in it.
proc job_start {dir name cmd} {
    set wd [file join $dir [file dirname $name]]
    set b [file tail $name]
    file delete -force $dir/$name.log $dir/$name.done
    exec sh -c "cd '$wd' && { $cmd ; } > $b.log 2>&1; echo \$? > $b.done" &
}
# How many of the jobs NAMES in DIR are still running.
proc jobs_running {dir names} {
    set left 0
    foreach n $names { if {![file exists $dir/$n.done]} { incr left } }
    return $left
}
# Block until at most MAX (default 0) of NAMES are running.
proc jobs_wait {dir names {max 0}} {
    while {[jobs_running $dir $names] > $max} { after 100 }
}
proc job_rc {dir name} { return [string trim [slurp $dir/$name.done]] }
