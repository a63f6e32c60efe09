# batik

A Tcl standard-cell synthesiser for SkyWater SKY130 that runs inside Magic in
batch mode. It reads a hand-written SPICE subcircuit, orders the devices
exactly (minimum diffusion breaks over all orderings), folds wide devices,
paints the cell with the kit's layers, routes it on li1 and places pins on the
sky130_fd_sc_hd track grid. Its target: Dual Mode Logic (DML) gates and
XOR/comparator cells, whose extra clocked device or non-dual networks break
the usual dual-graph Euler path.

## Set-up (a fresh machine)

    make          # installs what is missing, then builds every cell into build/
    make test     # runs every test; ends with "N passed, N failed, N skipped"

`.ci/run` runs `make setup` and `make test`. Tools expected on PATH: magic,
netgen, klayout, ngspice, openroad/sta, iverilog; the kit in `$PDK_ROOT`
(default /opt/pdk). Only Debian packages are installed by `make setup`.

## Commands

    bin/batik order FILE.spice          # column order, flips, break count
    bin/batik build FILE.spice -o DIR   # paint, route, pin: DIR/*.mag, *.gds
    make report                         # reports/cells.tsv
    make bench                          # ordering time per cell, 16/24-device cases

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

## Tool substitutions

None so far: every tool named in the request is installed on these machines.
