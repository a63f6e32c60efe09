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
| fold.tcl     | folding wide devices into fingers (k = ceil(w/hmax), odd when the right neighbour shares; paired columns split alike when w/k >= wmin) | netlist+order -> finger columns `{gate NET p FIN n FIN}`, FIN = {} or `dev left right w` |
| place.tcl    | gate x (contacted/uncontacted/break pitches, polycont pad chain), diffusion, gates, contacts (1 licon, rail side), rails; integer internal units (0.005 um) | columns -> placement dict `W H gx px shapes terms` |
| paint.tcl    | paints nwell, pwell, diff, devices, poly, li, contacts, met1; FIXED_BBOX; MASKHINTS for nsdm/psdm/hvtp/npc/areaid.standardc bands | placement+routes -> Magic cell |
| route.tcl    | grid router (Dijkstra) over li1, channel poly and met1 (fallback only): negotiated congestion, then sequential rip-up; polycont only in the npc band; pins to free track crossings, a layout kept only if each pin has a via site with a clear L1M1 pad and met1 exit (`pad_clear`) | placement -> wires, vias, pin points; error `{BATIK ROUTE NET}` |
| pins.tcl     | li1 labels + ports on the routed track crossings (input/output by source/drain contact), VPWR/VGND on met1 rails, VPB nwell, VNB pwell | -> labels/ports |
| views.tcl    | .mag, .gds (write_mag_gds: temp names, renamed at the end); LEF, extraction | cell -> files |
| build.tcl    | `bin/batik build FILE -o DIR ?--no-met1?` inside Magic: read, order, fold, place, route (template `route attempts`; attempts run ahead in `attempt.tcl` tclsh children while cores are idle, at most BATIK_JOBS, default nproc; the result is that of trying them in order), paint, pins, views. Writes DIR/NAME.mag, DIR/NAME.gds, DIR/NAME.route.txt with NAME = the .subckt name (batik__CELL), also the Magic/GDS cell name; nothing on error | FILE -> files |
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
