# batik/paint.tcl -- paints a placement plus its routing into a Magic cell.
#
#   batik::paint::paint NAME PLACEMENT ROUTE
#
# Creates (loads) cell NAME in the current Magic session and paints: nwell
# (template edges, nwell_xext beyond the cell), pwell under the N half (gives
# the nfet body its VNB node), diffusion, devices, poly, li1, contacts,
# met1 rails; sets FIXED_BBOX and the MASKHINTS for nsdm/psdm/hvtp/npc and
# areaid.standardc (Magic derives those layers; the hints widen them to the
# template's full-width bands so that cells abut).
# Magic shadows Tcl's array/clock with its own commands; use the originals.
if {[info commands ::tcl_array] ne ""} { interp alias {} ::batik::paint::array {} ::tcl_array }
namespace eval batik::paint {
    namespace export paint um
}

proc batik::paint::um {v} { format %.3fum [expr {$v * [batik::t grid]}] }
proc batik::paint::bx {x1 y1 x2 y2} { box values [um $x1] [um $y1] [um $x2] [um $y2] }

proc batik::paint::paint {name pl rt} {
    set W [dict get $pl W]; set H [dict get $pl H]
    load $name
    ::magic::units internal
    snap internal
    drc off
    set u ::batik::place::u
    set xe [$u [batik::t edges nwell_xext]]
    bx [expr {-$xe}] [$u [batik::t edges nwell_y0]] [expr {$W+$xe}] [$u [batik::t edges nwell_y1]]
    ::magic::paint nwell
    set pi [$u [batik::t layout pwell_inset]]
    bx $pi [expr {-[$u [batik::t rail li_half]]}] [expr {$W-$pi}] [$u [batik::t layout pwell_y1]]
    ::magic::paint pwell
    set all [concat [dict get $pl shapes] [dict get $rt shapes]]
    # the kit's standard-cell transistor types (what Magic makes of a gate
    # inside areaid.sc when it reads hd's GDS) are locked against painting;
    # batik's cells are standard cells and draw them, so Magic's DRC holds
    # them to the standard-cell rules (licon.11: 0.05 contact to gate) as hd
    foreach r {n p} { tech unlock [batik::t rows $r magic] }
    foreach layers [list {ndiff pdiff} [list [batik::t rows n magic] [batik::t rows p magic]] {poly} {li} {ndiffc pdiffc polycont mcon} {metal1}] {
        foreach s $all {
            lassign $s lay x1 y1 x2 y2
            if {$lay ni $layers} continue
            bx $x1 $y1 $x2 $y2
            ::magic::paint $lay
        }
    }
    # properties
    property FIXED_BBOX "0um 0um [um $W] [um $H]"
    foreach {key a b} [list NSDM nsdm_y0 nsdm_y1 PSDM psdm_y0 psdm_y1 HVTP hvtp_y0 hvtp_y1 NPC npc_y0 npc_y1] {
        property dimension MASKHINTS_$key 0um [um [$u [batik::t edges $a]]] [um $W] [um [$u [batik::t edges $b]]]
    }
    property dimension MASKHINTS_STDCELL 0um 0um [um $W] [um $H]
    property LEFclass CORE
    property LEFsite [batik::t site_name]
    property LEFsymmetry "X Y"
}
