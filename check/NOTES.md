# check/ — sign-off harness: what it runs and what was learned

## Running it
Set `RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc` first.

| step | command | prints |
|---|---|---|
| Magic DRC | `BATIK_CELLS="a/x.mag b/y.mag" BATIK_OUT=dir magic -dnull -noconsole -rcfile $RC check/drc_magic.tcl` | `DRC NAME N [rule xK; ...]`, `DRC selfabut:NAME N [...]`, `DRC abut_array N`, `DRC abut_array:NAME N`; writes `dir/checks.gds` (top `batik_checks`) and `dir/checks_map.tsv` |
| KLayout | `check/drc_klayout.sh dir/checks.gds` | `KLAYOUT NAME N [rules]`, `KLAYOUT abut_array[:NAME] N`, `KLAYOUT UNMAPPED N`, `KLAYOUT TOTAL N`; exit code 0 = clean, 1 = violations, 2 = tool failure |
| LVS | `check/lvs.sh x.mag[=sch.spice] ...` (schematic defaults to `cells/NAME.spice`) | `LVS NAME match` or `LVS NAME mismatch (why)`; exit code 0, 1 or 2 |
| li1 only | `klayout -b -r check/lionly.py -rd gds=x.gds -rd cell=NAME -rd height=H -rd rail=W` (or `$PYTHON_EXE check/lionly.py x.gds NAME H W`; H, W: template `height`, `rail met1_width`) | `ok lionly NAME: ...` or `FAULT NAME: met1/mcon (x0,y0)-(x1,y1) outside the rails`, `FAULT NAME: rail ... not covered by met1`; exit code 0 or 1 |
| faults | `BATIK_JOBS="{x.mag {spacing contact swap cut} {A B}}" BATIK_OUT=dir magic ... check/damage.tcl` | `DAMAGE KIND path what` |
| all | `tests/run tests/test_checks.sh` | |

- `BATIK_WRAPONLY` (drc_magic) lists cells that get a tap wrapper but stay out of the abutment array.
  The tests use it for the damaged cells.
- Wrapper: `tapwrap_NAME` = kit tap | cell | kit tap.
- Mirror rows: `selfabut_NAME` = tap | N N | tap | N FN | tap | FN N | tap (FN: the cell mirrored
  about y, `getcell NAME h`, placed with its origin at the right side), in three rows: upright,
  and mirrored about x above (sharing VPWR) and below (sharing VGND). A placer may flip any
  cell whose LEF says SYMMETRY X Y; the abutment array below never puts a cell beside its
  mirror image. `bin/batik build` runs this script on its own cell (batik/selfcheck.tcl).
- Abutment array: an Euler circuit through every ordered pair (i,j) of the cells, loops
  included, so that every cell stands beside itself and beside every other cell on both sides.
  Each row segment is placed twice: upright, then mirrored about x above it, sharing VPWR.
  Taps stand at the row ends and after at most 14 um of cells (`BATIK_TAPMAX`).
  When a tap splits a pair a|b, the row restarts with a.
- Timings (8 cores): paint 0.3 s, damage 0.3 s, Magic DRC 0.8 s (4.0 s for 25 cells and their
  626-cell array in 2 orientations), KLayout 2.9 s (3.6 s for 25 cells), LVS 0.4 s in total.
  The whole of `tests/test_checks.sh` takes 4.8 s.

## Magic facts (8.3.629, sky130A), checked on tests/cases/layout/paint_inv.tcl
- **Mask hints (implants, HVTP, areaid.standardc):** use
  `property dimension MASKHINTS_NSDM 0um -0.19um 1.38um 1.015um`, with the four numbers as
  separate words and each carrying a unit. Likewise for `MASKHINTS_PSDM`, `MASKHINTS_HVTP` and
  `MASKHINTS_STDCELL`.
  `property MASKHINTS_X "0 -38 276 203"`, given as one string, is silently stored **empty**.
  This holds with or without `um` and with or without `dimension`.
  Bare numbers in `property dimension` are lambda (0.01 um).
  In the .mag the hint is saved in internal units (0.005 um): `string MASKHINTS_NSDM 0 -38 276 203`.
- With those hints, the GDS holds 93/44 (nsdm), 94/20 (psdm), 78/44 (hvtp) and 81/4
  (areaid.standardc) over the hinted boxes. It also holds 235/4, the prBoundary from FIXED_BBOX.
  `STDCELL` (81/4) is otherwise generated only from the kit's locked sc* device types, so a cell
  painted with `nfet`/`pfethvt` needs `MASKHINTS_STDCELL`.
- Magic also generates nsdm/psdm/hvtp/npc by itself around diff, pfethvt and polycont (npc =
  polycont grown by 0.1). The hints only extend these to the template edges.
- At load, Magic warns "Mask-hint property number of values is not divisible by four.
  Truncated." This appears for the kit's own tap cell too and is harmless: the values survive.
- **pwell:** paint `pwell` under the nFETs (as the kit does) and put the VNB label on it. In GDS
  pwell is label-only (64/59 text, 122/16 pin). The nfet body then extracts as VNB.
  The VPB label goes on `nwell`.
- Layers as saved in the .mag: `nfet` is saved as `nmos` and `pfethvt` as `pmoshvt`; `li` is
  saved as `locali` and `mcon` as `viali`.
- Rules that broke the first hand layout:
  - **li.5:** li must extend 0.08 past a contact on *both* ends in one direction, not just one.
  - **licon.2:** diff contacts must be ≥ 0.17 apart (pitch 0.34).
  - **licon.9 + psdm.5a:** polycont to pdiff ≥ 0.235; polycont to ndiff ≥ 0.19.
  - **licon.8:** poly must enclose polycont by 0.05, and by 0.08 in one direction.
  - li spacing 0.17 also counts between a pin stub and the next li column.
- Inverter that passes everything (1.38 um = 3 sites; numbers in um):
  - gate x 0.60..0.75; ndiff y 0.235..0.885 (W 0.65), pdiff y 1.485..2.485 (W 1.0); diff x 0.315..1.035.
  - diff contacts at x 0.375 and 0.805 (0.055 from the gate).
  - poly pad 0.27..0.75 × 1.025..1.295 with polycont 0.35..0.52 × 1.075..1.245.
  - li rails y ±0.085 around 0 and 2.72, with mcon at x 0.23, 0.69 and 1.15; met1 rails 0.48 wide.
  - nwell −0.19..W+0.19 × 1.305..2.91.
  - pins: A on a li pad over track (0.23, 1.19); Y on a li stub to track x 1.15.
- Pins: `label A FreeSans 0.1um 0 0 0 c li` on the pin box, then `port A make 1`,
  `port A class input`, `port A use signal`. For power: `class inout`, `use power|ground`.
- Placing instances precisely: `getcell NAME child 0 0 parent Xum Yum`. This puts the child's
  origin at X,Y; a plain `getcell` uses the bounding box, nwell overhang included.
  Mirrored row: `getcell NAME v child 0 0 parent Xum Yum`, where Y is the *top* of the mirrored
  row (its VPWR lands on the row below's VPWR).
  Magic resolves the kit tap with `addpath $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag`.
  `gds write` then copies the tap's real GDS through its GDS_FILE/GDS_START properties.
- DRC: `drc check` only rechecks the area under the box, so run `select top cell` first.
  `drc listall why` on a parent lists the children's errors too, in parent internal units.
  Tap rules (nwell.4, LU.2, LU.3) are judged in context, so they vanish in the wrapper.
  A lone inverter shows exactly nwell.4, LU.2 and LU.3.
- Extraction: `extract path DIR; extract all; ext2spice lvs; ext2spice -o DIR/NAME.spice`, with
  DIR as the working directory. Without `extract path`, the .ext lands beside the source .mag.

## netgen / KLayout facts
- netgen `-json` writes `OUT.json` beside `OUT.txt`. A pin swap that keeps the topology (A<->Y
  on the inverter) gives "Top level cell failed pin matching." and pins "(no matching pin)"
  with no badnets. A width change gives "Circuits match uniquely." followed by
  "Property errors were found."; the JSON then has a non-empty `properties`.
  `lvs_judge.tcl` fails both. tcllib is not installed, so the judge carries its own small JSON
  reader.
- The kit deck runs in deep mode. Each lyrdb item has `<cell>` = the cell the error was found
  in, with coordinates local to that cell. Errors inside a cell are reported once, in that cell,
  not once per instance. `lyrdb.tcl` maps items in NAME or tapwrap_NAME to NAME. It places items
  in abut_array on the instances they touch, using checks_map.tsv. Anything else counts as
  UNMAPPED, which the tests require to be 0.
