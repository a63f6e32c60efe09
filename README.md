# batik

A Tcl standard-cell synthesiser for SkyWater SKY130 that runs inside Magic in
batch mode. It reads a hand-written SPICE subcircuit, orders the devices
exactly (minimum diffusion breaks over all orderings), folds wide devices,
paints the cell with the kit's layers, routes it on li1 and places pins on the
sky130_fd_sc_hd track grid. Its target: Dual Mode Logic (DML) gates and
XOR/comparator cells, whose extra clocked device or non-dual networks break
the usual dual-graph Euler path.

## Set-up (a fresh machine)

    make          # installs what is missing, builds every cell and view into build/,
                  # says whether the committed lib/ equals them; writes no tracked file
    make test     # rebuilds everything into build/, runs every test; ends with
                  # "N passed, N failed" (there is no skip: a test that prints
                  # one fails); writes no tracked file

`.ci/run` runs `make setup` and `make test`. Neither `make` nor `make test` writes
lib/: they regenerate into build/ and tests/test_lib.sh compares the two; `make lib`
copies build/'s views to lib/ when they are meant to change (then commit them).
Tools expected on PATH: magic,
netgen, klayout, ngspice, openroad/sta, iverilog; the kit in `$PDK_ROOT`
(default /opt/pdk). Only Debian packages are installed by `make setup`.

## The spec: what batik promises, in one file

`spec/batik.tcl` holds every number the project promises: the two CI corners
and the RC corner each is timed with, the block's SDC values (clock period, IO
delays, input transition, output load), the timing derates, the design limits
(max transition, capacitance, fanout), the tolerances (re-simulation,
regeneration, DML retention, logic swing), the Liberty table size, the seeds
and the CI time limit. Tcl reads it with `source spec/batik.tcl; spec KEY ...`,
shell and Make with `tclsh spec/get.tcl KEY ...`. The flow reads its values
from it, and tests/test_spec.sh reads back what the build and the flow actually
used (the Liberty headers, the routed block's SDC and SPEF, the tolerances the
tests judged by) and compares; a planted copy with one value changed must fail.

## Commands

    bin/batik order FILE.spice          # column order, flips, break count
    bin/batik build FILE.spice -o DIR   # paint, route, pin: DIR/*.mag, *.gds
    make gds         # build/gds/batik.gds: one GDS of every cell (ORFS ADDITIONAL_GDS)
    make lib         # copy build/'s LEF, Liberty, Verilog to lib/ (to commit)
    make report      # reports/cells.tsv (after make test: DRC/LVS columns) and
                     # reports/unmet.tsv, the one list of figures not yet met
    make datasheet   # reports/datasheet.md, pictures in build/pictures/
    make dml         # reports/dml.tsv: DML precharge margin (tt and both ss corners), retention,
                     # dyn./static delay and energy beside hd, glitch, input capacitance
    make dml-sizing  # reports/dml_sizing.tsv: each DML topology's evaluating width swept (complementary
                     # network and precharge device at the minimum), every point built, extracted
                     # with R+C and simulated; the chosen point of each cell is what cells/ holds
    make narrow      # dmlnand2b_1 on 0.36 um nFETs beside its 0.42 um version -> reports/narrow.md
    make generality  # tests/cases/generality/: build, DRC, LVS, post-extraction proof -> reports/generality.tsv
    make block       # flow/run.sh: the OpenROAD block and its sign-off (DRC, LVS, STA gate at
                     # both corners on their own RC corner, spec check) -> reports/block.md
    make block-hd    # the same logic in hd cells only -> reports/block_hd.md
    make corners     # Liberty at every hd corner -> build/corners/, reports/corners_all.txt
    make bench       # ordering time per cell, 16/24-device cases -> reports/order_bench.txt; char wall time all vs 2 cores -> reports/char_bench.txt;
                     # cell build time, all vs 2 cores, per cell -> reports/build_bench.txt;
                     # then make vs-hd
    make vs-hd       # static cells (bench/vs_hd.tsv) beside their hd neighbours, both extracted
                     # (C only) from GDS by one Magic script and simulated by one ngspice deck:
                     # every arc's delay and supply energy, tt, spec vs_hd slew/load -> reports/vs_hd.tsv
    make chain       # 20-gate DML NAND-NOR chain vs hd: ORFS, Magic R+C, ngspice VDD sweep -> reports/chain.md
    make decoder     # 3-to-8 decoders (hd, batik static, DML B-A/A-B) the same way -> reports/decoder.md
    make ci-report   # reports/ci.md from build/ci.log of `bash .ci/run` (CI2=log of a 2-core run)

Stages of a cell (each one Magic, KLayout or ngspice process over all cells):
`cells` (bin/batik build) -> `lef` -> `pex` (R+C extraction) -> `liberty`
(ngspice, the spec's CI corners tt_025C_1v80 and ss_100C_1v60 in one session per
process, one thread and one run folder per process, one process per timing arc,
`CHAR_JOBS` = the core count at once; `CHAR_POINTS` = the spec's 7 points per
table axis) -> `verilog` -> `gds`. `make lib` copies the small views to lib/.

## Status

Measured figures are in reports/ (cells.tsv, dml.tsv, corners.txt, block*.md).
The figures promised and not yet met (each cell no wider, no slower, no
hungrier than its hd neighbour) are one list, `reports/unmet.tsv` (written by
`make report`, held to the build by tests/test_unmet.sh, printed by tests/run
just before its closing line); no release is cut while it holds a row. The
targets of `make bench` (ordering time, characterisation wall time) join that
list when missed. For the static cells of bench/vs_hd.tsv the delay and energy
rows come from reports/vs_hd.tsv (`make bench`): the cell and its hd
neighbour extracted and simulated the same way, the worst arc's delay and the
energy summed over the arcs as ratios to hd, against spec/batik.tcl's `vs_hd`
limits. Nothing else is skipped: tests/run fails a test that prints
`skip`, and `make test` fails if a test changes a tracked file or the run
exceeds the spec's CI time limit. Limits are counts, never seconds (the
brute-force oracle by search nodes, the one-session bench by table points);
every ngspice run has one thread, every random test and the ORFS runs a fixed
seed from the spec.
All 21 requested cells pass every check (DRC, LVS, post-extraction
functional proof, DML margin/retention, block pin access). `xor4_1` (30
devices, three 2-input stages in a chain) is the largest; its order is a
beam search (above 24 devices) replaced by the exact order of each stage
concatenated, which has no more breaks and a third of the net span.

`bin/batik build` checks its own cell before it writes anything: Magic
drc(full) of the cell between kit tap cells, beside itself and beside its
mirror image in three rows (upright, and mirrored about x above and below,
sharing the rails), and netgen LVS of its extraction against the input
schematic in the kit's device form (batik/selfcheck.tcl, running
check/drc_magic.tcl and check/lvs.sh on the staged files). Any DRC error, any
mismatch, or a check that could not run is exit 1 naming the cell and the
first rule or netgen's difference, and nothing is written. `--no-check` skips
it (by hand, for speed); no make target, test or CI step passes it. What the
check costs per cell is in reports/build_bench.txt (`make bench`).
tests/test_selfcheck.sh plants three wrong builds as patches to a copy of
batik/ (a dropped contact, two gate nets swapped, a poly edge that breaks
abutment only) and each must be refused with nothing written.

Routing: li1 first. Where no li1-only attempt routes a cell, the build tries
met1 inside the cell and prints one warning line naming the met1 nets (a cell
of more than the template's `route li_try_max_devices` devices goes to met1
without the li1-only attempts, as a cell whose schematic allows met1 does:
none that large has routed on li1 alone, and the warning says so); the
nets are in NAME.route.txt (`met1`), reports/cells.tsv, reports/generality.tsv
and the datasheet. `--li1-only` makes that an error; a schematic with the
comment line `* batik: allow-met1` (or `--allow-met1`) has li1 and met1 tried
on equal terms, narrowest layout first. Every attempt is bounded by counts
(the template's attempt list and iteration limits), so a cell that cannot be
routed at all says so after a fixed number of attempts, naming the net.
The library's static cells are held to li1 alone:
tests/test_lionly.sh reads the seven static cells' GDS for any met1 or mcon
off the rails. To reach hd's density batik draws the kit's standard-cell
transistor types (`scnfet`, `scpfethvt`, what Magic makes of a gate inside
areaid.sc when it reads hd's GDS), so Magic holds the diffusion contacts to
the standard-cell licon.11 spacing (0.05 um) as it holds hd's; the router
places each polycont and diffusion licon itself with its li pad either way,
spacings are checked with the Euclidean metric Magic uses (the kit's magicrc
sets `drc euclidean on`), and among the orders with as few breaks the build
tries the narrowest placement first. reports/width.tsv (`make report`) says
for each cell what its order implies, what the pad chain and the routing
added, and why it is wider than hd where it is.

Several XOR and DML cells are allowed met1 for in-cell routing (column
`met1_nets` of reports/cells.tsv); their pins are on li1 and met1. The router keeps met1
off each pin's landing via and accepts a layout only if some via site on the
pin's li1 has the L1M1 pad and one 0.49 um met1 exit clear of other nets
(what OpenROAD's pin access asks, measured with flow/pin_access.tcl). The
LEF lists every in-cell mcon cut as OBS, so that the block router never
drops a via partly over one.

tests/test_lionly.sh holds the static cells inv_1, buf_1, gt1_1, xor2_1,
xnor2_1, xor2_2, xnor2_2 to li1 alone: no allow-met1 line, and in their GDS
met1 and mcon only inside the two rail bands (check/lionly.py). `bin/batik
build ... --sites N` builds only layouts N sites wide; one site fewer than
xor2_1's routed width must fail, say so and write nothing.

## Layout of the repository

    batik/      Tcl stages, one file a stage (see batik/README.md)
    bin/batik   the command a user runs
    cells/      one hand-written SPICE schematic per cell + hd_neighbours.tsv
    check/      sign-off harness: Magic DRC, KLayout deck, netgen LVS, damage
    char/       ngspice benches and the Liberty writer
    lib/        committed LEF, Liberty, Verilog (small)
    tests/      test_*.{tcl,sh}; cases/ (our inputs), fixtures/ (from elsewhere)
    reports/    short generated reports
    scripts/    set-up and report helpers

## Views, one path each

| view | path | from |
|---|---|---|
| LEF | `lib/batik.lef` | committed; `make` regenerates build/lef/batik.lef |
| Liberty, typical | `lib/batik__tt_025C_1v80.lib` | committed; build/lib/ |
| Liberty, slow | `lib/batik__ss_100C_1v60.lib` | committed; build/lib/ |
| Verilog (specify blocks) | `lib/batik.v` | committed; build/lib/ |
| GDS | `build/gds/batik.gds` | `make` (GDS is never committed) |

tests/test_lib.sh holds lib/ equal to what `make` regenerates (LEF exactly,
Liberty and Verilog within 2 %); `make` prints whether they are equal.

## Using batik cells in an ORFS design

In your design's `config.mk` (sky130hd platform; batik cells stand on its
`unithd` rows between its tap cells):

    export ADDITIONAL_LEFS += $(BATIK)/lib/batik.lef
    export ADDITIONAL_LIBS += $(BATIK)/lib/batik__tt_025C_1v80.lib
    export ADDITIONAL_GDS  += $(BATIK)/build/gds/batik.gds

ORFS reads ADDITIONAL_LIBS into Yosys and ABC beside the platform's Liberty, so
synthesis maps RTL onto batik's static cells wherever ABC finds them better on
the Liberty's area and delay (see flow/README.md for what it picks). The DML
cells are `dont_use : true` in the Liberty: their function there is the
static-mode one, and a mapper that chose them would leave CLK floating. Use a
DML cell on purpose, by instantiating `batik__dml...` in structural Verilog,
with CLK tied to its static level (Type-A `dmlnor2a*`, `dmlxor2a_1`: 1; Type-B
`dmlnand2b*`, `dmlxor2b_1`: 0) for static mode, or on a clock for dynamic mode;
keep it from the resizer with `set_dont_touch` (flow/keep.tcl). Its CLK arcs
assume that the data inputs move with CLK, as in a DML chain (char/README.md).
For timing at the slow corner read `lib/batik__ss_100C_1v60.lib` with the hd
`ss_100C_1v60` Liberty (flow/sta.tcl).

## Narrow nFETs and M cards: how batik names, models and checks them

A schematic may use nFETs from 0.36 um (the request's minimum; pFETs from
0.42) and may write its devices as `X` cards or `M` cards, with `+`
continuation lines and ngspice's end-of-line comments (`;` and `//`
anywhere, `$` and `--` after white space, as ngspice 45's `listing` shows
it reads them; `W=0.36$x` is no comment to ngspice, nor to batik).

- **Naming.** The kit's Magic tech extracts a standard-cell nFET finger
  narrower than 0.42 um as `sky130_fd_pr__special_nfet_01v8`, and hd's own
  netlists call such devices so. A schematic may write a narrow nFET either
  as `sky130_fd_pr__nfet_01v8` (as the request says) or by the kit's name;
  the kit's name on a finger of 0.42 um or more is an input error, since
  Magic would extract `nfet_01v8` there. Folding never makes a finger
  narrower than 0.42 that the schematic did not ask for (template `device
  fin_wmin`): an nFET of 0.66-0.83 um, which fits the row only as two such
  fingers, is an input error that names the device and says to write `nf=2`
  (then its fingers are narrow, named so in LVS, and match). So only fingers
  written narrow are narrow. The threshold and the name are the template's
  (`rows n narrow_below`, `narrow_model`).
- **LVS.** netgen compares the layout with the schematic as written, in the
  kit's device form: `check/kitform.tcl` (read independently of batik's own
  reader) turns `M` cards into `X` cards, names each finger narrower than
  0.42 um as the kit does, writes W and L in microns and `mult` as `m`, and
  drops comments and lines outside the `.subckt`. The kit's netgen setup is
  used unchanged.
- **Models.** The kit's combined ngspice library models `nfet_01v8` only
  from 0.42 um and `special_nfet_01v8` from 0.36 to 0.42 um. Every
  simulation reads the extracted netlist (which names narrow devices as the
  kit does) or the schematic in kit form, and checks each device's width
  against the bins of the library it simulates with before it runs: a width
  no bin covers is an error naming the device, never a silent substitution.
- **Generality.** `tests/cases/generality/` holds schematics of functions
  the library does not contain, written for that test (half with 0.36 um
  nFETs, some in `M`-card form); `make test` builds each, and
  tests/test_generality.sh gives it DRC, LVS and the post-extraction proof
  at tt and ss; `make generality` writes reports/generality.tsv (width beside
  the hd cell of the same function, met1 nets, verdicts). A case that fails
  stays in: its row there, and a row of reports/unmet.tsv under the issue
  that added it (cases.tsv `issue`). Cases that need met1: the
  transmission-gate xor2tg_1, xnor2tg_1 and mux2itg_1 (each with an
  allow-met1 line: without it, the default's every-li1-attempt-first costs
  xnor2tg_1 about nine minutes on two cores; its comment says what that
  build gave), mux4_1 (28 devices, AOI22/OAI22, the
  default routing: above route li_try_max_devices it goes to met1 at once)
  and mux4tg_1 (26 devices, transmission gates), which no order routes yet,
  even with met1: a listed miss. tests/test_selfcheck.sh shows the default
  li1-then-met1 routing on xor2tg_1 without its line at one width.
  tests/test_kitnets.sh builds six of the kit's own hd transistor netlists
  (read from $PDK_ROOT at test time, never committed) through the
  self-check.
- **Library cells on 0.36 um nFETs.** The Type-B DML cells' complementary
  nFETs and pre-discharge nFET are 0.36 um, as is `dmlnor2a_1`'s evaluating
  pull-down (DML sizing, below); `dmlnand2b_1`'s 0.42 um version is kept as
  tests/cases/narrow/dmlnand2b_1_w042.spice and compared in
  reports/narrow.md (`make narrow`).

## DML sizing in SKY130

The reference documents give a principle, not widths for this process: the
complementary network and the precharge device minimum, the evaluating
network sized for speed. `make dml-sizing` (char/dml_sizing.tcl,
char/dml_sizing.sh) applies it: for each DML topology it sets the output
stage's complementary devices and precharge device to the row minimum
(nFET 0.36, pFET 0.42 um), sweeps the evaluating devices' width (footer or
header included; widths above the row fold), builds, extracts with R and C
and simulates every point with char/dml.tcl beside the hd neighbour of each
drive, and marks one point per cell as chosen: within the width goal (hd +
2 sites), the narrowest width that evaluates within 0.5x the hd cell's worst
arc, else the fastest within the width goal (spec/batik.tcl `dml_goals`).
cells/dml*.spice hold the chosen widths and say why in their comments;
tests/test_dml_sizing.sh holds them to reports/dml_sizing.tsv. The goals a
cell still misses are rows of reports/unmet.tsv.

## Tool substitutions

None: every tool named in the request is installed on these machines.
`make setup` adds Debian's gnuplot-nox for the chain/decoder plots (PNG, in build/bench/). KLayout
scripts run in KLayout's own Python (`klayout -b -r`), not a PyPI package.
