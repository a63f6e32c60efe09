# tests/libcmp.tcl COMMITTED REGENERATED ?RELTOL?
# Compares two view files token by token: every non-numeric token must be
# identical; numbers must agree within RELTOL (relative; default 0 = exact).
# Simulated figures (Liberty, Verilog specify delays) carry a stated
# tolerance because ngspice's time steps depend on how cells are batched
# per worker, which follows the core count. Prints the first difference.
lassign $argv a b tol
if {$tol eq ""} { set tol 0 }
proc toks {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    return [regexp -all -inline {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[^\s\d.+-]+|[.+-]} $t]
}
set ta [toks $a]; set tb [toks $b]
if {[llength $ta] != [llength $tb]} {
    puts "DIFF $a $b: [llength $ta] vs [llength $tb] tokens"; exit 1
}
# Absolute floor for numbers near zero: internal_power tables cross zero
# (input charge in, output charge out), where a relative bound means nothing;
# 1e-5 of the Liberty unit (pJ, ns, pF) is 0.01 fJ / 0.01 ps / 0.01 fF. Seen:
# 0.0000026 here, 0.0000039 on a fresh 6-core clone.
set ::ABS 1e-5
set isnum {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
foreach x $ta y $tb {
    if {$x eq $y} continue
    if {[regexp $isnum $x] && [regexp $isnum $y]} {
        set d [expr {abs($x - $y)}]; set m [expr {max(abs($x), abs($y))}]
        if {$d <= $::ABS || $d <= $tol * $m} continue
    }
    puts "DIFF $a $b: '$x' vs '$y'"; exit 1
}
puts "SAME $a $b (tolerance $tol)"
