# batik/ -- the stages, one file each

All stages are plain Tcl 8.6 (Magic embeds 8.6). Pure-data stages (spice,
graph, order, fold) also run in tclsh; painting stages run inside
`magic -dnull -noconsole`. Each file defines procs in `namespace eval batik::<stage>`
and reads numbers only from `batik/template.tcl` (`batik::t key ...`).

| file         | stage | in -> out |
|--------------|-------|-----------|
| template.tcl | the table | `batik::t key ?key..?` |
| spice.tcl    | SPICE reader | file -> netlist dict |
| graph.tcl    | diffusion graphs of the P and N networks | netlist -> graphs |
| order.tcl    | exact column ordering (DP over subsets / B&B), counts breaks; when the DP's tie-break interleaves independent sub-circuits (span at least halved by concatenating them, same breaks) the concatenation is used | netlist -> order dict |
| brute.tcl    | independent brute-force oracle for the break minimum (tests only) | netlist -> min breaks |
| fold.tcl     | folding wide devices into fingers (k = ceil(w/hmax), odd when the right neighbour shares; paired columns split alike when w/k >= wmin; a split the schematic did not ask for (nf) that would make fingers below `device fin_wmin` is an input error) | netlist+order -> finger columns `{gate NET p FIN n FIN}`, FIN = {} or `dev left right w` |
| place.tcl    | gate x (contacted/uncontacted/break pitches, polycont pad chain), diffusion, standard-cell transistors (`scnfet`/`scpfethvt`: licon.11 0.05 um as hd), gates (straight across the channel, or JOG: stubs the router joins), diffusion contacts as `dcon` terms (the rectangle where the router may put the licon), rails; integer internal units (0.005 um) | columns -> placement dict `W H gx px shapes terms Word pitches` |
| paint.tcl    | paints nwell, pwell, diff, devices, poly, li, contacts, met1; FIXED_BBOX; MASKHINTS for nsdm/psdm/hvtp/npc/areaid.standardc bands | placement+routes -> Magic cell |
| route.tcl    | grid router (A* with the L1 distance to the targets' box; static move tables per grid) over li1, channel poly and met1 (only where the schematic allows it): places every polycont (pad row `pc_ymin`..`pc_ymax`) and diffusion contact itself, with its li pad up-down or left-right (li.5 asks the 0.08 um overlap in one direction only); spacing checked with Magic's Euclidean metric; negotiated congestion (new net order each iteration, stops after `stall` iterations without progress, or at once when still above `abandon_conflicts` after `abandon_it` iterations: "far off", no fallback), a repair of the nets left in conflict, then sequential rip-up; one net's own cuts keep cut spacing from each other; same-net notches filled (a filler inside one shape of its net is dropped; a poly filler over a short overlap flush with one end of it, centred only as a last resort; a gap already closed gets none), and a same-net gap still open across after filling (`open_notches`) fails the attempt ("cannot close a LAYER notch") instead of giving a cell Magic flags; channel poly keeps poly's half-rule `margin` from the top and bottom edges as from the sides, and a polycont's li pad (either orientation) keeps li's from the sides, as every wire does (so a cell beside its own mirror image, or under a row mirrored about x, stays clean); pins to free track crossings, a layout kept only if each pin has a via site with a clear L1M1 pad and met1 exit (`pad_clear`) | placement -> wires, vias, pin points; error `{BATIK ROUTE NET FAR}` |
| pins.tcl     | li1 labels + ports on the routed track crossings (input/output by source/drain contact), VPWR/VGND on met1 rails, VPB nwell, VNB pwell | -> labels/ports |
| views.tcl    | .mag, .gds staged in DIR/.tmp.PID (stage), renamed into DIR after the self-check (commit) or removed (discard); LEF, extraction | cell -> files |
| build.tcl    | `bin/batik build FILE -o DIR ?--allow-met1\|--li1-only? ?--no-check? ?--sites N?` inside Magic: read, prefold wide devices into fingers, order, candidate orders (the ordering's own and, up to `order alt_max_devices` devices, others with as few breaks, also with each device's fingers side by side), fold, place, route: every (candidate, template `route attempts` entry, gate model) narrowest first (at one width: straight gates before jogged ones, fewest extra sites; an attempt given up as far off is not retried without the pins' keep-outs). Routing: by default every li1-only attempt first (none above `route li_try_max_devices` devices), then, only if none routed, the met1 attempts (one warning line names the met1 nets); `--li1-only` never met1; the schematic line `* batik: allow-met1` or `--allow-met1`: li1 and met1 on equal terms, narrowest first. Attempts run ahead in `attempt.tcl` tclsh children while cores are idle, at most BATIK_JOBS, default nproc; the result is that of trying them in order; `--sites N` tries N sites only (a test hook), paint, pins, stage the views, self-check (selfcheck.tcl), then write DIR/NAME.mag, DIR/NAME.gds, DIR/NAME.route.txt (with the `width` and `pitches` lines reports/width.tsv reads, `met1` nets, the `selfcheck` verdict) with NAME = the .subckt name (batik__CELL), also the Magic/GDS cell name; nothing on error or refusal | FILE -> files |
| selfcheck.tcl | the build's check of the staged cell read back from disk, each check its own process: Magic drc(full) (check/drc_magic.tcl) between kit tap cells, beside itself and beside its mirror in three rows (upright, and mirrored about x above and below), and netgen LVS (check/lvs.sh) against the input schematic in the kit's device form, port order included; any error, mismatch, or a check that could not run refuses the layout (errorcode `BATIK CHECK`, the first rule or netgen's difference named) | staged .mag -> verdict |
| attempt.tcl  | `tclsh batik/attempt.tcl IN I OUT`: one layout attempt (place + route + pin checks, pure Tcl) for build.tcl | attempt -> result dict file |

## Data contracts

Errors: every user-facing error is raised with
`return -code error -errorcode {BATIK INPUT} "FILE:LINE: cause"`;
`bin/batik` prints the message to stderr and exits 1 without touching outputs.

Netlist dict (`batik::spice::read FILE`):

    name    batik__xor2_1          ;# .subckt name as written
    cell    xor2_1                 ;# name without the batik__ prefix
    file    /abs/path.spice
    ports   {A B VGND VNB VPB VPWR X}   ;# in .subckt order, case kept
    devices {DEV ...}              ;# list of device dicts, in file order
    DEV = dict: name M1  type p|n  model sky130_fd_pr__...  d D g G s S b B
               w W(um, as written, total over nf)  l L  nf NF  m M  line N

Nets are compared case-insensitively and stored upper-case except port names.

Order dict (`batik::order::order NETLIST`):

    columns {COL ...}   ;# left to right
    COL = dict: gate NET  p SLOT  n SLOT
    SLOT = {} (empty) or dict: dev NAME left NET right NET   ;# flip implied by left/right
    breaks N  pbreaks N  nbreaks N  exact 1|0  ;# exact 0 = heuristic fallback used

Break model (issue 2): for each gate net with p pFETs and n nFETs, min(p,n)
columns pair a pFET and an nFET; the rest stand alone. In each row,
consecutive devices (empty slots skipped) that do not share the net between
them cost one break. Devices are counted as written, before folding.
