# batik/pins.tcl -- labels and ports.
#
#   batik::pins::pins NETLIST PLACEMENT ROUTE
#
# Signal ports: li1 label on the 0.17 x 0.17 square the router left at a free
# hd track crossing (x = tracks x0 + k*xpitch, y = tracks y0 + k*ypitch);
# class output when the port touches a source/drain, input otherwise.
# VPWR/VGND: met1 rails (inout, power/ground).  VPB: nwell, VNB: pwell, both
# as small squares at the first track above/below the rail (as the kit).
# Ports are numbered in .subckt order.
# Magic shadows Tcl's array/clock with its own commands; use the originals.
if {[info commands ::tcl_array] ne ""} { interp alias {} ::batik::pins::array {} ::tcl_array }
namespace eval batik::pins {
    namespace export pins
}

proc batik::pins::pins {netlist pl rt} {
    set u ::batik::place::u
    set W [dict get $pl W]; set H [dict get $pl H]
    set k [batik::place::K]
    set hw [expr {[dict get $k li_w] / 2}]
    set sz [batik::t layout label_size]
    set pinpos [dict get $rt pins]
    set sd {}
    foreach d [dict get $netlist devices] {
        lappend sd [string toupper [dict get $d d]] [string toupper [dict get $d s]]
    }
    set tx [$u [batik::t tracks x0]]
    set m1h [dict get $k m1h]
    set lih [dict get $k lih]
    set n 0
    foreach p [dict get $netlist ports] {
        incr n
        set P [string toupper $p]
        switch -- $P {
            VPWR { set r [list 0 [expr {$H-$m1h}] $W [expr {$H+$m1h}]]; set lay metal1; set cls inout; set use power }
            VGND { set r [list 0 [expr {-$m1h}] $W $m1h]; set lay metal1; set cls inout; set use ground }
            VPB  { set r [list [expr {$tx-$hw}] [expr {$H-$lih}] [expr {$tx+$hw}] [expr {$H+$lih}]]; set lay nwell; set cls inout; set use power }
            VNB  { set r [list [expr {$tx-$hw}] [expr {-$lih}] [expr {$tx+$hw}] $lih]; set lay pwell; set cls inout; set use ground }
            default {
                if {![dict exists $pinpos $p]} {
                    return -code error -errorcode [list BATIK ROUTE $p] "no pin placed for port $p"
                }
                lassign [dict get $pinpos $p] x y
                set r [list [expr {$x-$hw}] [expr {$y-$hw}] [expr {$x+$hw}] [expr {$y+$hw}]]
                set lay li; set use signal
                set cls [expr {$P in $sd ? "output" : "input"}]
            }
        }
        batik::paint::bx {*}$r
        label $p FreeSans ${sz}um 0 0 0 c $lay
        port $p make $n
        port $p class $cls
        port $p use $use
    }
}
