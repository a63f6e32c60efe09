#!/bin/bash
# char/bench.sh -- wall time of characterising every library cell at the two
# CI corners, on all cores and on two cores (taskset -c 0,1). Part of
# `make bench` (issue 5: target under 10 min on 2 cores; reported, not judged).
# Usage: bash char/bench.sh [N] [OUT]   (N: table size 7|5; OUT default
# reports/char_bench.txt). NETLIST_DIR as for char/char.tcl (make bench: the
# extracted netlists). Results go to build/char/bench_*, not build/char/results.
# A third run puts every cell in one ngspice session (char.tcl -group all),
# stopped after ONE_SESSION_CAP_S (600) seconds.
cd "$(dirname "$0")/.." || exit 2
N=${1:-7}
out=${2:-reports/char_bench.txt}
TARGET_S=600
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
# circuit per corner holding every bench), all cores as OpenMP threads. It is
# stopped after CAP seconds; the report gives the table points it finished.
one_session() {
    local dir=build/char/bench_one_session cap=${ONE_SESSION_CAP_S:-600} load=$(cut -d' ' -f1 /proc/loadavg)
    local t0 t1 pid waited=0 capped=0 pts total=$((2*N*N))
    rm -rf $dir; t0=$(date +%s.%N)
    setsid tclsh char/char.tcl -n $N -group all -threads $(nproc) -out $dir > $dir.log 2>&1 &
    pid=$!
    while kill -0 $pid 2>/dev/null && [ $waited -lt $cap ]; do sleep 1; waited=$((waited+1)); done
    if kill -0 $pid 2>/dev/null; then kill -- -$pid 2>/dev/null; capped=1; fi
    wait $pid 2>/dev/null
    t1=$(date +%s.%N)
    pts=$(grep -c '^POINT' $dir/decks/w0.log 2>/dev/null)
    printf "%-10s jobs  1 cpus all   wall_s %7.1f load %5.2f | one ngspice session, %d OpenMP threads: %d of %d table points (%s)%s\n" \
        one_session $(echo "$t1 - $t0" | bc) $load $(nproc) ${pts:-0} $total \
        "$([ $capped = 1 ] && echo "stopped at the ${cap} s cap" || tail -1 $dir.log)" \
        "$([ "${pts:-0}" -gt 0 ] && [ $capped = 1 ] && awk -v w=$waited -v p=$pts -v t=$total 'BEGIN{printf ", %.0f s for all at that rate", w*t/p}')" >> $out.new
}
mkdir -p build/char "$(dirname $out)"
run all_cores $(nproc) "" || fail=1
run two_cores 2 0,1 || fail=1
one_session
awk -v t=$TARGET_S '$1=="two_cores" { printf "target: two CI corners, whole set, under %d s on 2 cores: %.1f s, %s\n", t, $7, ($7 < t ? "met" : "not met") }' $out.new >> $out.new
mv $out.new $out
cat $out
[ -z "$fail" ]
