#!/bin/bash
# char/bench.sh -- wall time of characterising every cell at the two CI
# corners (7x7 tables), on all cores and on two cores (taskset -c 0,1).
# Writes build/char/char_bench.txt. Usage: bash char/bench.sh [N]
cd "$(dirname "$0")/.." || exit 2
N=${1:-7}
out=build/char/char_bench.txt
{
echo "# char_bench.txt -- written by char/bench.sh ($(date -u '+%Y-%m-%d %H:%M UTC'))"
echo "# tclsh char/char.tcl -n $N: all cells of cells/hd_neighbours.tsv, tt_025C_1v80 + ss_100C_1v60, one ngspice session per process"
echo "# machine: $(nproc) cores, $(grep -m1 'model name' /proc/cpuinfo | cut -d: -f2 | sed 's/^ *//')"
} > $out.new
run() {  # label jobs pin
    local t0=$(date +%s.%N)
    if [ -n "$3" ]; then
        taskset -c $3 tclsh char/char.tcl -n $N -jobs $2 -pin $3 -out build/char/bench_$1 > build/char/bench_$1.log 2>&1
    else
        tclsh char/char.tcl -n $N -jobs $2 -out build/char/bench_$1 > build/char/bench_$1.log 2>&1
    fi
    local rc=$?
    local t1=$(date +%s.%N)
    printf "%-10s jobs %2d cpus %-5s wall_s %7.1f rc %d | %s\n" $1 $2 "${3:-all}" $(echo "$t1 - $t0" | bc) $rc "$(tail -1 build/char/bench_$1.log)" >> $out.new
}
mkdir -p build/char
run all_cores $(nproc) ""
run two_cores 2 0,1
mv $out.new $out
cat $out
