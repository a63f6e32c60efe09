# spec/batik.tcl -- the numbers batik promises, in one place.
#
# Every flow file reads its value from here (Tcl: `source spec/batik.tcl`,
# then `spec KEY ...`; shell and Make: `tclsh spec/get.tcl KEY ...`), or
# tests/test_spec.sh compares the value the flow actually used (the routed
# block's 6_final.sdc, its SPEF files, the Liberty headers, the char and
# test settings) with this file. Change a promise here, nowhere else.
#
# It is plain Tcl with no side effect but the dict ::spec and the proc
# spec, so that tclsh, Magic, OpenSTA and OpenROAD can all source it.
set ::spec {
    ci_corners {tt_025C_1v80 ss_100C_1v60}
    corner {
        tt_025C_1v80 {process tt temperature 25 vdd 1.80 rc nom}
        ss_100C_1v60 {process ss temperature 100 vdd 1.60 rc max}
    }
    rc {
        nom rules.openrcx.sky130A.nom.calibre
        max rules.openrcx.sky130A.max.calibre
    }
    sdc {
        clock_port clk
        clock_period 10.0
        input_delay 2.0
        output_delay 2.0
        input_transition 0.1
        output_load 0.01
    }
    derate {
        late 1.05
        early 0.95
    }
    limits {
        max_transition 1.5
        max_capacitance 0.13
        max_fanout 10
    }
    tol {
        resim 0.10
        regeneration 0.02
        retention 0.10
        swing 0.90
    }
    char {
        points 7
    }
    seeds {
        orfs 42
        tests 20261216
    }
    ci {
        time_limit_s 3600
    }
    bench {
        order_16_s 2
        char_2core_s 600
    }
    vs_hd {
        input_slew 0.04
        load 0.005
        delay_ratio 1.05
        energy_ratio 1.05
    }
    density {
        total_sites_below 230
    }
    dml_goals {
        width_extra 2
        dyn_ratio 0.5
        static_ratio 1.5
        chain_dyn_ratio 0.4
        chain_energy_ratio 1.2
        chain_vdd {1.8 1.0}
    }
}
# Units: ns, pF, as the Liberty files (time_unit 1ns, capacitive_load_unit
# 1 pf). What each value means and who uses it:
#   ci_corners        the two corners CI characterises and times (char/, flow/sta.tcl)
#   corner C rc       the RC corner C's block timing reads: its SPEF is extracted
#                     with OpenRCX from rc(RC), a rules file of the kit's
#                     libs.tech/openlane (flow/rcx.tcl); slow cells with max RC
#   sdc               flow/block.sdc: clock on clock_port, IO delays, the input
#                     transition on every input, the load on every output
#   derate            set_timing_derate on cell and net delays, late (setup)
#                     and early (hold) paths (flow/block.sdc)
#   limits            set_max_transition, set_max_capacitance, set_max_fanout
#                     on the design (flow/block.sdc); max_transition is also
#                     the Liberty's default_max_transition, and every char
#                     table's slew axis reaches it (no allowed slew extrapolated)
#   tol resim         a table entry re-simulated (char/recheck.tcl, tests/test_char.sh)
#   tol regeneration  a regenerated Liberty/Verilog figure against lib/ and a
#                     regenerated figure against reports/unmet.tsv
#   tol retention     DML output sag over the held evaluation phase, in VDD
#   tol swing         a logic level: above swing x VDD (1), below (1 - swing) x VDD (0)
#   char points       points per Liberty table axis (Makefile CHAR_POINTS)
#   seeds             OR_SEED of the ORFS flows; srand of every random test
#   ci time_limit_s   .ci/run on 2 cores, from start to the closing line
#   bench             targets of make bench, figures of the unmet list when
#                     missed: the 16-device ordering case exact within
#                     order_16_s (bench/order_bench.tcl); both CI corners'
#                     Liberty within char_2core_s on 2 cores (char/bench.sh)
#   vs_hd             bench/vs_hd.tcl (make bench, reports/vs_hd.tsv): each static
#                     cell of bench/vs_hd.tsv and its hd neighbour, both extracted
#                     (C only) from GDS by the same Magic script, simulated by the
#                     same deck at the first ci_corner with a ramp of input_slew
#                     (20-80 %) into load; the promise (scripts/unmet.tcl, issue
#                     17): the worst arc's delay within delay_ratio x hd's and the
#                     energy summed over the arcs within energy_ratio x hd's
#   density           reports/width.tsv (scripts/width.tcl): the 21 cells'
#                     total width in sites stays below total_sites_below (the
#                     library's total before issue 17), tests/test_unmet.sh
#   dml_goals         the DML goals (issue 31; rows of reports/unmet.tsv while
#                     missed, scripts/unmet.tcl): each DML cell no wider than its
#                     hd neighbour + width_extra sites; its dynamic evaluation
#                     delay (reports/dml.tsv, tt) within dyn_ratio x the hd
#                     neighbour's worst arc and its static worst within
#                     static_ratio x; the 20-gate chain (reports/chain.md) in
#                     dynamic mode within chain_dyn_ratio x the all-hd chain's
#                     delay at every VDD of chain_vdd, for at most
#                     chain_energy_ratio x its energy. char/dml_sizing.tcl
#                     chooses each DML cell's widths by the first three.

# spec KEY ?KEY ...? -- one value, e.g. `spec sdc clock_period`.
proc spec {args} {
    if {![dict exists $::spec {*}$args]} { error "spec/batik.tcl has no [join $args { }]" }
    return [dict get $::spec {*}$args]
}
