# char/ — characterisation (issue 5, first part)

Liberty from batik's own ngspice runs. Works on any netlist directory:
`NETLIST_DIR` holds `NAME.spice` with `.subckt batik__NAME <pins> VGND VNB VPB VPWR`
(default `cells/`; later the extracted netlists with parasitics).
Cell list, functions, static CLK level and hd neighbour come from `cells/hd_neighbours.tsv`.

| file | what |
|---|---|
| `models.tcl` | corner-suffixed copies of the kit models (`build/models/`), per-geometry model cards |
| `corners.tcl` | proof of the one-session corner switch → `reports/corners.txt` (`make corners-report`) |
| `cells.tcl` | cell table, function evaluation, arc/sensitisation search, hd index tables and thresholds |
| `char.tcl` | deck generator + parallel runner → `build/char/results/<corner>/<cell>.dict` |
| `liberty.tcl` | Liberty writer → `build/lib/batik__<corner>.lib` |
| `libparse.tcl`, `recheck.tcl`, `halve.tcl` | re-check of one arc per cell between table indices; halved-delay fault |
| `sta_netlist.tcl` | Verilog with one instance of every cell (OpenSTA timing in the test) |
| `compare_hd.tcl` | batik vs hd neighbour delays at one table point |
| `corners_all.tcl` | `make corners`: every hd corner, one child per corner in parallel (`CORNER_JOBS`) → `build/corners/`, verdicts → `reports/corners_all.txt` |
| `bench.sh` | `make bench`: wall time, all cores vs `taskset -c 0,1` → `reports/char_bench.txt` |

Run: `tclsh char/char.tcl [-n 7|5] [-jobs N] [-cells "a b"]` then `tclsh char/liberty.tcl`;
test: `tests/run tests/test_char.sh`.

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
* `char.tcl`: one ngspice process per worker; its driver deck `source`s one circuit per
  corner, each including only its own corner's per-geometry cards, so every model card is
  parsed once per session. `CHAR_ONEDECK=1` puts both corners in one circuit instead
  (same results within 0.3 %, about 2x slower because each transient also simulates the
  other corner's benches). Temperature: `option temp` before each corner's runs.
* Solver: `build/models/common.spice` carries `.option klu` (models.tcl `klu_option`), so
  every deck that includes it (char, func, dml, corners) solves with KLU instead of
  ngspice's default Sparse 1.3: half the run time (char of 21 cells x 2 corners: 339 s
  -> 188 s in CI on 6 cores, 488 s -> 337 s on 2; reports/ci.md), Liberty within 2 %.
* `char.tcl -group all -threads T` puts every cell into one ngspice process (the
  literal "one session for all simulation"), with T OpenMP threads for the BSIM4
  device evaluation. `make bench` measures it beside the per-cell processes
  (`reports/char_bench.txt`, line `one_session`, stopped after 600 s): every transient
  then steps all cells' benches at the pace of the busiest one, and the threads
  cover only device evaluation, so it is far slower than one process per cell.

## Benches and measurements

* Arcs: for each input, side-input assignments from the function in the tsv; a binate
  pin gets one arc per sense (`when` condition in the Liberty). DML cells: data arcs with
  CLK at `static_clk`; one CLK→out arc (CLK static → precharge → static: the precharge
  and the evaluate edge). As in a DML chain (the dynamic mode of char/dml.tcl), the data
  inputs move with CLK, on the same ramp, from the `when` state (evaluating to the
  non-precharge value) to the precharge state of a DML driver (`prech_state`, cells.tcl:
  Type-A inputs low, Type-B high) and back. Held at the `when` state, the evaluating
  network of an unheaded/unfooted cell fights the precharge device and the output
  stops part-way (dmlnand2b_1 tt, A=0 B=1 CLK=1: Y = 0.39 V DC).
* One DUT per arc, every input on its own PWL source, own supply source, load capacitor.
  The 7x7 (or 5x5, `-n 5`) points of the hd neighbour's index tables (same corner; the last
  cell of an `a+b+c` neighbour) are visited by `alter` of loads and input waveforms between
  short transients (each run holds one point per arc).
* Input ramp: linear, 20–80 % time = index_1 (thresholds read from the hd header: delay
  50 %, slew 20–80 %, derate 1). Delay 50 %→50 %.
* Energy per output edge: supply charge over the edge window × VDD − ½ C_load VDD²
  (the hd split; OpenSTA adds ½CV² per transition as switching power).
* Pin capacitance: input-source charge over each edge / VDD, smallest load, middle slew.
* Leakage: `op` per input state (all states, CLK included); `cell_leakage_power` is the
  mean over static-mode states.
* Settle time after each input ramp: `::SETTLE` (common.tcl), set at the CI corners; other
  corners scale it by the hd library's slowdown against the CI corner of their process
  class (`hd_slowdown`, cells.tcl; 1 at the CI corners).
* Step control: `chgtol=1e-17` (the default 1e-14 C makes fF nodes invisible to the
  truncation-error control) and `trtol=1`, max step window/300.
* A table with a failed measurement is left out of the Liberty (listed on stderr).
  tests/test_char.sh checks with OpenSTA that every DML cell is timed from CLK rise and
  fall (planted: tests/cases/char/no_clk_arc.lib).

## Known limits

* Area: `build/cells/NAME/NAME.lef` SIZE when the layout exists, otherwise the hd
  neighbour's area, marked `TODO placeholder` in the Liberty comment.
