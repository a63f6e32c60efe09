#!/bin/bash
# bench/build_bench.sh -- wall and CPU time of building every library cell
# from its schematic (make -j cells into a fresh directory), on all cores and
# on two cores (taskset -c 0,1), with each cell's own build time and what its
# self-check (Magic DRC and netgen LVS before anything is written) cost.  Part of
# `make bench` (issue 3: build time of the whole set; reported, not judged).
# Usage: bash bench/build_bench.sh [OUT]   (default reports/build_bench.txt)
cd "$(dirname "$0")/.." || exit 2
out=${1:-reports/build_bench.txt}
ncells=$(ls cells/*.spice | wc -l)
{
echo "# build_bench.txt -- written by bench/build_bench.sh ($(date -u '+%Y-%m-%d %H:%M UTC'), commit $(git describe --always --dirty))"
echo "# make -j cells of $ncells cells (cells/*.spice) into a fresh build directory; layout attempts run ahead in tclsh children while cores are idle"
echo "# machine: $(nproc) cores, $(grep -m1 'model name' /proc/cpuinfo | cut -d: -f2 | sed 's/^ *//'); load = 1-min load average before each run"
} > $out.new
run() {  # label jobs cpus(empty = all)
    local pin=() dir=build/bench_build/$1 load=$(cut -d' ' -f1 /proc/loadavg) rc
    rm -rf $dir; mkdir -p $dir
    [ -n "$3" ] && pin=(taskset -c $3)
    /usr/bin/time -f '%e %U %S' -o $dir.time "${pin[@]}" make -j$2 cells BUILD=$dir > $dir.log 2>&1
    rc=$?
    read -r wall user sys < $dir.time
    printf "%-10s jobs %2d cpus %-5s wall_s %7.1f cpu_s %7.1f rc %d load %5.2f\n" $1 $2 "${3:-all}" $wall $(echo "$user + $sys" | bc) $rc $load >> $out.new
    echo "# $1: seconds per cell (each cell's bin/batik build, longest first), and of that its self-check (Magic DRC + netgen LVS, batik/selfcheck.tcl)" >> $out.new
    awk '/^batik: self-check / { n = $3; sub(/^batik__/, "", n); sub(/:$/, "", n); chk[n] = sprintf("self-check %5.1f s (DRC %s s, LVS %s s)", $5 + $8, $5, $8) }
         /^\[built\]/ { b[$2] = $4 }
         END { for (c in b) printf "  %-14s %5d   %s\n", c, b[c], (c in chk ? chk[c] : "self-check not run") }' $dir.log | sort -k2,2nr >> $out.new
    awk '/^batik: self-check / { s += $5 + $8; n++ } END { if (n) printf "# %s: self-check in all %.1f s for %d cells, %.1f s a cell\n", "'$1'", s, n, s / n }' $dir.log >> $out.new
    return $rc
}
run all_cores $(nproc) "" || fail=1
run two_cores 2 0,1 || fail=1
mv $out.new $out
cat $out
[ -z "$fail" ]
