#!/bin/bash
# char/bench.sh -- wall time of characterising every library cell at the two
# CI corners, on all cores and on two cores (taskset -c 0,1). Part of
# `make bench` (target: spec/batik.tcl's bench char_2core_s on 2 cores; a
# miss is a row of reports/unmet.tsv, scripts/unmet.tcl).
# Usage: bash char/bench.sh [N] [OUT]   (N: table size 7|5; OUT default
# reports/char_bench.txt). NETLIST_DIR as for char/char.tcl (make bench: the
# extracted netlists). Results go to build/char/bench_*, not build/char/results.
# A third run puts every cell in one ngspice session (char.tcl -group all,
# one thread), limited by count: only the first ONE_SESSION_POINTS (default 2)
# table points of each corner (char.tcl -points K).
cd "$(dirname "$0")/.." || exit 2
N=${1:-7}
out=${2:-reports/char_bench.txt}
TARGET_S=$(tclsh spec/get.tcl bench char_2core_s) || exit 1   # the promise, in spec/batik.tcl
ncells=$(tclsh char/char.tcl -list 1 | wc -w) || exit 1
{
echo "# char_bench.txt -- written by char/bench.sh ($(date -u '+%Y-%m-%d %H:%M UTC'), commit $(git describe --always --dirty))"
echo "# tclsh char/char.tcl -n $N: $ncells cells (cells/*.spice), tt_025C_1v80 + ss_100C_1v60, one ngspice session per process"
echo "# netlists: ${NETLIST_DIR:-build/netlists}"
echo "# machine: $(nproc) cores, $(grep -m1 'model name' /proc/cpuinfo | cut -d: -f2 | sed 's/^ *//'), shared: load = 1-min load average before each run"
} > $out.new
run() {  # label jobs cpus(empty = all)
    local pin=() t0 t1 rc load=$(cut -d' ' -f1 /proc/loadavg)
    [ -n "$3" ] && pin=(taskset -c $3)
    t0=$(date +%s.%N)
    "${pin[@]}" tclsh char/char.tcl -n $N -jobs $2 ${3:+-pin $3} -out build/char/bench_$1 > build/char/bench_$1.log 2>&1
    rc=$?
    t1=$(date +%s.%N)
    wall=$(echo "$t1 - $t0" | bc)
    printf "%-10s jobs %2d cpus %-5s wall_s %7.1f rc %d load %5.2f | %s\n" $1 $2 "${3:-all}" $wall $rc $load "$(tail -1 build/char/bench_$1.log)" >> $out.new
    return $rc
}
# The literal single-session layout: every cell in ONE ngspice process (one
# circuit per corner holding every bench), one thread like every ngspice run.
# Limited by a count of table points, not by time: the first K points of
# each corner (char.tcl -points K, no leakage states). The report gives the
# wall time for those 2K points, the seconds per point and the time for all
# 2*N*N points at that rate. The first points have the smallest slews and
# loads (the shortest transients) and the wall time includes the deck
# generation and the model parse of both corners: the rate is a sample, not
# a bound either way.
one_session() {
    local dir=build/char/bench_one_session k=${ONE_SESSION_POINTS:-2} load=$(cut -d' ' -f1 /proc/loadavg)
    local t0 t1 rc wall pts total=$((2*N*N))
    rm -rf $dir; t0=$(date +%s.%N)
    tclsh char/char.tcl -n $N -group all -points $k -out $dir > $dir.log 2>&1
    rc=$?
    t1=$(date +%s.%N)
    wall=$(echo "$t1 - $t0" | bc)
    pts=$(grep -c '^POINT' $dir/decks/w0/w0.log 2>/dev/null)
    printf "%-10s jobs  1 cpus all   wall_s %7.1f rc %d load %5.2f | one ngspice session, 1 thread: %d of %d table points (the first %d of each corner), %s\n" \
        one_session $wall $rc $load ${pts:-0} $total $k \
        "$([ "${pts:-0}" -gt 0 ] && awk -v w=$wall -v p=$pts -v t=$total 'BEGIN{printf "%.1f s per point, %.0f s for all at that rate", w/p, w*t/p}' || echo "no point finished: $(tail -1 $dir.log)")" >> $out.new
    return $rc
}
mkdir -p build/char "$(dirname $out)"
run all_cores $(nproc) "" || fail=1
run two_cores 2 0,1 || fail=1
one_session || fail=1
awk -v t=$TARGET_S '$1=="two_cores" { printf "target: two CI corners, whole set, under %d s on 2 cores: %.1f s, %s\n", t, $7, ($7 < t && $9 == 0 ? "met" : "not met") }' $out.new >> $out.new
mv $out.new $out
cat $out
[ -z "$fail" ]
