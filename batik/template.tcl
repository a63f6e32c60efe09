# batik/template.tcl -- the one table of process and template numbers.
#
# Every stage reads its numbers from ::batik::T (via [batik::t key ...]);
# no other file holds a process literal. Units are microns.
# Edges of wells/implants/markers were read off the sky130_fd_sc_hd LEF/GDS
# layer extents so that batik cells abut hd cells, but for the npc band
# (MASKHINTS_NPC, full width): as tall as licon.4 allows, npc 0.09 from the
# diffusion licons of the tallest devices (rows hmax), so that most
# polycont rows' npc lies inside it; rule values are from the
# SKY130 periphery rules (libs.tech/magic/sky130A.tech, drc(full) style).
# route pin_m1_keep_x/y: half extents of the sky130hd platform's L1M1_PR met1
# pad; in-cell met1 keeps its spacing from that pad at every pin, so the
# block router always has an access via.  route pin_exit: OpenROAD also wants
# a min-width met1 stub from that via, reaching this far from its centre in one
# direction, clear of other met1 (measured with flow/pin_access.tcl on
# hand-edited LEFs: a track pitch + the pad half + one grid).
# rows narrow_below/narrow_model: the kit's Magic tech (sky130A.tech, its
# `device msubcircuit` lines for scnfet/scpfethvt) extracts a standard-cell
# finger narrower than 0.42 um under the special_ name, as hd's own netlists
# call such devices; the kit's combined ngspice library models nfet_01v8 only
# from 0.42 um and special_nfet_01v8 from 0.36 to 0.42 um.  A schematic may
# say either name; the LVS reference and every simulation use the kit's.
# rows magic: the kit's standard-cell transistor types (Magic's names for a
# gate inside areaid.sc); with them rules licon_gate_sp is licon.11's 0.05
# for standard-cell gates and layout diff_end 0.26 (= 0.05 + licon + 0.04),
# as hd draws.  layout pc_ymin/pc_ymax: the range of polycont centres in the
# channel (their middle, 1.16, is a row of the router's grid; the router's
# diffusion spacing checks decide which y is usable next to a given device);
# stub_shift: how
# far a jogged gate's first poly node may sit beside its stripe (hd jogs
# 0.03); a polycont whose npc leaves the edges npc band keeps that npc rules
# npc_space/2 from the cell's sides, so two cells side by side never leave
# an npc.2 gap; stub_past: how far the jogged gate's stub reaches beyond that
# node's centre (Magic flags poly.1a on a side-stepped stub that ends less
# than 0.015 past it).  route cost_dc/cost_dc_inset: a diffusion licon's cost, plus a
# cost per unit of its distance from the row's outer end (wires then pass
# inside it); stall: negotiated iterations without fewer conflicts before
# giving up (for placements of at most stall_cols columns, and larger);
# abandon_it/abandon_conflicts: an attempt still above that many conflicts
# after that many iterations is given up at once, with no
# fallback (those that routed had a few dozen at most by then);
# abandon_early_it/abandon_early_conflicts: the same after fewer iterations
# for an attempt far beyond it (measured with BATIK_DEBUG: after two
# iterations every library and generality winner had at most 126 conflicts,
# xor4_1's; a 26-device transmission-gate mux4 that never routed about
# 1000); repair:
# orders of the nets left in conflict tried with the rest fixed;
# li_try_max_devices: the largest cell allowed met1 (by its schematic, or by
# the build's default fallback) that is still tried on li1 alone first.  attempts {MET1 SPREAD EXTRA}: the met1 ones have no
# pure extra-site entry (room only at the ends never routed a met1 cell:
# every met1 winner spread its gates; each failed try cost a large cell
# a minute or more).  order alt_*: candidate orders among those with as few
# breaks (at most alternatives in all -- alternatives_m1 for a cell allowed
# met1 and larger than li_try_max_devices --, alt_per_width of one width,
# for cells of up to alt_max_devices devices; alt_nodes bounds the
# enumeration by count, alt_nodes_m1 for that larger met1 cell).

namespace eval batik {
    variable T
    set T [dict create \
        height      2.72 \
        site        0.46 \
        site_name   unithd \
        grid        0.005 \
        rail {
            met1_width  0.48
            li_half     0.085
            vgnd_y      0.0
            vpwr_y      2.72
        } \
        tracks {
            x0 0.23  xpitch 0.46
            y0 0.17  ypitch 0.34
            layer li1
        } \
        edges {
            nwell_y0   1.305   nwell_y1   2.91   nwell_xext 0.19
            nsdm_y0   -0.19    nsdm_y1    1.015
            psdm_y0    1.355   psdm_y1    2.91
            hvtp_y0    1.25    hvtp_y1    2.72
            npc_y0     0.915   npc_y1     1.455
            areaid_sc_gds {81 4}
        } \
        rows {
            n { y0 0.235  hmax 0.65  model sky130_fd_pr__nfet_01v8     magic scnfet  diff ndiff  diffc ndiffc wmin 0.36
                narrow_below 0.42 narrow_model sky130_fd_pr__special_nfet_01v8 }
            p { y1 2.485  hmax 1.00  model sky130_fd_pr__pfet_01v8_hvt magic scpfethvt diff pdiff  diffc pdiffc wmin 0.42
                narrow_below 0.42 narrow_model sky130_fd_pr__special_pfet_01v8_hvt }
        } \
        device {
            l        0.15
            wgrid    0.01
            fin_wmin 0.42
        } \
        rules {
            poly_w         0.15
            poly_space     0.21
            poly_endcap    0.13
            diff_ext       0.25
            poly_diff_sp   0.075
            diff_w         0.15
            diff_space     0.27
            licon          0.17
            licon_space    0.17
            diff_enc_licon 0.04
            diff_enc_licon_1d 0.06
            licon_gate_sp  0.05
            poly_enc_pcon  0.05
            poly_enc_pcon_1d 0.08
            pcon_diff_sp   0.19
            pcon_pdiff_sp  0.235
            npc_enc_pcon   0.1
            npc_space      0.27
            li_w           0.17
            li_space       0.17
            li_enc_licon_1d 0.08
            li_area        0.0561
            mcon           0.17
            mcon_space     0.19
            li_enc_mcon    0.0
            m1_enc_mcon    0.03
            m1_enc_mcon_1d 0.06
            m1_w           0.14
            m1_space       0.14
            m1_area        0.083
            nwell_enc_pdiff 0.18
            nwell_ndiff_sp  0.34
            implant_enc_diff 0.125
            hvtp_enc_pfet   0.18
        } \
        pdk {
            tech          sky130A
            magicrc       libs.tech/magic/sky130A.magicrc
            netgen_setup  libs.tech/netgen/sky130A_setup.tcl
            klayout_drc   libs.tech/klayout/drc/sky130A_mr.drc
            klayout_lyp   libs.tech/klayout/tech/sky130A.lyp
            spice_lib     libs.tech/combined/sky130.lib.spice
            hd_lef        libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
            hd_gds        libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
            hd_lib        libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
            tap_cell      sky130_fd_sc_hd__tapvpwrvgnd_1
        } \
        power_pins {VPWR VGND VPB VNB} \
        views {
            verilog_timescale     {1ns / 1ps}
            verilog_default_delay 0.1
            lib_corner            tt_025C_1v80
            picture_px_per_um     200
        } \
        margin {
            diff  0.135
            poly  0.105
            li    0.085
            met1  0.07
        } \
        layout {
            diff_end        0.26
            licons_max      1
            pc_ymin         1.075
            pc_ymax         1.245
            stub_shift      0.03
            stub_past       0.025
            unpaired_ext    0.30
            pwell_inset     0.145
            pwell_y1        1.015
            label_size      0.1
            rail_mcon_x0    0.23
            rail_mcon_pitch 0.46
        } \
        route {
            xstep      0.05
            ystep      0.085
            cost_li    1
            cost_poly  3
            cost_met1  12
            cost_pc    60
            cost_dc    60
            cost_dc_inset 2
            cost_mcon  400
            attempts   {{0 0 0} {0 0 1} {0 0 2} {0 0.1 0} {0 0.2 0} {0 0.1 1} {0 0.3 0} {0 0.2 1} {0 0.3 1} {1 0 0} {1 0.05 0} {1 0.1 0} {1 0.2 0} {1 0.1 1} {1 0.2 1} {1 0.3 1} {1 0.2 2} {1 0.05 1} {1 0.15 1} {1 0.3 2} {1 0.1 3}}
            iterations 25
            stall      {15 6}
            stall_cols 12
            abandon_it 4
            abandon_conflicts 100
            abandon_early_it 2
            abandon_early_conflicts 400
            repair     6
            li_try_max_devices 12
            tries      4
            pres0      100
            pres_mult  1.2
            hist       100
            cost_li_chan_h 4
            pin_m1_keep_x 0.145
            pin_m1_keep_y 0.115
            pin_exit      0.49
        } \
        order {
            exact_max_devices 24
            alt_max_devices   20
            alternatives      8
            alternatives_m1   2
            alt_per_width     3
            alt_nodes         200000
            alt_nodes_m1      20000
        } \
    ]

    # batik::t key ?key ...? -- read one value from the table; a missing key is
    # a programming error and says so.
    proc t {args} {
        variable T
        if {![dict exists $T {*}$args]} {
            error "batik template: no entry '[join $args /]'"
        }
        return [dict get $T {*}$args]
    }

    # Path of a kit file named in the table under pdk.
    proc pdkfile {key} {
        set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        return [file join $root [t pdk tech] [t pdk $key]]
    }
}
