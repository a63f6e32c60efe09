# scripts/hd_sites.tcl -- hd_sites: the hd cells' widths in sites, read from
# the kit LEF's SIZE lines (scripts/report.tcl, scripts/width.tcl).
# Needs batik/template.tcl sourced (batik::pdkfile, batik::t).
proc hd_sites {} {
    set fh [open [batik::pdkfile hd_lef]]; set sites {}
    set cell ""
    while {[gets $fh line] >= 0} {
        if {[regexp {^MACRO\s+(\S+)} $line -> cell]} continue
        if {$cell ne "" && [regexp {^\s+SIZE\s+([\d.]+)\s+BY} $line -> w]} {
            dict set sites $cell [expr {round($w / [batik::t site])}]
            set cell ""
        }
    }
    close $fh; return $sites
}
