# tests/lib.tcl -- tiny test helpers shared by every tests/test_*.tcl.
# A test prints "ok NAME" or "FAIL NAME: why"; tests/run counts those lines.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT batik template.tcl]

proc ok {name} { puts "ok $name" }
proc fail {name why} { puts "FAIL $name: $why" }

# check NAME SCRIPT EXPECTED -- SCRIPT's result must equal EXPECTED.
proc check {name script expected} {
    if {[catch {uplevel 1 $script} got]} {
        fail $name "error: $got"
    } elseif {$got ne $expected} {
        fail $name "got '$got', expected '$expected'"
    } else { ok $name }
}

# check_error NAME SCRIPT PATTERN -- SCRIPT must fail with a message matching
# the glob PATTERN.
proc check_error {name script pattern} {
    if {![catch {uplevel 1 $script} got]} {
        fail $name "no error (returned '$got')"
    } elseif {![string match $pattern $got]} {
        fail $name "message '$got' does not match '$pattern'"
    } else { ok $name }
}
