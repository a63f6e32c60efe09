# batik/cli.tcl -- driver behind bin/batik (runs in tclsh).
#
#   bin/batik order FILE.spice        column order, flips and breaks
#   bin/batik build FILE.spice -o DIR ?--allow-met1|--li1-only? ?--no-check? ?--sites N?
#       runs magic -dnull -noconsole -rcfile <kit magicrc> batik/build.tcl with
#       BATIK_ARGS = Tcl list {FILE DIR ?ARGS?} (absolute paths) in the
#       environment; exits 2 with "build: not available" until build.tcl exists.
#   bin/batik magicrc                 prints the kit magicrc path
#
# Input errors (errorcode BATIK INPUT) go to stderr, exit status 1.

set ::BATIK_DIR [file dirname [file normalize [info script]]]
source [file join $::BATIK_DIR template.tcl]

proc usage {} {
    puts stderr "usage: batik order FILE.spice\n       batik build FILE.spice -o DIR ?--allow-met1|--li1-only? ?--no-check? ?--sites N?\n       batik magicrc"
    exit 2
}

proc load_stages {args} {
    foreach s $args {
        set f [file join $::BATIK_DIR $s.tcl]
        if {![file exists $f]} {
            puts stderr "batik: stage $s not available ($f missing)"
            exit 2
        }
        source $f
    }
}

# Runs SCRIPT; an input error prints its message and exits 1.
proc guarded {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        if {[lrange [dict get $opts -errorcode] 0 1] eq {BATIK INPUT}} {
            puts stderr $msg
            exit 1
        }
        return -options $opts $msg
    }
    return $msg
}

proc slot_text {slot devs} {
    if {$slot eq ""} { return [list - "" 0] }
    set name [dict get $slot dev]
    set flip [expr {![string equal -nocase [dict get $slot left] [dict get [dict get $devs $name] d]]}]
    return [list $name "[dict get $slot left]|[dict get $slot right]" $flip]
}

proc cmd_order {argv} {
    if {[llength $argv] != 1} { usage }
    load_stages spice graph order
    set file [lindex $argv 0]
    set nl [guarded { batik::spice::read $file }]
    set o [batik::order::order $nl]
    set devs [dict create]
    foreach d [dict get $nl devices] { dict set devs [dict get $d name] $d }
    set cols [dict get $o columns]
    puts "cell [dict get $nl cell]: [llength [dict get $nl devices]] devices, [llength $cols] columns"
    puts [format "%-4s %-8s %-10s %-22s %-10s %-22s %s" col gate p left|right n left|right break]
    set flips {}
    set last [dict create p "" n ""]
    set i 0
    foreach col $cols {
        set brk {}
        foreach row {p n} {
            set s [dict get $col $row]
            if {$s eq ""} { continue }
            set l [dict get $last $row]
            if {$l ne "" && ![string equal -nocase $l [dict get $s left]]} { lappend brk $row }
            dict set last $row [dict get $s right]
        }
        lassign [slot_text [dict get $col p] $devs] pd pt pf
        lassign [slot_text [dict get $col n] $devs] nd nt nf
        if {$pf} { lappend flips $pd }
        if {$nf} { lappend flips $nd }
        puts [format "%-4d %-8s %-10s %-22s %-10s %-22s %s" $i [dict get $col gate] \
                  $pd $pt $nd $nt [expr {[llength $brk] ? "before ([join $brk ,])" : ""}]]
        incr i
    }
    puts "flips [expr {[llength $flips] ? [join $flips] : "none"}] (flipped = left is the source)"
    set b [dict get $o breaks]
    if {[dict get $o exact]} {
        puts "breaks $b (min over all orderings) P [dict get $o pbreaks] N [dict get $o nbreaks]"
    } else {
        puts "breaks $b (heuristic, not proven minimal) P [dict get $o pbreaks] N [dict get $o nbreaks]"
    }
    puts "exact [dict get $o exact]"
}

proc cmd_build {argv} {
    set build [file join $::BATIK_DIR build.tcl]
    if {![file exists $build]} {
        puts stderr "build: not available"
        exit 2
    }
    set file ""; set out ""; set rest {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-o"} {
            incr i
            set out [lindex $argv $i]
        } elseif {$file eq "" && ![string match -* $a]} {
            set file $a
        } else {
            lappend rest $a
        }
    }
    if {$file eq "" || $out eq ""} { usage }
    if {![file readable $file]} {
        puts stderr "$file:0: cannot read file"
        exit 1
    }
    set ::env(BATIK_ARGS) [list [file normalize $file] [file normalize $out] {*}$rest]
    set rc [batik::pdkfile magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $build </dev/null >@stdout 2>@stderr} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { exit [lindex $ec 2] }
        puts stderr "batik build: $msg"
        exit 2
    }
}

set argv [lassign $argv cmd]
switch -- $cmd {
    order   { cmd_order $argv }
    build   { cmd_build $argv }
    magicrc { puts [batik::pdkfile magicrc] }
    default { usage }
}
