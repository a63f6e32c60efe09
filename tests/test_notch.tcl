# tests/test_notch.tcl -- batik::route::fill_notches on eq2_1's met1 notch:
# two S0NAB via pads 0.09 apart whose facing edges overlap by 0.06 only,
# above a wire joining them (units 0.005 um, as the router's shapes).  The
# filler over the pads' whole span would come within spacing of another
# net's met1, so a min-width bar flush with the overlap must close the gap;
# when another same-net shape already closes the gap nothing is added.
source [file join [file dirname [info script]] lib.tcl]
foreach s {place route} { source [file join $::ROOT batik $s.tcl] }
set ctx [dict create k [batik::place::K]]
set net {
    {metal1 455 147 513 193 S0NAB}
    {metal1 467 119 501 187 S0NAB}
    {metal1 467 119 577 153 S0NAB}
    {metal1 531 113 589 159 S0NAB}
}
set other {metal1 480 215 560 250 X}
# fillers that lie in the notch (x 513..531)
proc notch {fills} { lmap f $fills { expr {[lindex $f 1] == 513 && [lindex $f 3] == 531 ? $f : [continue]} } }
# planted: the other net's met1 rejects the whole-span filler
check notch_full_span_blocked { notch [batik::route::fill_notches [concat $net [list $other]] $ctx] } \
    {{metal1 513 131 531 159 S0NAB}}
# without the other net the whole-span filler is used, as before
check notch_full_span_free { notch [batik::route::fill_notches $net $ctx] } {{metal1 513 113 531 193 S0NAB}}
# a same-net shape that fills the gap already: no bar
check notch_covered { notch [batik::route::fill_notches [concat $net [list {metal1 505 140 540 165 S0NAB} $other]] $ctx] } {}
# the bars keep other nets' spacing too: nets just below and above leave it open
check notch_bar_blocked { notch [batik::route::fill_notches [concat $net [list {metal1 510 90 535 110 Y} {metal1 510 197 535 230 Z}]] $ctx] } {}
