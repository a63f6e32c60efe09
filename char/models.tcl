#!/usr/bin/env tclsh
# char/models.tcl -- corner-suffixed copies of the SKY130 device models, so
# that several process corners live in ONE ngspice deck (models parsed once).
#
#   tclsh char/models.tcl OUTDIR CORNER...      (CORNER = tt ss ff sf fs)
#
# Source (env MODELS): "combined" (default) = libs.tech/combined, the library
# the project simulates with; "binned" = the per-corner binned cards of
# libs.ref/sky130_fd_pr/spice that libs.tech/ngspice includes.
# Copied: the two device types batik draws (nfet_01v8, pfet_01v8_hvt) and
# the kit's names for their standard-cell fingers narrower than 0.42 um
# (special_nfet_01v8, special_pfet_01v8_hvt: what the kit's Magic tech
# extracts there), each modelled as the flavour's kit library models it.
# A device any other sky130_fd_pr__ model names is an error, never left to
# ngspice.
#
# Writes OUTDIR/common.spice (shared parameters, include once) and
# OUTDIR/<corner>.spice. Device names become e.g. sky130_fd_pr__nfet_01v8_ss.
namespace eval ::charmodels {
    # every device this file provides (per-geometry cards in both flavours)
    variable devices {nfet_01v8 pfet_01v8_hvt special_nfet_01v8 special_pfet_01v8_hvt}
    # the ones copied from libs.tech/combined/continuous (combined) and whose
    # pm3 file is copied (binned); the special ones come as below
    variable base {nfet_01v8 pfet_01v8_hvt}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::charmodels::prdir {} {
    return [file join [pdk_root] sky130A libs.ref sky130_fd_pr spice]
}

proc ::charmodels::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::charmodels::spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# rename_names TEXT SUFFIX -> TEXT with every .subckt / .model name suffixed.
# Binned model names NAME.N become NAME_SUFFIX.N.
proc ::charmodels::rename_names {text suffix} {
    set names {}
    foreach {- n} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] { dict set names $n 1 }
    foreach {- n} [regexp -all -inline -line -nocase {^\s*\.model\s+(\S+)} $text] {
        regsub {\.\d+$} $n {} n
        dict set names $n 1
    }
    # longest first so that a name that prefixes another is not hit early
    set names [lsort -command {apply {{a b} {expr {[string length $b]-[string length $a]}}}} [dict keys $names]]
    foreach n $names {
        # token boundary: not preceded/followed by a word character
        regsub -all "(^|\[^A-Za-z0-9_\])[string map {. \\.} $n](?!\[A-Za-z0-9_\])" $text "\\1${n}_$suffix" text
    }
    return $text
}

# Parameter names defined by .param statements (".param a = .." and "+ a = ..").
proc ::charmodels::param_names {text} {
    set names {}
    set inparam 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.param\M\s*(.*)$} $line -> rest]} {
            set inparam 1
        } elseif {$inparam && [regexp {^\s*\+\s*(.*)$} $line -> rest]} {
        } else {
            if {![regexp {^\s*(\*|$)} $line]} { set inparam 0 }
            continue
        }
        foreach {- n} [regexp -all -inline {(?:^|\s)([A-Za-z_]\w*)\s*=} [regsub {;.*$} $rest {}]] {
            dict set names $n 1
        }
    }
    return [dict keys $names]
}

proc ::charmodels::suffix_tokens {text names suffix} {
    if {![llength $names]} { return $text }
    set names [lsort -command {apply {{a b} {expr {[string length $b]-[string length $a]}}}} $names]
    set alt [join $names |]
    regsub -all -nocase "(^|\[^A-Za-z0-9_.\])($alt)(?!\[A-Za-z0-9_\])" $text "\\1\\2_$suffix" text
    return $text
}

# Text of ".subckt NAME ... .ends [NAME]" in TEXT (the first .ends after it:
# the kit's wrapper subckts end with a bare .ends).
proc ::charmodels::subckt_block {text name} {
    if {![regexp -line -indices "^\\.subckt\\s+$name\\s" $text m]} { error "no subckt $name" }
    set a [lindex $m 0]
    if {![regexp -line -indices -start $a "^\\.ends(\\s+$name)?\\s*$" $text e]} { error "subckt $name has no .ends" }
    return [string range $text $a [lindex $e 1]]
}

# TEXT without its .subckt ... .ends blocks
proc ::charmodels::outside_subckts {text} {
    set out {}
    set in 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\M} $line]} { set in 1 }
        if {!$in} { lappend out $line }
        if {[regexp -nocase {^\s*\.ends\M} $line]} { set in 0 }
    }
    return [join $out \n]
}

# the devices copied as special ones (not from the continuous models)
proc ::charmodels::special_devices {} {
    variable devices
    variable base
    set r {}
    foreach d $devices { if {$d ni $base} { lappend r $d } }
    return $r
}

proc ::charmodels::pdk_root {} {
    return [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
}

# kit_includes CORNER -> dict dev -> {pm3 FILE mismatch FILE}: the libs.ref
# files libs.tech/combined/corners/CORNER.spice includes for each special
# device (read from that file, so the copy follows the kit, not a guess).
proc ::charmodels::kit_includes {c} {
    set cf [file join [pdk_root] sky130A libs.tech combined corners $c.spice]
    set inc {}
    foreach {- f} [regexp -all -inline -line -nocase {^\s*\.include\s+"?([^"\s]+)"?} [slurp $cf]] {
        lappend inc [file normalize [file join [file dirname $cf] $f]]
    }
    set r {}
    foreach dev [special_devices] {
        set pm3 [lsearch -all -inline -regexp $inc "/sky130_fd_pr__${dev}__\\w+\\.pm3\\.spice\$"]
        set mm [lsearch -all -inline -regexp $inc "/sky130_fd_pr__${dev}__mismatch\\.corner\\.spice\$"]
        if {[llength $pm3] != 1 || [llength $mm] != 1} {
            error "$cf: expected one pm3 and one mismatch file of sky130_fd_pr__$dev, found [llength $pm3] and [llength $mm]"
        }
        dict set r $dev [dict create pm3 [lindex $pm3 0] mismatch [lindex $mm 0]]
    }
    return $r
}

# flavour combined: libs.tech/combined (the corners differ in .param values:
# parameters_fet_<c> and the derived globals in models_global). Every
# parameter defined in those files gets the corner suffix, both where it is
# defined and where the two FET subckts use it, so each corner's model cards
# are parsed with their own values (alterparam cannot do that afterwards).
# ngspice 45 here solves with Sparse 1.3 unless told otherwise; KLU halves
# the run time of a characterisation deck (xor4_1, 6 tt points: 22.0 s ->
# 10.3 s); over its 288 measurements delays and energies moved by < 1e-4
# and transitions by < 1.4e-3 (relative). Every deck that includes
# common.spice (char, func, dml, corners) gets it.
proc ::charmodels::klu_option {} { return ".option klu" }

# The special devices of the combined library are not in continuous/: its
# corners/<c>.spice includes the libs.ref pm3 file of each (binned cards,
# the corner inside the cards) and its mismatch file. The pm3's own .param
# values (..._spectre) get the corner suffix like the other corner
# parameters; the mismatch parameters (one file for every corner) go once
# into common.spice. They are written after the two base devices, so those
# stay byte for byte what they were.
proc ::charmodels::write_combined {outdir corners} {
    variable base
    set d [file join [pdk_root] sky130A libs.tech combined continuous]
    set fets [slurp [file join $d models_fet.spice]]
    set glob [slurp [file join $d models_global.spice]]
    regsub -all -line {^\s*\.options?\s.*$} $glob {} glob
    set inc {}
    foreach c $corners { dict set inc $c [kit_includes $c] }
    set fh [open [file join $outdir common.spice] w]
    puts $fh "* generated by char/models.tcl (combined): corner-independent settings"
    puts $fh ".option scale=1.0u\n.options parser scale=1.0u"
    puts $fh [klu_option]
    puts $fh ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    foreach dev [special_devices] {
        set mm [lsort -unique [lmap c $corners { dict get $inc $c $dev mismatch }]]
        if {[llength $mm] != 1} { error "sky130_fd_pr__$dev: the corners include different mismatch files ([join $mm])" }
        puts $fh "* sky130_fd_pr__$dev mismatch parameters, every corner ([file tail [lindex $mm 0]])"
        puts $fh [slurp [lindex $mm 0]]
    }
    close $fh
    set body ""
    foreach dev $base { append body [subckt_block $fets sky130_fd_pr__$dev] \n }
    foreach c $corners {
        set par [slurp [file join $d parameters_fet_$c.spice]]
        append par \n [slurp [file join $d parameters_res_nom.spice]]
        append par \n [slurp [file join $d parameters_cap_nom.spice]]
        append par \n $glob
        set names [param_names $par]
        set fh [open [file join $outdir $c.spice] w]
        puts $fh "* generated by char/models.tcl from libs.tech/combined: corner $c,"
        puts $fh "* subckt/model names and [llength $names] corner parameters suffixed _$c"
        set spar [suffix_tokens $par $names $c]
        puts $fh $spar
        puts $fh [rename_names [suffix_tokens $body $names $c] $c]
        set sp ""
        foreach dev [special_devices] {
            set f [dict get $inc $c $dev pm3]
            set t [slurp $f]
            # its global .params only (the subckt's own .param line holds its instance parameters)
            set pn [param_names [outside_subckts $t]]
            set t [rename_names [suffix_tokens $t $pn $c] $c]
            append sp [join [regexp -all -inline -line {^\.param\s.*$} [outside_subckts $t]] \n] \n
            puts $fh "* sky130_fd_pr__$dev, corner $c: [file tail $f] (libs.tech/combined/corners/$c.spice), names suffixed _$c"
            puts $fh $t
        }
        close $fh
        spit [file join $outdir ${c}_params.spice] "* corner $c parameters (char/models.tcl)\n$spar\n$sp"
    }
}

# flavour binned: per-corner binned cards of libs.ref/sky130_fd_pr (as
# libs.tech/ngspice uses). There the corner is inside the cards themselves.
# The kit's nfet_01v8 / pfet_01v8_hvt pm3 files also define the special
# devices, as one instance of the regular one (its bins reach below 0.42 um);
# corner_cards reads them so.
proc ::charmodels::write_binned {outdir corners} {
    variable base
    set d [prdir]
    set fh [open [file join $outdir common.spice] w]
    puts $fh "* generated by char/models.tcl (binned): corner-independent parameters"
    puts $fh ".option scale=1.0u"
    puts $fh [klu_option]
    puts $fh ".param mc_mm_switch=0 mc_pr_switch=0"
    foreach dev $base {
        puts $fh [slurp [file join $d sky130_fd_pr__${dev}__mismatch.corner.spice]]
    }
    close $fh
    foreach c $corners {
        set fh [open [file join $outdir $c.spice] w]
        puts $fh "* generated by char/models.tcl: corner $c, names suffixed _$c"
        set all ""
        foreach dev $base {
            set t [slurp [file join $d sky130_fd_pr__${dev}__$c.pm3.spice]]
            regsub -all -line {^\.param sky130_fd_pr__\w+_spectre = .*$} $t {} t
            set t [rename_names $t $c]
            append all $t
            puts $fh $t
        }
        close $fh
        foreach dev [special_devices] { subckt_block $all sky130_fd_pr__${dev}_$c }
        spit [file join $outdir ${c}_params.spice] "* corner $c: binned cards need no corner parameters\n"
    }
}

proc ::charmodels::write {outdir corners {flavour combined}} {
    if {$flavour ni {combined binned}} { error "char/models.tcl: unknown flavour '$flavour' (combined, binned)" }
    file mkdir $outdir
    write_$flavour $outdir $corners
    spit [file join $outdir flavour] "$flavour\n"
}

# ensure DIR CORNERS FLAVOUR -> DIR, holding the FLAVOUR models of CORNERS
# (written when missing, of another flavour or older than this file).
# Written into a folder of its own and then renamed file by file, so that
# another process reading DIR meanwhile reads whole files.
proc ::charmodels::ensure {dir corners flavour} {
    variable root
    set need [expr {![file exists [file join $dir common.spice]] || ![file exists [file join $dir flavour]]}]
    if {!$need} {
        set need [expr {[string trim [slurp [file join $dir flavour]]] ne $flavour
            || [file mtime [file join $root char models.tcl]] > [file mtime [file join $dir common.spice]]}]
    }
    foreach p $corners { if {![file exists [file join $dir ${p}_params.spice]]} { set need 1 } }
    if {$need} {
        set tmp $dir.tmp[pid]
        file delete -force $tmp
        write $tmp $corners $flavour
        file mkdir $dir
        # the stamp last: a reader that sees it sees the files
        foreach f [lsort -command {apply {{a b} {expr {([file tail $a] eq "flavour") - ([file tail $b] eq "flavour")}}}} [glob -directory $tmp *]] {
            file rename -force $f [file join $dir [file tail $f]]
        }
        file delete -force $tmp
    }
    return $dir
}

# kit_dir CORNERS -> build/models-kit: the combined cards of CORNERS, i.e.
# the bins of the kit's libs.tech/combined library, for checking netlists
# that are simulated with that library loaded directly (.lib ... tt), whatever
# flavour build/models holds.
proc ::charmodels::kit_dir {corners} {
    variable root
    return [ensure [file join $root build models-kit] $corners combined]
}

# ---- per-geometry model cards ---------------------------------------------
# The kit puts each device's ~100 binned .model cards INSIDE its .subckt, so
# ngspice copies every card for every instance: a deck of a few thousand
# devices then takes GBs and most of its time in set-up. Instead, for every
# distinct geometry (device, W, L, nf) of the netlists simulated, the one bin
# that covers it is copied OUT of the subckt as a plain .model, with the
# subckt-local parameter it uses (swx_nrds, from W and nf) evaluated, and a
# per-geometry subckt (same body: .param line, delvto) instantiates it.
# Where a card's own expressions use the instance's l, w, nf or mult (the
# libs.ref pm3 cards: the mismatch terms), those are the geometry's values.
# Cards and expressions are otherwise untouched, so results are identical to
# the kit's subckt (checked in reports/corners.txt and tests/test_models.sh).

# Parse build/models/<p>.spice once: dict dev -> {head TEXT cards {{name type lmin lmax wmin wmax body}...}
# ?via DEV passed {PARAM...}?}; via: the device is one instance of DEV (the
# binned flavour's special devices), passing only the parameters listed.
proc ::charmodels::corner_cards {mdir p} {
    variable CARDS
    variable devices
    if {[info exists CARDS($mdir,$p)]} { return $CARDS($mdir,$p) }
    set t [slurp [file join $mdir $p.spice]]
    set r {}
    set wrap {}
    foreach dev $devices {
        set blk [subckt_block $t sky130_fd_pr__${dev}_$p]
        set i [string first "\n.model" $blk]
        if {$i < 0} { dict set wrap $dev $blk; continue }
        set head [string range $blk 0 $i]
        set rest [string range $blk [expr {$i+1}] end]
        regsub {\n\.ends\M.*$} $rest {} rest
        set cards {}
        foreach chunk [lrange [split [string map [list "\n.model " \x01] "\n$rest"] \x01] 1 end] {
            regexp {^(\S+)\s+(\w+)} $chunk -> name type
            set lim {}
            foreach k {lmin lmax wmin wmax} {
                if {[regexp -nocase "\\m$k\\s*=\\s*(\[-+0-9.eE\]+)" $chunk -> v]} { dict set lim $k $v } else { dict set lim $k [expr {$k in {lmin wmin} ? 0 : 1}] }
            }
            regsub {^\S+\s+\w+} $chunk {} body
            lappend cards [list $name $type [dict get $lim lmin] [dict get $lim lmax] [dict get $lim wmin] [dict get $lim wmax] $body]
        }
        dict set r $dev [dict create head $head cards $cards]
    }
    # a wrapper: one X line instantiating another device of this file, each
    # parameter passed as itself (k = {k}); it then IS that device
    foreach {dev blk} $wrap {
        set x [regexp -all -inline -line -nocase {^x.*$} [regsub -all {\n\+} $blk { }]]
        if {[llength $x] != 1 || ![regexp -nocase "^x\\S*\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+sky130_fd_pr__(\\w+)_$p\\s+(.*)\$" [lindex $x 0] -> inner pars]
            || ![dict exists $r $inner]} {
            error "$mdir/$p.spice: sky130_fd_pr__${dev}_$p has no model cards and is no one-instance wrapper of a device read here"
        }
        set passed {}
        foreach {- k v} [regexp -all -inline {(\w+)\s*=\s*\{([^\}]*)\}} $pars] {
            if {$k ne $v} { error "$mdir/$p.spice: sky130_fd_pr__${dev}_$p passes $k = {$v} to $inner" }
            lappend passed $k
        }
        if {[string trim [regsub -all {(\w+)\s*=\s*\{([^\}]*)\}} $pars {}]] ne ""} {
            error "$mdir/$p.spice: sky130_fd_pr__${dev}_$p: cannot read the parameters it passes: $pars"
        }
        dict set r $dev [dict merge [dict get $r $inner] [dict create via $inner passed $passed]]
    }
    set CARDS($mdir,$p) $r
    return $r
}

# pick_bin CC DEV W L NF -> the card of DEV (corner_cards CC) whose bin covers
# the finger (W/NF, L, microns), or "" (the kit's bins: min <= x < max)
proc ::charmodels::pick_bin {cc dev w l nf} {
    set wb [expr {$w/double($nf)*1e-6}]; set lb [expr {$l*1e-6}]
    foreach c [dict get $cc $dev cards] {
        lassign $c name type lmin lmax wmin wmax body
        if {[in_bin $lb $lmin $lmax] && [in_bin $wb $wmin $wmax]} { return $c }
    }
    return ""
}

# in_bin X MIN MAX: MIN <= X < MAX as the kit's bins mean it (metres; a
# relative 1e-9 for the decimal round-off of the cards)
proc ::charmodels::in_bin {x lo hi} {
    return [expr {$x >= $lo*(1-1e-9) && $x < $hi*(1-1e-9)}]
}

# the finger widths DEV's bins cover at length L (microns), for messages
proc ::charmodels::bins_at {cc dev l} {
    set lb [expr {$l*1e-6}]
    set r {}
    foreach c [dict get $cc $dev cards] {
        lassign $c name type lmin lmax wmin wmax
        if {[in_bin $lb $lmin $lmax]} { lappend r [list [expr {$wmin*1e6}] [expr {$wmax*1e6}]] }
    }
    set r [lmap b [lsort -real -index 0 $r] { format "%g-%g" {*}$b }]
    return [expr {[llength $r] ? "W [join $r {, }] um" : "none"}]
}

proc ::charmodels::no_bin_msg {cc dev w l nf p} {
    return "no bin of sky130_fd_pr__$dev covers W=$w L=$l nf=$nf (finger [format %g [expr {$w/double($nf)}]] um) at corner $p (its bins at L=$l: [bins_at $cc $dev $l])"
}

# geom_values BODY VALS -> BODY with the names of VALS (w l nf mult) replaced
# by their values inside every {...} expression
proc ::charmodels::geom_values {body vals} {
    set out ""
    set i 0
    while {[regexp -indices -start $i {\{[^\}]*\}} $body m]} {
        lassign $m a b
        append out [string range $body $i [expr {$a-1}]]
        set ex [string range $body $a $b]
        foreach {k v} $vals { regsub -all "\\m$k\\M" $ex $v ex }
        append out $ex
        set i [expr {$b+1}]
    }
    return "$out[string range $body $i end]"
}

# Text of the per-geometry subckts and models of corner P for GEOMS, a list
# of {dev w l nf ?mult?} (microns); subckt names ${dev}_${p}_g<index in GEOMS>.
proc ::charmodels::geom_models {mdir p geoms} {
    set cc [corner_cards $mdir $p]
    set out "* per-geometry models, corner $p (char/models.tcl)\n.include [file join $mdir ${p}_params.spice]\n"
    set i 0
    foreach g $geoms {
        lassign $g dev w l nf mult
        if {![dict exists $cc $dev]} { error "sky130_fd_pr__$dev: no such device in $mdir/$p.spice" }
        set head [dict get $cc $dev head]
        set card [pick_bin $cc $dev $w $l $nf]
        if {$card eq ""} { error [no_bin_msg $cc $dev $w $l $nf $p] }
        lassign $card name type - - - - body
        set mname gm_${dev}_${p}_$i
        # local parameters the card uses, evaluated for this geometry
        foreach {- lp} [regexp -all -inline {\{(swx_\w+)\}} $body] {
            if {![regexp "$lp\\s*=\\s*\\{(\[^\}\]*)\\}" $head -> ex]} { error "no local $lp" }
            set ex [regsub -all {\mnf\M} $ex $nf]
            set ex [regsub -all {\mw\M} $ex $w]
            set ex [regsub -all {\ml\M} $ex $l]
            set v [expr $ex]
            set body [string map [list "{$lp}" [format %.10g $v]] $body]
        }
        # the instance's mult as the card's subckt sees it: the line's, else
        # the subckt's default; a wrapper that does not pass it leaves the
        # inner device's default
        set mdef ""
        regexp -nocase {\mmult\s*=\s*([-+0-9.eE]+)} $head -> mdef
        if {$mult eq "" || ([dict exists $cc $dev via] && "mult" ni [dict get $cc $dev passed])} { set mult $mdef }
        set vals [list w $w l $l nf $nf]
        if {$mult ne ""} { lappend vals mult $mult }
        set body [geom_values $body $vals]
        if {[regexp {\{[^\}]*\m(w|l|nf|mult|swx_\w+)\M[^\}]*\}} $body m]} { error "geometry-dependent card expression left: $m" }
        set sub [regsub {^\.subckt\s+\S+} [string trimleft $head] ".subckt ${dev}_${p}_g$i"]
        if {[regsub -line -nocase {^(M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+)\S+} $sub "\\1$mname" sub] != 1} {
            error "sky130_fd_pr__$dev ($mdir/$p.spice): not one device line in its subckt"
        }
        append out $sub "\n.ends\n.model $mname $type$body\n"
        incr i
    }
    return $out
}

# logical_lines TEXT -> {LINENO LINE ...}: '+' continuation lines joined onto
# the line they continue (as netlist_for_corner always has), each with the
# number of its first line
proc ::charmodels::logical_lines {text} {
    set r {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        if {$n > 1 && [string index $raw 0] eq "+"} {
            lset r end [lindex $r end]\ [string range $raw 1 end]
        } else {
            lappend r $n $raw
        }
    }
    return $r
}

# device_fields LINE -> {} when LINE is no X/M element naming a sky130_fd_pr__
# model (ngspice's rule: the model is the last token that is no key=value),
# else dict card (x|m) name model dev pars (lower-case keys)
proc ::charmodels::device_fields {line} {
    set s [string trim $line]
    set card [string tolower [string index $s 0]]
    if {$card ni {x m}} { return {} }
    regsub -all {\s*=\s*} $s = s
    set toks [regexp -all -inline {\S+} $s]
    set model [lindex [lsearch -all -inline -not -glob [lrange $toks 1 end] *=*] end]
    if {![string match -nocase sky130_fd_pr__* $model]} { return {} }
    set pars {}
    foreach t [lsearch -all -inline -glob $toks *=*] {
        set k [string range $t 0 [expr {[string first = $t]-1}]]
        dict set pars [string tolower $k] [string range $t [expr {[string first = $t]+1}] end]
    }
    return [dict create card $card name [lindex $toks 0] model $model \
        dev [string tolower [string range $model 14 end]] pars $pars]
}

# device_geom FIELDS WHERE -> {dev w l nf ?mult?}, or an error naming WHERE
# (FILE:LINE) and the model: an M card, a model this file does not provide,
# W/L missing or not plain microns
proc ::charmodels::device_geom {f where} {
    variable devices
    set model [dict get $f model]
    set dev [dict get $f dev]
    if {[dict get $f card] eq "m"} {
        error "$where: [dict get $f name]: $model as an M card (the kit's devices are subcircuits: X cards, as check/kitform.tcl writes them)"
    }
    if {$dev ni $devices} {
        error "$where: [dict get $f name]: $model is no device char/models.tcl provides ([join [lmap d $devices {string cat sky130_fd_pr__ $d}] {, }])"
    }
    set pars [dict get $f pars]
    set num {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach k {w l} {
        if {![dict exists $pars $k] || ![regexp $num [dict get $pars $k]]} {
            error "$where: [dict get $f name]: $model without a plain $k in microns ([expr {[dict exists $pars $k] ? "$k=[dict get $pars $k]" : "none"}])"
        }
    }
    set g [list $dev [format %.4g [dict get $pars w]] [format %.4g [dict get $pars l]]]
    set nf 1
    if {[dict exists $pars nf]} { set nf [dict get $pars nf] }
    if {![regexp $num $nf] || $nf < 1} { error "$where: [dict get $f name]: $model with nf=$nf" }
    lappend g [format %.4g $nf]
    if {[dict exists $pars mult]} {
        if {![regexp $num [dict get $pars mult]]} { error "$where: [dict get $f name]: $model with mult=[dict get $pars mult]" }
        lappend g [format %.4g [dict get $pars mult]]
    }
    return $g
}

# netlist_for_corner TEXT CORNER GEOMVAR ?FILE? -> cell netlist whose subckts
# carry the corner suffix (batik__inv_1 -> batik__inv_1_tt) and whose devices
# instantiate per-geometry subckts; GEOMVAR (caller's list of {dev w l nf ?mult?})
# collects the geometries. A sky130_fd_pr__ device this file does not
# provide is an error naming FILE, the line and the model.
proc ::charmodels::netlist_for_corner {text corner geomvar {file netlist}} {
    upvar $geomvar geoms
    if {![info exists geoms]} { set geoms {} }
    set recs [logical_lines $text]
    set text [join [dict values $recs] \n]
    foreach {- n} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        regsub -all "(^|\[^A-Za-z0-9_\])${n}(?!\[A-Za-z0-9_\])" $text "\\1${n}_$corner" text
    }
    set out {}
    foreach line [split $text \n] no [dict keys $recs] {
        set f [device_fields $line]
        if {[llength $f]} {
            set g [device_geom $f $file:$no]
            set dev [lindex $g 0]
            set i [lsearch -exact $geoms $g]
            if {$i < 0} { set i [llength $geoms]; lappend geoms $g }
            # the model token only (\M(?!_): nfet_01v8 never hits special_nfet_01v8 or nfet_01v8_lvt)
            if {![regsub -nocase "(^|\\s)sky130_fd_pr__${dev}(?!\[A-Za-z0-9_\])" $line "\\1${dev}_${corner}_g$i" line]} {
                error "$file:$no: cannot rename [dict get $f model]"
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

# check_widths TEXT CORNER ?MDIR? ?FILE? -> the device lines of TEXT no model
# of the library in MDIR (default build/models; kit_dir for the kit's
# combined library) covers at CORNER, one "FILE:LINE: NAME MODEL W= L= nf=:
# why" each; also lines naming a sky130_fd_pr__ model this file does not
# provide, or M cards of one. Empty: every device is covered.
proc ::charmodels::check_widths {text corner {mdir ""} {file netlist}} {
    variable root
    if {$mdir eq ""} { set mdir [file join $root build models] }
    set cc [corner_cards $mdir $corner]
    set bad {}
    foreach {no line} [logical_lines $text] {
        set f [device_fields $line]
        if {![llength $f]} continue
        if {[catch {device_geom $f $file:$no} g]} { lappend bad $g; continue }
        lassign $g dev w l nf
        if {[pick_bin $cc $dev $w $l $nf] eq ""} {
            lappend bad "$file:$no: [dict get $f name] [dict get $f model] W=$w L=$l nf=$nf: [no_bin_msg $cc $dev $w $l $nf $corner]"
        }
    }
    return $bad
}

if {[info exists argv0] && [file tail $argv0] eq "models.tcl"} {
    if {[llength $argv] < 2} { puts stderr "usage: models.tcl OUTDIR CORNER..."; exit 2 }
    set fl combined
    if {[info exists ::env(MODELS)]} { set fl $::env(MODELS) }
    ::charmodels::write [lindex $argv 0] [lrange $argv 1 end] $fl
}
