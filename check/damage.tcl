# check/damage.tcl -- planted faults: damaged copies of a built cell.
#
#   BATIK_CELL=dir/NAME.mag BATIK_OUT=outdir BATIK_DAMAGE="spacing contact swap cut" \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc check/damage.tcl
#
# or several cells in one process: BATIK_JOBS="{dir/NAME.mag {KIND ...} {P Q}} ..."
# (a Tcl list of {mag kinds swap-pair}; swap-pair may be {}).
# Writes outdir/NAME__dmg_KIND.mag for each KIND and prints
#   DAMAGE KIND path what-was-done      or      DAMAGE KIND - reason (not applicable)
# Kinds (the check that must catch it):
#   spacing  li1 extended so two li shapes are 0.12 um apart (< li.3 0.17) -> DRC, KLayout
#   contact  the only diffusion contact of a diffusion node (else a poly contact)
#            replaced by plain diffusion -> LVS
#   swap     pin labels A<->B swapped (BATIK_SWAP="P Q" to choose; default A B,
#            else the first input with the first output) -> LVS
#   cut      an inner node cut: the uncontacted diffusion between two series
#            gates is broken (else a li1 strip of a signal net is cut) -> LVS
# Geometry is read from the saved .mag tiles (Magic writes maximal horizontal
# strips); edits are made with Magic paint/erase and saved under the new name.

set here [file dirname [file normalize [info script]]]
source [file join $here .. batik template.tcl]
proc env {k d} { expr {[info exists ::env($k)] && $::env($k) ne "" ? $::env($k) : $d} }

set src    [file normalize [env BATIK_CELL ""]]
set outdir [file normalize [env BATIK_OUT [pwd]]]
set kinds  [env BATIK_DAMAGE "spacing contact swap cut"]
set swap   [env BATIK_SWAP ""]
file mkdir $outdir

set GATES  {nmos pmos pmoshvt pmoslvt nfet pfet pfethvt pfetlvt scnmos scpmos scpmoshvt scnfet scpfet scpfethvt}
set DIFFC  {ndiffc pdiffc}
set LICONT {locali viali ndiffc pdiffc polycont psubdiffcont nsubdiffcont}

# --- read the tiles of the .mag: ::R(layer) = list of {x0 y0 x1 y1} (internal units)
proc readmag {f} {
    global R U
    array unset R
    set U 0.01
    set sec ""
    set fh [open $f]
    foreach line [split [read $fh] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set U [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> sec]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            lappend R($sec) [list $x0 $y0 $x1 $y1]
        }
    }
    close $fh
}
proc tiles {layers} {
    set out {}
    foreach l $layers { if {[info exists ::R($l)]} { lappend out {*}$::R($l) } }
    return $out
}
proc um {v} { format %.4fum [expr {$v * $::U}] }
proc bx {x0 y0 x1 y1} { box [um $x0] [um $y0] [um $x1] [um $y1] }
proc overlaps {a x0 y0 x1 y1} {
    lassign $a a0 b0 a1 b1
    expr {$a0 < $x1 && $a1 > $x0 && $b0 < $y1 && $b1 > $y0}
}
proc free {layers x0 y0 x1 y1} {
    foreach t [tiles $layers] { if {[overlaps $t $x0 $y0 $x1 $y1]} { return 0 } }
    return 1
}

# fresh copy of the source cell under a new name
proc copycell {kind} {
    global src outdir
    set n [file rootname [file tail $src]]
    set new ${n}__dmg_$kind
    file delete -force [file join $outdir $new.mag]
    load $n
    select top cell
    cellname rename $n $new
    cd $outdir
    return $new
}
proc finish {kind new what} {
    save $new
    puts "DAMAGE $kind [file join $::outdir $new.mag] $what"
    # reload a pristine original for the next kind
    cellname rename $new __done_$new
}

proc d_spacing {} {
    set rule [expr {round([batik::t rules li_space] / $::U)}]
    set target [expr {round(0.12 / $::U)}]
    set li [tiles locali]
    foreach a $li {
        foreach b $li {
            lassign $a ax0 ay0 ax1 ay1; lassign $b bx0 by0 bx1 by1
            # horizontal gap a | b
            set y0 [expr {max($ay0,$by0)}]; set y1 [expr {min($ay1,$by1)}]
            set g [expr {$bx0 - $ax1}]
            if {$y1 - $y0 >= $rule && $g >= $rule && $g <= 4*$rule
                && [free $::LICONT $ax1 $y0 $bx0 $y1]} {
                return [list [list $ax1 $y0 [expr {$bx0 - $target}] $y1] "li1 gap ${g}i -> ${target}i at x [um $ax1]"]
            }
            # vertical gap a below b
            set x0 [expr {max($ax0,$bx0)}]; set x1 [expr {min($ax1,$bx1)}]
            set g [expr {$by0 - $ay1}]
            if {$x1 - $x0 >= $rule && $g >= $rule && $g <= 4*$rule
                && [free $::LICONT $x0 $ay1 $x1 $by0]} {
                return [list [list $x0 $ay1 $x1 [expr {$by0 - $target}]] "li1 gap ${g}i -> ${target}i at y [um $ay1]"]
            }
        }
    }
    return {}
}

# diffusion strip bounds (nearest gates left/right overlapping in y) of a tile
proc strip {t} {
    lassign $t x0 y0 x1 y1
    set l -1000000; set r 1000000
    foreach g [tiles $::GATES] {
        lassign $g gx0 gy0 gx1 gy1
        if {$gy0 >= $y1 || $gy1 <= $y0} continue
        if {$gx1 <= $x0 && $gx1 > $l} { set l $gx1 }
        if {$gx0 >= $x1 && $gx0 < $r} { set r $gx0 }
    }
    return [list $l $r]
}

proc d_contact {} {
    foreach layer $::DIFFC {
        set base [string range $layer 0 end-1]
        foreach c [tiles $layer] {
            set s [strip $c]
            set n 0
            foreach d [tiles $layer] {
                lassign $d dx0 dy0 dx1 dy1; lassign $c cx0 cy0 cx1 cy1
                if {[strip $d] eq $s && abs(($dy0+$dy1)/2 - ($cy0+$cy1)/2) < 1.0 / $::U} { incr n }
            }
            if {$n == 1} { return [list $layer $base $c] }
        }
    }
    set p [lindex [tiles polycont] 0]
    if {$p ne ""} { return [list polycont poly $p] }
    return {}
}

proc d_cut {} {
    # uncontacted diffusion between two gates = inner series node
    foreach layer {ndiff pdiff} {
        foreach t [tiles $layer] {
            lassign [strip $t] l r
            lassign $t x0 y0 x1 y1
            if {$l < -999999 || $r > 999999} continue
            if {$x0 > $l || $x1 < $r} continue
            if {![free $::DIFFC $l $y0 $r $y1]} continue
            set m [expr {($l + $r) / 2}]
            return [list diff $layer [list [expr {$m - 1}] $y0 [expr {$m + 1}] $y1]]
        }
    }
    # fallback: cut the tallest li strip that is not a rail
    set best {}; set bh 0
    foreach t [tiles locali] {
        lassign $t x0 y0 x1 y1
        if {$y0 < 40 || $y1 > 500} continue
        if {$y1 - $y0 > $bh} { set bh [expr {$y1 - $y0}]; set best $t }
    }
    if {$best eq ""} { return {} }
    lassign $best x0 y0 x1 y1
    set m [expr {($y0 + $y1) / 2}]
    return [list li locali [list $x0 [expr {$m - 20}] $x1 [expr {$m + 20}]]]
}

proc swapnames {} {
    if {$::swap ne ""} { return $::swap }
    set fh [open $::src]; set txt [read $fh]; close $fh
    set cls [dict create]; set last ""
    foreach line [split $txt \n] {
        if {[regexp {^[fr]label .* (\S+)$} $line -> nm]} { set last $nm }
        if {[regexp {^port \d+ \S+ (\S+) (\S+)} $line -> use c] && $last ne ""} {
            if {$use eq "signal" && ![dict exists $cls $last]} { dict set cls $last $c }
        }
    }
    if {[dict exists $cls A] && [dict exists $cls B]} { return {A B} }
    set in ""; set o ""
    dict for {k c} $cls {
        if {$c eq "input"  && $in eq ""} { set in $k }
        if {$c eq "output" && $o eq ""}  { set o $k }
    }
    return [list $in $o]
}

proc main {} {
    global src outdir kinds
    addpath [file dirname $src]
    readmag $src
    set n [file rootname [file tail $src]]
    load $n
    foreach kind $kinds {
        switch $kind {
            spacing {
                set r [d_spacing]
                if {$r eq ""} { puts "DAMAGE spacing - no li pair found"; continue }
                lassign $r b what
                set new [copycell spacing]
                bx {*}$b; paint locali
                finish spacing $new $what
            }
            contact {
                set r [d_contact]
                if {$r eq ""} { puts "DAMAGE contact - no contact"; continue }
                lassign $r layer base t
                set new [copycell contact]
                bx {*}$t; erase $layer; paint $base
                finish contact $new "$layer at [um [lindex $t 0]] [um [lindex $t 1]] -> $base"
            }
            cut {
                set r [d_cut]
                if {$r eq ""} { puts "DAMAGE cut - nothing to cut"; continue }
                lassign $r how layer t
                set new [copycell cut]
                if {$how eq "diff"} {
                    # break the diffusion across the whole row height
                    lassign $t x0 y0 x1 y1
                    bx $x0 [expr {$y0 - 400}] $x1 [expr {$y1 + 400}]
                    erase $layer
                } else {
                    bx {*}$t; erase locali
                }
                finish cut $new "$how $layer cut at [um [lindex $t 0]] [um [lindex $t 1]]"
            }
            swap {
                lassign [swapnames] p q
                if {$p eq "" || $q eq ""} { puts "DAMAGE swap - no pin pair"; continue }
                set new ${n}__dmg_swap
                set fh [open $src]; set txt [read $fh]; close $fh
                set out {}
                foreach line [split $txt \n] {
                    if {[regexp {^([fr]label .* )(\S+)$} $line -> head nm]} {
                        if {$nm eq $p} { set line $head$q } elseif {$nm eq $q} { set line $head$p }
                    }
                    lappend out $line
                }
                set fh [open [file join $outdir $new.mag] w]
                puts -nonewline $fh [join $out \n]; close $fh
                puts "DAMAGE swap [file join $outdir $new.mag] labels $p<->$q"
            }
            default { puts "DAMAGE $kind - unknown kind" }
        }
    }
}
set jobs [env BATIK_JOBS ""]
if {$jobs eq ""} { set jobs [list [list $src $kinds $swap]] }
foreach job $jobs {
    lassign $job src kinds swap
    set src [file normalize $src]
    if {[catch main err]} { puts "DAMAGEERROR $src: $err"; puts $::errorInfo }
}
puts DAMAGEDONE
quit -noprompt
