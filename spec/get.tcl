# spec/get.tcl KEY ?KEY ...? -- prints one value of spec/batik.tcl, for
# shell scripts and Make:  tclsh spec/get.tcl sdc clock_period
source [file join [file dirname [file normalize [info script]]] batik.tcl]
if {[catch {puts [spec {*}$argv]} err]} { puts stderr $err; exit 1 }
