# batik/spice.tcl -- the SPICE reader: one hand-written .subckt -> netlist dict.
#
#   batik::spice::read FILE       -> netlist dict (format in batik/README.md)
#   batik::spice::summary NETLIST -> list of one-line device summaries
#   batik::spice::describe NETLIST ?CHAN? -> prints summary, one line a device
#
# Every input error is raised as
#   return -code error -errorcode {BATIK INPUT} "FILE:LINE: cause"
# where LINE is the first physical line of the offending (logical) line.
# Numbers (model names, L, wmin, power pins) come only from batik::t.
# Plain Tcl 8.6; runs in tclsh and in Magic.

namespace eval batik::spice {
    namespace export read summary describe

    # Instance parameters that are accepted and ignored (geometry of the
    # source/drain areas and similar); any other unknown name is ignored too,
    # but these are listed so that the intent is clear.
    variable ignored {ad as pd ps sa sb sd nrd nrs sc sca scb scc topography
                      perim area}
}

# fail FILE LINE MSG -- raise the user-facing input error.
proc batik::spice::fail {file line msg} {
    return -code error -errorcode {BATIK INPUT} "$file:$line: $msg"
}

# lines TEXT -> list of {LINENO TEXT} logical lines: comment and blank lines
# dropped, '+' continuation lines joined onto the line they continue.
proc batik::spice::lines {text} {
    set out {}
    set n 0
    foreach raw [split [string map {"\r" ""} $text] "\n"] {
        incr n
        set s [string trim $raw]
        if {$s eq "" || [string index $s 0] eq "*"} continue
        if {[string index $s 0] eq "+"} {
            if {[llength $out] == 0} {
                lappend out [list $n [string range $s 1 end] orphan]
                continue
            }
            lset out end 1 "[lindex $out end 1] [string range $s 1 end]"
            continue
        }
        lappend out [list $n $s]
    }
    return $out
}

# tokens TEXT -> list of tokens. Whitespace separates tokens; '=' is a token
# of its own; '...', "..." and {...} are kept whole (quotes included).
# End-of-line comments as ngspice 45 reads them (measured with its `listing`):
# ';' and '//' anywhere outside quotes, '$' and '--' at the start of a token
# (after white space); 'W=0.36$x' is no comment to ngspice, nor here.
# Returns {ok TOKENS} or {err MESSAGE}.
proc batik::spice::tokens {text} {
    set toks {}
    set cur ""
    set i 0
    set len [string length $text]
    while {$i < $len} {
        set c [string index $text $i]
        if {$c in {"'" "\"" "\{"}} {
            set close [expr {$c eq "\{" ? "\}" : $c}]
            set j [string first $close $text [expr {$i + 1}]]
            if {$j < 0} { return [list err "unterminated $c in '$text'"] }
            append cur [string range $text $i $j]
            set i [expr {$j + 1}]
            continue
        }
        if {[string is space $c]} {
            if {$cur ne ""} { lappend toks $cur; set cur "" }
        } elseif {$c eq "="} {
            if {$cur ne ""} { lappend toks $cur; set cur "" }
            lappend toks =
        } elseif {$c eq ";" || [string range $text $i [expr {$i + 1}]] eq "//"} {
            break
        } elseif {$cur eq "" && ($c eq "\$" || [string range $text $i [expr {$i + 1}]] eq "--")} {
            break
        } else {
            append cur $c
        }
        incr i
    }
    if {$cur ne ""} { lappend toks $cur }
    return [list ok $toks]
}

# length FILE LINE WHAT VALUE -> microns. Accepts microns as the kit and
# xschem write them (0.42), a 'u' suffix (0.42u), an 'n' suffix (420n) and
# plain SI metres (4.2e-7; any plain value below 1e-3 is taken as metres).
proc batik::spice::length {file line what value} {
    if {[regexp {^['"\{]} $value]} {
        fail $file $line "$what: expression '$value' not supported (write a plain number)"
    }
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$} \
              $value -> num suffix]} {
        fail $file $line "$what: bad number '$value'"
    }
    set num [expr {double($num)}]
    switch -- [string tolower $suffix] {
        ""      { set um [expr {abs($num) < 1e-3 ? $num * 1e6 : $num}] }
        u - um  { set um $num }
        n - nm  { set um [expr {$num * 1e-3}] }
        default { fail $file $line "$what: bad number '$value' (unit suffix '$suffix' not supported; use microns, u or n)" }
    }
    if {$um <= 0} { fail $file $line "$what: must be positive, got '$value'" }
    return $um
}

# count FILE LINE WHAT VALUE -> positive integer (nf, m).
proc batik::spice::count {file line what value} {
    if {![regexp {^[0-9]+(?:\.0*)?$} $value] || [scan $value %d] < 1} {
        fail $file $line "$what: bad number '$value' (a positive integer is needed)"
    }
    return [scan $value %d]
}

# fmt UM -> shortest decimal string (0.42, 1, 0.15).
proc batik::spice::fmt {um} {
    set s [format %.6f $um]
    set s [string trimright $s 0]
    return [string trimright $s .]
}

proc batik::spice::read {file} {
    if {[catch {open $file r} fh]} {
        fail $file 0 "cannot read file ([string trim $fh])"
    }
    set text [::read $fh]
    close $fh
    set nphys [llength [split [string trimright $text "\n"] "\n"]]
    if {$nphys < 1} { set nphys 1 }

    set lmin   [batik::t device l]
    set power  [batik::t power_pins]
    set models {}
    set narrow {}
    foreach row {p n} {
        dict set models [string tolower [batik::t rows $row model]] $row
        # the kit's name of a finger narrower than narrow_below (what Magic
        # extracts and hd's netlists say) is accepted for such a finger
        dict set models [string tolower [batik::t rows $row narrow_model]] $row
        dict set narrow [string tolower [batik::t rows $row narrow_model]] [batik::t rows $row narrow_below]
    }
    variable ignored

    set state before          ;# before | inside | after
    set name ""; set subline 0
    set ports {}; set portkey {}   ;# portkey: UPPER -> port as written
    set devices {}; set seen {}    ;# seen: UPPER device name -> line

    foreach rec [lines $text] {
        lassign $rec line body orphan
        if {$orphan ne ""} {
            fail $file $line "continuation line '+' with no line to continue"
        }
        lassign [tokens $body] status toks
        if {$status ne "ok"} { fail $file $line $toks }
        if {[llength $toks] == 0} continue
        set first [lindex $toks 0]
        set kw [string tolower $first]

        # ---- dot commands
        if {[string index $kw 0] eq "."} {
            switch -- $kw {
                .subckt {
                    if {$state ne "before"} {
                        fail $file $line "second .subckt: batik reads exactly one .subckt per file"
                    }
                    if {[lsearch -exact $toks =] >= 0 || [string tolower [lindex $toks end]] eq "params:"} {
                        fail $file $line ".subckt parameters are not supported"
                    }
                    if {[llength $toks] < 2} {
                        fail $file $line ".subckt without a name"
                    }
                    set name [lindex $toks 1]
                    set subline $line
                    foreach p [lrange $toks 2 end] {
                        set k [string toupper $p]
                        if {[dict exists $portkey $k]} {
                            fail $file $line "port '$p' listed twice in .subckt $name"
                        }
                        dict set portkey $k $p
                        lappend ports $p
                    }
                    set missing {}
                    foreach pp $power {
                        if {![dict exists $portkey [string toupper $pp]]} { lappend missing $pp }
                    }
                    if {[llength $missing]} {
                        fail $file $line ".subckt $name: port list lacks power pin(s) [join $missing {, }] (needs all of [join $power { }])"
                    }
                    set state inside
                }
                .ends {
                    if {$state ne "inside"} {
                        fail $file $line ".ends without a matching .subckt"
                    }
                    if {[llength $toks] > 1 && ![string equal -nocase [lindex $toks 1] $name]} {
                        fail $file $line ".ends [lindex $toks 1] does not close .subckt $name"
                    }
                    set state after
                }
                default {
                    if {$state eq "inside"} {
                        fail $file $line "unsupported command '$first' inside .subckt $name"
                    }
                    # .include/.lib/.param/.option/.global/.end/... outside
                    # the subcircuit: not ours, ignored.
                }
            }
            continue
        }

        # ---- element lines
        if {$state ne "inside"} {
            fail $file $line "element '$first' outside .subckt (batik reads one .subckt and nothing else)"
        }
        set letter [string toupper [string index $first 0]]
        if {$letter ni {M X}} {
            fail $file $line "unsupported element '$first' (only M or X transistors of [join [dict keys $models] { / }])"
        }
        if {[dict exists $seen [string toupper $first]]} {
            fail $file $line "duplicate device name '$first' (first on line [dict get $seen [string toupper $first]])"
        }

        # split into positional words and name=value parameters
        set pos {}; set params {}
        set n [llength $toks]
        for {set i 1} {$i < $n} {incr i} {
            set tk [lindex $toks $i]
            if {[lindex $toks [expr {$i + 1}]] eq "="} {
                if {$i + 2 >= $n} { fail $file $line "$first: parameter '$tk' has no value" }
                set key [string tolower $tk]
                if {[dict exists $params $key]} {
                    fail $file $line "$first: parameter '$tk' given twice"
                }
                dict set params $key [lindex $toks [expr {$i + 2}]]
                incr i 2
            } elseif {$tk eq "="} {
                fail $file $line "$first: '=' without a parameter name"
            } elseif {[dict size $params] > 0} {
                fail $file $line "$first: word '$tk' after the parameters"
            } else {
                lappend pos $tk
            }
        }
        if {[llength $pos] < 5} {
            fail $file $line "$first: too few nodes (need d g s b MODEL, got '[join $pos { }]')"
        }
        if {[llength $pos] > 5} {
            fail $file $line "$first: too many nodes (need d g s b MODEL, got '[join $pos { }]')"
        }
        lassign $pos d g s b model
        set mkey [string tolower $model]
        if {![dict exists $models $mkey]} {
            fail $file $line "$first: unknown model '$model' (batik uses [join [dict keys $models] { / }])"
        }
        set type [dict get $models $mkey]

        # nets: ports keep their spelling, other nets are upper-case
        set nets {}
        foreach t {d g s b} {
            set v [set $t]
            set k [string toupper $v]
            dict set nets $t [expr {[dict exists $portkey $k] ? [dict get $portkey $k] : $k}]
        }
        set wantb [expr {$type eq "p" ? "VPB" : "VNB"}]
        if {[string toupper $b] ne $wantb} {
            fail $file $line "$first: bulk of a [expr {$type eq {p} ? {pFET} : {nFET}}] must be $wantb, not '$b'"
        }

        foreach req {w l} {
            if {![dict exists $params $req]} {
                fail $file $line "$first: missing [string toupper $req]="
            }
        }
        set w [length $file $line "$first W" [dict get $params w]]
        set l [length $file $line "$first L" [dict get $params l]]
        if {abs($l - $lmin) > 1e-6} {
            fail $file $line "$first: L=[fmt $l] not supported (batik devices have L=$lmin)"
        }
        set nf 1; set m 1
        if {[dict exists $params nf]} { set nf [count $file $line "$first nf" [dict get $params nf]] }
        # ngspice's MOSFET (an M card) knows m but not mult (the kit's
        # subcircuits, X cards, take both)
        if {$letter eq "M" && [dict exists $params mult]} {
            fail $file $line "$first: mult= is no parameter of ngspice's MOSFET (an M card takes m=)"
        }
        set mset {}
        foreach k {m mult} {
            if {[dict exists $params $k]} {
                set m [count $file $line "$first $k" [dict get $params $k]]
                lappend mset $m
            }
        }
        if {[llength [lsort -unique $mset]] > 1} {
            fail $file $line "$first: m=[lindex $mset 0] and mult=[lindex $mset 1] disagree (mult is an alias of m)"
        }
        set wmin [batik::t rows $type wmin]
        if {$w < $wmin - 1e-6} {
            fail $file $line "$first: W=[fmt $w] below the minimum $wmin for a [expr {$type eq {p} ? {pFET} : {nFET}}]"
        }
        if {$w / $nf < $wmin - 1e-6} {
            fail $file $line "$first: W=[fmt $w] with nf=$nf gives [fmt [expr {$w / $nf}]] per finger, below the minimum $wmin"
        }
        if {[dict exists $narrow $mkey] && $w / $nf >= [dict get $narrow $mkey] - 1e-6} {
            fail $file $line "$first: $model is the kit's name for a finger narrower than [dict get $narrow $mkey] um; W=[fmt $w] nf=$nf is [batik::t rows $type model]"
        }

        dict set seen [string toupper $first] $line
        lappend devices [dict create name $first type $type \
            model [batik::t rows $type model] \
            d [dict get $nets d] g [dict get $nets g] \
            s [dict get $nets s] b [dict get $nets b] \
            w [fmt $w] l [fmt $l] nf $nf m $m line $line]
    }

    if {$state eq "before"} {
        fail $file $nphys "no .subckt found"
    }
    if {$state eq "inside"} {
        fail $file $subline "missing .ends for .subckt $name"
    }
    if {[llength $devices] == 0} {
        fail $file $subline ".subckt $name has no devices"
    }

    # ---- whole-circuit checks
    # gate nets must be driven: a port, or the drain/source of some device
    set chan {}
    foreach dev $devices {
        dict set chan [string toupper [dict get $dev d]] 1
        dict set chan [string toupper [dict get $dev s]] 1
    }
    foreach dev $devices {
        set g [dict get $dev g]
        set k [string toupper $g]
        if {![dict exists $portkey $k] && ![dict exists $chan $k]} {
            fail $file [dict get $dev line] "[dict get $dev name]: gate net '$g' is driven by nothing (not a port, not a drain or source)"
        }
    }

    # supply paths: a pFET must reach VPWR, an nFET VGND, from either of its
    # channel terminals through device channels of any type, or reach a signal
    # port (pass-transistor cells are driven from their inputs). The rails end
    # a path (they are not crossed: reaching VGND does not lead on to VPWR).
    set adj {}
    foreach dev $devices {
        set a [string toupper [dict get $dev d]]
        set c [string toupper [dict get $dev s]]
        dict lappend adj $a $c
        dict lappend adj $c $a
    }
    foreach dev $devices {
        set sup [expr {[dict get $dev type] eq "p" ? "VPWR" : "VGND"}]
        set todo [list [string toupper [dict get $dev d]] [string toupper [dict get $dev s]]]
        set done {}
        set found 0
        while {[llength $todo]} {
            set todo [lassign $todo k]
            if {[dict exists $done $k]} continue
            dict set done $k 1
            if {$k eq $sup} { set found 1; break }
            if {[dict exists $portkey $k] && $k ni {VPWR VGND VPB VNB}} { set found 1; break }
            if {$k in {VPWR VGND}} continue
            lappend todo {*}[dict get $adj $k]
        }
        if {!$found} {
            fail $file [dict get $dev line] "[dict get $dev name]: on no supply path (channel [dict get $dev d]-[dict get $dev s] cannot reach $sup or a signal port through device channels)"
        }
    }

    set cell $name
    if {[string match -nocase batik__* $name]} { set cell [string range $name 7 end] }
    # a schematic may allow met1 wires inside the cell with the comment line
    # "* batik: allow-met1"; without it the cell is routed on li1 alone
    set allowm1 [regexp -line -nocase {^\s*\*\s*batik:\s*allow-met1(\s|$)} $text]
    return [dict create name $name cell $cell file [file normalize $file] \
                ports $ports devices $devices allow_met1 $allowm1]
}

# summary NETLIST -> list of one-line device summaries, in file order.
proc batik::spice::summary {netlist} {
    set out {}
    foreach dev [dict get $netlist devices] {
        dict with dev {
            lappend out [format "%-6s %s d=%s g=%s s=%s b=%s w=%s l=%s nf=%d m=%d  (%s, line %d)" \
                $name $type $d $g $s $b $w $l $nf $m $model $line]
        }
    }
    return $out
}

# describe NETLIST ?CHAN? -- print the summary, one line per device.
proc batik::spice::describe {netlist {chan stdout}} {
    foreach s [summary $netlist] { puts $chan $s }
}
