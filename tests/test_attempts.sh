#!/bin/bash
# tests/test_attempts.sh -- layout attempts run ahead in tclsh children
# (batik/build.tcl run_attempts) must give the layout of trying them one
# after the other: xor2_1 (several attempts before one routes) is built with
# BATIK_JOBS=1 and BATIK_JOBS=4, and the .mag (timestamp aside) and the
# attempt log must be the same.  The comparison must catch a planted fault:
# the parallel .mag with one rect moved by one unit.
cd "$(dirname "$0")/.." || exit 2
OUT=$PWD/build/tests/attempts
rm -rf "$OUT"; mkdir -p "$OUT"
C=xor2_1; N=batik__$C
BATIK_JOBS=1 bin/batik build cells/$C.spice -o "$OUT/serial" >"$OUT/serial.log" 2>&1 &
BATIK_JOBS=4 bin/batik build cells/$C.spice -o "$OUT/par" >"$OUT/par.log" 2>&1
rp=$?; wait $!; rs=$?
same() {  # same A.mag B.mag -> 0 when equal but for the timestamp line
    diff <(grep -v '^timestamp' "$1") <(grep -v '^timestamp' "$2") >/dev/null
}
if [ $rs -ne 0 ] || [ $rp -ne 0 ]; then
    echo "FAIL attempts_build: exit serial $rs parallel $rp (see $OUT/*.log)"; exit 0
fi
n=$(grep -c '^attempt' "$OUT/serial/$N.route.txt")
[ "$n" -gt 1 ] && echo "ok attempts_several: $C needs $n attempts" \
               || echo "FAIL attempts_several: $C routed at the first attempt, nothing to compare"
same "$OUT/serial/$N.mag" "$OUT/par/$N.mag" && echo "ok attempts_same_mag" \
    || echo "FAIL attempts_same_mag: BATIK_JOBS=4 gave another layout than BATIK_JOBS=1"
cmp -s "$OUT/serial/$N.route.txt" "$OUT/par/$N.route.txt" && echo "ok attempts_same_log" \
    || echo "FAIL attempts_same_log: the attempt logs differ"
# planted fault: one rect of the parallel layout moved by one unit
awk '!d && /^rect / { $2 = $2 + 1; d = 1 } { print }' "$OUT/par/$N.mag" >"$OUT/moved.mag"
same "$OUT/serial/$N.mag" "$OUT/moved.mag" && echo "FAIL attempts_fault: a moved rect was not seen" \
    || echo "ok attempts_fault: a moved rect is caught"
