# check/lvs_judge.tcl -- judge one netgen LVS run from its JSON and text.
#   tclsh check/lvs_judge.tcl NAME OUT.json OUT.txt
# netgen always exits 0, and "Circuits match uniquely." can be followed by
# "Property errors were found.", so a match needs ALL of: every circuit in the
# JSON has equal device and net counts, no badnets, no badelements, no
# property errors, pin lists equal name for name (no "(no matching pin)");
# and the text says "Circuits match uniquely." without property or pin errors.
# Prints "LVS NAME match" or "LVS NAME mismatch (why; ...)"; exit 0/1.

# --- a small JSON reader: objects -> dicts, arrays -> lists, scalars -> strings
proc jparse {s} {
    set ::J $s; set ::P 0
    set v [jval]
    return $v
}
proc jws {} { while {[string is space -strict [string index $::J $::P]]} { incr ::P } }
proc jval {} {
    jws
    set c [string index $::J $::P]
    switch -- $c {
        "\{" {
            incr ::P; set d [dict create]; jws
            if {[string index $::J $::P] eq "\}"} { incr ::P; return $d }
            while 1 {
                jws; set k [jval]; jws
                if {[string index $::J $::P] ne ":"} { error "json: ':' expected at $::P" }
                incr ::P
                dict set d $k [jval]; jws
                set c [string index $::J $::P]; incr ::P
                if {$c eq "\}"} { return $d }
                if {$c ne ","} { error "json: ',' or '\}' expected at $::P" }
            }
        }
        "\[" {
            incr ::P; set l {}; jws
            if {[string index $::J $::P] eq "\]"} { incr ::P; return $l }
            while 1 {
                lappend l [jval]; jws
                set c [string index $::J $::P]; incr ::P
                if {$c eq "\]"} { return $l }
                if {$c ne ","} { error "json: ',' or '\]' expected at $::P" }
            }
        }
        "\"" {
            incr ::P; set out ""
            while 1 {
                set c [string index $::J $::P]; incr ::P
                if {$c eq ""} { error "json: unterminated string" }
                if {$c eq "\""} { return $out }
                if {$c eq "\\"} {
                    set e [string index $::J $::P]; incr ::P
                    switch -- $e {
                        n { append out \n } t { append out \t } r { append out \r }
                        b { append out \b } f { append out \f }
                        u { append out [format %c 0x[string range $::J $::P [expr {$::P+3}]]]; incr ::P 4 }
                        default { append out $e }
                    }
                } else { append out $c }
            }
        }
        default {
            if {[regexp -start $::P {\A(-?[0-9.eE+-]+|true|false|null)} $::J -> tok]} {
                incr ::P [string length $tok]; return $tok
            }
            error "json: bad token at $::P: [string range $::J $::P [expr {$::P+20}]]"
        }
    }
}

lassign $argv name jf tf
set why {}
if {![file exists $jf]} {
    puts "LVS $name mismatch (no netgen JSON)"; exit 1
}
set fh [open $jf]; set js [read $fh]; close $fh
set fh [open $tf]; set txt [read $fh]; close $fh
if {[catch {jparse $js} data]} {
    puts "LVS $name mismatch (unreadable JSON: $data)"; exit 1
}
set ncirc 0
foreach c $data {
    if {![dict exists $c name]} continue
    incr ncirc
    set cn [join [dict get $c name] /]
    if {[dict exists $c devices]} {
        lassign [dict get $c devices] a b
        if {[lsort $a] ne [lsort $b]} { lappend why "$cn devices [join $a ,] vs [join $b ,]" }
    }
    if {[dict exists $c nets]} {
        lassign [dict get $c nets] a b
        if {$a != $b} { lappend why "$cn nets $a vs $b" }
    }
    foreach k {badnets badelements properties} {
        if {[dict exists $c $k] && [llength [dict get $c $k]]} {
            lappend why "$cn $k [llength [dict get $c $k]]: [string range [dict get $c $k] 0 150]"
        }
    }
    if {[dict exists $c pins]} {
        lassign [dict get $c pins] a b
        if {[llength $a] != [llength $b]} { lappend why "$cn pin count [llength $a] vs [llength $b]" }
        foreach p $a q $b {
            if {[string tolower $p] ne [string tolower $q] || [string match "(no matching*" $p] || [string match "(no matching*" $q]} {
                lappend why "$cn pin $p vs $q"
            }
        }
    }
}
if {$ncirc == 0} { lappend why "no circuit in JSON" }
if {![string match "*Circuits match uniquely.*" $txt]} {
    set fr ""; regexp {Final result: ([^\n]*)} $txt -> fr
    lappend why "netgen: [expr {$fr ne {} ? $fr : {no final result}}]"
}
if {[string match "*Property errors were found*" $txt]} { lappend why "netgen: property errors" }
if {[string match "*failed pin matching*" $txt]} { lappend why "netgen: pin matching failed" }
if {[llength $why]} {
    puts "LVS $name mismatch ([join $why {; }])"; exit 1
}
puts "LVS $name match"
