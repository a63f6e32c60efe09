# tests/test_pinexit.tcl -- batik::route::pad_clear, the model of OpenROAD's
# pin access for a li1 pin's L1M1 via: the pad clear of other nets' met1 and
# one planar met1 exit (one track pitch W, E, S or N) clear too.
# Coordinates in um.
# The geometry is dmlxor2a_1's CLK pin at (2.07, 1.19), where DRT-0073 was
# measured with flow/pin_access.tcl on hand-edited LEFs (the pass/fail pairs
# below); any one direction blocked passes.  Planted: W and N blocked (the
# layout that failed in the block), all four blocked, the pad blocked.
source [file join [file dirname [info script]] lib.tcl]
foreach s {place route} { source [file join $::ROOT batik $s.tcl] }

proc um {args} { lmap v $args { batik::place::u $v } }
# met1 of another net, given in um
proc m1 {x1 y1 x2 y2} { list metal1 {*}[um $x1 $y1 $x2 $y2] OTHER }
set px [batik::place::u 2.07]; set py [batik::place::u 1.19]
set W [m1 1.60 1.00 1.775 1.40]
set E [m1 2.365 1.00 2.60 1.40]
set S [m1 1.90 0.75 2.25 0.925]
set N [m1 1.90 1.455 2.25 1.60]
# pin A's met1 in that cell, which closes the E and S exits
set A [list [m1 0.805 0.765 2.885 0.820] [m1 0.805 0.820 2.945 0.935] [m1 2.655 0.935 2.945 1.050]]
proc clear {shapes} { batik::route::pad_clear $::px $::py CLK [concat $::A $shapes] }

check pinexit_free      { clear {} } 1
check pinexit_open_EN   { batik::route::pad_clear $px $py CLK [list $W $S] } 1
check pinexit_one_dir_W { clear [list $W] } 1
check pinexit_three_ESN { clear [list $E $S $N] } 1
check pinexit_three_WES { clear [list $W $E $S] } 1
# planted: the two blockages that made DRT-0073 (W and N)
check pinexit_WN_caught { clear [list $W $N] } 0
check pinexit_all_caught { clear [list $W $E $S $N] } 0
# the measured reach and width of the exit (DRT pass/fail pairs, the other
# three directions blocked)
check pinexit_W_1.445_caught { clear [list $E $S $N [m1 1.30 1.15 1.445 1.23]] } 0
check pinexit_W_1.44_free    { clear [list $E $S $N [m1 1.30 1.15 1.44 1.23]] } 1
check pinexit_N_1.815_caught { clear [list $E $S $W [m1 1.90 1.815 2.25 2.0]] } 0
check pinexit_N_1.82_free    { clear [list $E $S $W [m1 1.90 1.82 2.25 2.0]] } 1
check pinexit_Wside_0.99_caught { clear [list $E $N [m1 1.50 0.80 1.78 0.99]] } 0
check pinexit_Wside_0.98_free   { clear [list $E $N [m1 1.50 0.80 1.78 0.98]] } 1
# the pad itself: met1 0.10 from the L1M1 pad in both orientations is caught
check pinexit_pad_caught { clear [list [m1 1.80 1.00 1.835 1.40] [m1 2.30 1.00 2.40 1.40]] } 0
# the pin's own met1 never blocks
check pinexit_own_net { clear [list [list metal1 {*}[um 1.60 1.00 1.775 1.40] CLK] $N] } 1
