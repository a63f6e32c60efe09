# flow/drc_magic.tcl -- Magic full-style DRC of a merged block GDS.
#   BATIK_GDS=x.gds BATIK_TOP=top magic -dnull -noconsole -rcfile $RC flow/drc_magic.tcl
# Judged from `drc listall why` on the top cell (it lists the children's
# errors too), never from `drc count`. Prints
#   MAGICDRC N [rule xK; ...]   and   MAGICDRCDONE
# Tcl errors print "MAGICDRCERROR msg".
proc main {} {
    set gds $::env(BATIK_GDS); set top $::env(BATIK_TOP)
    drc off
    gds read $gds
    load $top
    drc on
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set errs [drc listall why]
    set total 0; set desc {}
    foreach {why boxes} $errs {
        set k [llength $boxes]
        incr total $k
        lappend desc "$why x$k"
    }
    puts "MAGICDRC $total [join $desc {; }]"
}
if {[catch main err]} { puts "MAGICDRCERROR $err" }
puts MAGICDRCDONE
quit -noprompt
