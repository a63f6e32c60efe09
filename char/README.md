# char/ — characterisation (issue 5, first part)

Liberty from batik's own ngspice runs. Works on any netlist directory:
`NETLIST_DIR` holds `NAME.spice` with `.subckt batik__NAME <pins> VGND VNB VPB VPWR`
(default `cells/`; later the extracted netlists with parasitics).
Cell list, functions, static CLK level and hd neighbour come from `cells/hd_neighbours.tsv`.

| file | what |
|---|---|
| `models.tcl` | corner-suffixed copies of the kit models (`build/models/`), per-geometry model cards, `check_widths` |
| `corners.tcl` | proof of the one-session corner switch → `reports/corners.txt` (`make corners-report`) |
| `cells.tcl` | cell table, function evaluation, arc/sensitisation search, hd index tables and thresholds |
| `char.tcl` | deck generator + parallel runner → `build/char/results/<corner>/<cell>.dict` |
| `liberty.tcl` | Liberty writer → `build/lib/batik__<corner>.lib` |
| `libparse.tcl`, `recheck.tcl`, `halve.tcl` | re-check of one arc per cell between table indices; halved-delay fault |
| `sta_netlist.tcl` | Verilog with one instance of every cell (OpenSTA timing in the test) |
| `compare_hd.tcl` | batik vs hd neighbour delays at one table point |
| `corners_all.tcl` | `make corners`: every hd corner, one child per corner in parallel (`CORNER_JOBS`) → `build/corners/`, verdicts → `reports/corners_all.txt` |
| `bench.sh` | `make bench`: wall time, all cores vs `taskset -c 0,1` → `reports/char_bench.txt` |

Run: `tclsh char/char.tcl [-n 7|5] [-jobs N] [-cells "a b"]` then `tclsh char/liberty.tcl`
(`-n`: points per table axis, make's `CHAR_POINTS`; `-jobs`: processes at once, `CHAR_JOBS`);
test: `tests/run tests/test_char.sh`; the models alone (narrow devices against the kit, width limits): `tests/run tests/test_models.tcl`.

## How the two CI corners share one ngspice session

* In `libs.tech/combined` the corners differ only in `.param` values
  (`parameters_fet_<c>.spice`, derived globals in `models_global.spice`).
  `models.tcl` suffixes every such parameter and every subckt/model name with
  `_<corner>`, so tt and ss cards can coexist; each is parsed with its own values
  (alterparam after parsing cannot do that — see notes/toolchain.md).
* The kit keeps ~100 binned `.model` cards inside each device subckt; ngspice then copies
  all of them for every instance (GBs for a deck of a few thousand devices). For each
  distinct device geometry (W, L, nf) the one bin that covers it is copied out as a plain
  `.model`, with the subckt-local `swx_nrds` evaluated; everything else is the kit's text.
* `reports/corners.txt`: inverter delays of the one-session method equal fresh loads of the
  kit library per corner (worst 0.0016 %); model load 0.01 s for both corners vs 2.8 s per
  corner for the kit library.
* Narrow fingers: the kit's Magic tech extracts a standard-cell finger narrower than
  0.42 um as `sky130_fd_pr__special_nfet_01v8` (`special_pfet_01v8_hvt` for the pFET),
  and the combined library models those names (not `nfet_01v8`) there. `models.tcl`
  provides them in both flavours as the flavour's kit library does: combined, the
  libs.ref pm3 cards that `libs.tech/combined/corners/<c>.spice` includes (their
  `_spectre` parameters suffixed per corner, the mismatch parameters once in
  `common.spice`; appended after the two regular devices, whose text is unchanged);
  binned, the wrapper of the regular device that libs.tech/ngspice's pm3 files define.
  A card's own expressions in the instance's l, w, mult (the pm3 mismatch terms) take
  the geometry's values. `tests/test_models.tcl` simulates inverters with these devices
  on both paths against fresh loads of the kit libraries at both CI corners.
* Any device line naming a `sky130_fd_pr__` model `models.tcl` does not provide, or an M
  card of one, is an error naming the file's line (`netlist_for_corner`); a geometry no
  bin covers is an error naming device, W, L, nf and corner (`geom_models`).
  `::charmodels::check_widths TEXT CORNER ?MDIR? ?FILE?` returns every such line of a
  netlist; `kit_dir CORNERS` (build/models-kit) holds the combined cards for netlists
  simulated on the kit library itself (bench/sim.tcl, tests/schem_deck.tcl).
* `char.tcl`: one ngspice process per timing arc (126 for the 21 cells), `-jobs N` of
  them at once (make: `CHAR_JOBS`, the core count). ngspice steps one transient for every
  bench of a circuit, so each bench's edges shrink the steps of all the others and the
  cost grows faster than the bench count (xor4_1, 4 table points at tt: 32 benches in one
  circuit 38 s, 8 benches 6.9 s, one 0.47 s); with one bench a circuit an arc's figures
  also no longer depend on which benches share its circuit. Char of the 21 cells at both
  corners, with every sensitising state (126 arcs, 82 before): 108 s wall on 8 cores,
  13.3 CPU-minutes. Each process's driver deck `source`s one circuit per
  corner, each including only its own corner's per-geometry cards, so every model card is
  parsed once per session. `CHAR_ONEDECK=1` puts both corners in one circuit instead
  (same results within 0.3 %, about 2x slower because each transient also simulates the
  other corner's benches). Temperature: `option temp` before each corner's runs.
* Solver: `build/models/common.spice` carries `.option klu` (models.tcl `klu_option`), so
  every deck that includes it (char, func, dml, corners) solves with KLU instead of
  ngspice's default Sparse 1.3: half the run time (char of 21 cells x 2 corners: 339 s
  -> 188 s in CI on 6 cores, 488 s -> 337 s on 2; reports/ci.md), Liberty within 2 %.
* Every ngspice process runs with one thread (`set num_threads=1` in the `.spiceinit`
  of its run folder, common.tcl `write_spiceinit`: this ngspice is built with OpenMP
  and otherwise takes 2 threads), and each parallel worker of char.tcl, func.tcl and
  dml.tcl has its own run folder (`decks/wJ/`, `run/wJ/`: common.tcl `worker_dir`).
* `char.tcl -group all` puts every cell into one ngspice process (the literal "one
  session for all simulation"). `make bench` measures it beside the per-arc processes
  (`reports/char_bench.txt`, line `one_session`), limited by count: `-points K` runs
  only the first K table points of each corner (char/bench.sh `ONE_SESSION_POINTS`,
  default 2), and the report gives the wall time, the seconds per point and the time
  for all points at that rate. Every transient then steps all cells' benches at the
  pace of the busiest one, so it is far slower than one process per arc.

## Benches and measurements

* Arcs: every sensitising state is simulated. For each data input, every assignment
  of the other inputs (CLK at its static level in a DML cell) under which the input
  switches the output is one bench (`cell_arcs`, cells.tcl): xor3_1 has 4 per input,
  xor4_1 8, eq2_1 4. The Liberty holds one timing arc per pin and sense, as hd writes
  its XOR cells, and each of its entries (cell_rise, cell_fall, both transitions) is
  the worst (largest) over that sense's states (`timing_groups`, liberty.tcl
  `group_tables`), so that a timer never sees a state faster than the real worst.
  Static cells: no `when`; DML data arcs: `when` = their state (CLK at the static
  level). tests/test_libtruth.tcl enumerates each function itself and checks that
  every state has a group, was simulated, and lies at or under the table at every
  entry. Each state runs in an ngspice process of its own (see below); `merge_parts`
  joins a cell's parts into one result.
* DML CLK arc (one per cell): CLK static → precharge → static (the precharge and the
  evaluate edge). As in a DML chain (the dynamic mode of char/dml.tcl), the data
  inputs move with CLK, on the same ramp, from the `when` state (evaluating to the
  non-precharge value) to the precharge state of a DML driver (`prech_state`,
  cells.tcl: Type-A inputs low, Type-B high) and back. **The CLK arcs hold only
  where the data inputs do that** (a DML gate driven by DML gates of the other type);
  the Liberty says so at each DML output pin. Held at the `when` state instead, the
  evaluating network of an unheaded/unfooted cell fights the precharge device and
  the output stops part-way (dmlnand2b_1 tt, A=0 B=1 CLK=1: Y = 0.39 V DC).
* One DUT per arc, every input on its own PWL source, own supply source, load capacitor.
  The 7x7 (or 5x5, `-n 5`) points of the hd neighbour's index tables (same corner; the last
  cell of an `a+b+c` neighbour) are visited by `alter` of loads and input waveforms between
  short transients (each run holds one point per arc).
* Input ramp: linear, 20–80 % time = index_1 (thresholds read from the hd header: delay
  50 %, slew 20–80 %, derate 1). Delay 50 %→50 %.
* Energy convention (internal_power, pJ per output edge): the supply's charge over
  the edge's window × VDD − ½ C_load VDD² (the hd split: OpenSTA adds ½CV² per
  output transition as switching power, so the table holds the cell's own part, short
  circuit and internal nodes, and may go negative where input charge returns to the
  supply). Static cells: one internal_power group per input pin, no `when`, the mean
  over all of that pin's sensitising states; DML cells: one per timing arc, under its
  `when`.
* Pin capacitance: input-source charge over each edge / VDD, smallest load, middle slew,
  the mean over the pin's benches.
* Leakage: a DC operating point (`op`) per input state, supply current × VDD. ngspice
  puts `gmin` (default 1e-12 S) across every pn junction; at 1.8 V that is 1.8 pA per
  reverse-biased junction, more than the devices leak (inv_1 at tt: 0.12 pA with A
  low), so the default reports gmin, not the cell (and ss, at a lower VDD, came out
  below tt). The leakage states therefore run at `gmin = 1e-18` (`LEAK_GMIN`,
  common.tcl; the transients keep 1e-12): 1e-15 and 1e-18 agree within 3 % on
  inv_1, xor2_1, xor3_1, dmlnand2b_1 and dmlnor2af_1 at both corners, so the figure
  is the devices'. DML cells list only their static-mode states (CLK at its static
  level): with CLK at the precharge level the precharge device fights the evaluating
  network of an unheaded/unfooted cell (dmlnand2b_1 at tt, A=B=0, CLK=1: 0.3 mW),
  which is dynamic-mode current, not leakage (its energy is in the CLK arc's
  internal_power). `cell_leakage_power` is the mean over the listed states.
* Limits: every pin's `max_transition` is the header's `default_max_transition` (the
  hd header's, 1.5 ns at both CI corners). `max_capacitance` of an output is the
  smallest load at which one of its transition tables reaches max_transition, at any
  input slew the library allows (the table's slews up to max_transition, and
  max_transition itself), by linear interpolation along the load axis, rounded down;
  the table's largest load when no transition reaches the limit there.
* Attributes: `cell_footprint "batik__FUNCTION"` (drives of one function share it, so
  OpenROAD may swap them); DML cells `dont_use : true` (a mapper reads their
  static-mode function and would leave CLK floating; instantiate them on purpose).
* Settle time after each input ramp: `::SETTLE` (common.tcl), set at the CI corners; other
  corners scale it by the hd library's slowdown against the CI corner of their process
  class (`hd_slowdown`, cells.tcl; 1 at the CI corners).
* Step control: `chgtol=1e-17` (the default 1e-14 C makes fF nodes invisible to the
  truncation-error control) and `trtol=1`, max step window/300.
* A table with a failed measurement is left out of the Liberty (listed on stderr).
  tests/test_char.sh checks with OpenSTA that every DML cell is timed from CLK rise and
  fall (planted: tests/cases/char/no_clk_arc.lib).

## File format (lib/ is committed: kept small)

* Each distinct pair of index vectors (an hd neighbour's) is one `lu_table_template` and
  one `power_lut_template` carrying the indices; tables name their template and carry
  no index lines. A table is one line, a quoted string per index_1 row. 2 spaces a level.
* Table entries: 4 significant digits (at most 7 decimals). Run to run, the simulation
  reproduces its figures to about that: a fresh clone's characterisation, whose
  extracted netlists list the parasitics in another order, agreed with this one within
  1e-4 relative on 99.9 % of the entries above 1e-3 and within 1.2e-3 on all. Timing
  entries are rounded up (a table never drops below what was simulated; max_capacitance
  is computed from the rounded transitions), power entries to nearest. Scalars (pin
  capacitance, leakage, limits) keep 7 decimals.
* Size: 274 kB (tt) and 270 kB (ss), from 541 kB each written the old way (every table
  with its own index lines, 7 decimals, rows on their own lines, 4 spaces a level).

## Area

`area` is the width × height of the cell's LEF SIZE (`BATIK_LEF`, make passes
build/lef/batik.lef); the writer stops if a cell has no SIZE. tests/test_libtruth.tcl
compares every cell of both files with the LEF.
