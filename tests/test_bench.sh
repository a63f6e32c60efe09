#!/bin/bash
# tests/test_bench.sh -- the reduced benchmark of issue 9 (make chain / make
# decoder at two VDD points): every chain and decoder version placed and
# routed (OpenROAD), extracted with R and C (Magic), simulated in ngspice in
# static and dynamic mode at 1.8 V and 1.2 V; every version must compute the
# right outputs at both points. Then planted faults, each of which the
# correctness check must catch (each a patch applied to a copy of
# bench/sim.tcl): a wrong expected output, a pull-up network
# cut out of a cell of the extracted netlist, two decoder inputs swapped.
# Figures are not judged (they are reported by make chain / make decoder).
cd "$(dirname "$0")/.." || exit 2
B=build/bench
VDD="1.8 1.2"
DECVARS="hd static ba ab"     # make decoder also runs baf, abf
t0=$(date +%s)
tclsh bench/run.tcl -benches "chain decoder" -vars "decoder {$DECVARS}" -vdd "$VDD" -tag test >$B.test.log 2>&1
rc=$?
grep '^STEP' $B.test.log | sed 's/^/# /'
awk '/^STEP / { if ($3=="ok"||$3=="FAIL") {st=$3; nm=$2} else {st=$4; nm=$2" "$3}
                printf "%s step %s\n", (st=="ok" ? "ok" : "FAIL"), nm }' $B.test.log
[ $rc = 0 ] || { echo "FAIL bench/run.tcl exited $rc: $(grep -m2 '^FAIL\|Error\|error' $B.test.log | tr '\n' ' ')"; exit 1; }
for b in chain decoder; do
    f=$B/$b/results-test.tsv
    [ -s "$f" ] || { echo "FAIL $b: no $f"; continue; }
    n=0
    while IFS=$'\t' read -r var mode vdd T N ok d e ec why; do
        case "$var" in \#*) continue;; esac
        n=$((n+1))
        if [ "$ok" = 1 ]; then echo "ok $b $var $mode ${vdd}V correct (delay $d s, E $e J, T $T s)"
        else echo "FAIL $b $var $mode ${vdd}V wrong outputs: $why"; fi
    done <"$f"
    want=2; [ $b = decoder ] && want=$(echo $DECVARS | wc -w)
    [ $n -ge $((want * 2)) ] && echo "ok $b: $n points measured" || echo "FAIL $b: only $n points measured"
    if tclsh bench/report.tcl $b -tag test -out $B/$b/report-test.md >/dev/null 2>&1 && grep -q '^| 1.8 |' $B/$b/report-test.md; then
        echo "ok $b report written (build/bench/$b/report-test.md)"
    else echo "FAIL $b report"; fi
done
# planted faults at 1.8 V, at the period the run chose
period() { awk -F'\t' -v v="$2" '$1=="'"$1"'" && $3==v {print $4; exit}' $B/$3/results-test.tsv; }
# Each fault is a deliberate test bug, a patch (tests/cases/bench/NAME.patch)
# applied to a copy of bench/sim.tcl in its own folder (char/ and build/
# linked beside it, so the copy reads the same models and extractions); the
# product has no fault switch. A patch that no longer applies is a FAIL.
faults=(
  "chain dml expect|wrong expected output"
  "chain dml cut_dmlnand2b_1|pull-up of dmlnand2b_1 cut from the extraction"
  "chain hd cut_hd_nand2_1|pull-up of hd nand2_1 cut from the extraction"
  "decoder ba swap_a0_a1|inputs a0 and a1 swapped"
  "decoder ab expect|wrong expected output"
  "decoder static cut_gt1_1|pull-up of gt1_1 cut from the extraction"
)
ROOT=$PWD
pids=()
for i in "${!faults[@]}"; do
    set -- ${faults[$i]%%|*}; b=$1; v=$2; f=$3
    T=$(period $v 1.8 $b)
    [ -n "$T" ] || { echo "FAIL fault $b $v $f: no period"; continue; }
    C=$ROOT/build/tests/bench_fault/$i; rm -rf $C; mkdir -p $C/bench
    cp bench/sim.tcl $C/bench/; ln -s $ROOT/char $C/char; ln -s $ROOT/build $C/build
    if ! patch -s --fuzz=0 -p1 -d $C < tests/cases/bench/$f.patch > $C/patch.log 2>&1; then
        echo "FAIL fault $b $v $f: tests/cases/bench/$f.patch does not apply to bench/sim.tcl ($(head -1 $C/patch.log))"; continue
    fi
    tclsh $C/bench/sim.tcl -bench $b -var $v -vdd 1.8 -period "1.8 $T" -out $B/$b/$v/fault$i >$B/$b/$v/fault$i.log 2>&1 &
    pids[$i]=$!
done
for i in "${!faults[@]}"; do
    set -- ${faults[$i]%%|*}; b=$1; v=$2; f=$3; what=${faults[$i]#*|}
    [ -n "${pids[$i]}" ] || continue
    wait ${pids[$i]}
    r=$B/$b/$v/fault$i/sim.tsv
    if [ ! -s "$r" ]; then echo "FAIL fault $b $v ($what): simulation did not run"; continue; fi
    lines=$(grep -vc '^#' "$r"); bad=$(awk -F'\t' '!/^#/ && $5==0' "$r" | wc -l)
    if [ "$lines" -gt 0 ] && [ "$bad" = "$lines" ]; then
        echo "ok planted fault caught: $b $v $what ($(awk -F'\t' '!/^#/ {print $1": "$9}' "$r" | head -1))"
    else echo "FAIL planted fault not caught: $b $v $what ($bad of $lines points wrong)"; fi
done
# a patch that does not fit the code it is meant for must not apply silently:
# a copy of bench/sim.tcl without the line the swap patch hooks onto
C=$ROOT/build/tests/bench_fault/nofit; rm -rf $C; mkdir -p $C/bench
grep -v '^foreach p \$dins { dict set src \$p \$p }$' bench/sim.tcl > $C/bench/sim.tcl
if cmp -s bench/sim.tcl $C/bench/sim.tcl; then echo "FAIL planted_patch_nofit: could not remove the hook line"
elif patch -s --fuzz=0 -p1 -d $C < tests/cases/bench/swap_a0_a1.patch > $C/patch.log 2>&1; then echo "FAIL planted_patch_nofit: the patch applied to code without its hook"
else echo "ok planted_patch_nofit: a patch whose context is gone is refused ($(head -1 $C/patch.log))"; fi
echo "# test_bench total $(( $(date +%s) - t0 ))s"
