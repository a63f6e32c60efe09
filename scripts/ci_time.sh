#!/bin/bash
# scripts/ci_time.sh SECONDS -- one verdict line on a CI run's wall time
# against spec/batik.tcl's `ci time_limit_s` (tests/run passes the time
# since .ci/run started; tests/test_spec.sh plants the limit and one over).
cd "$(dirname "$0")/.." || exit 2
lim=$(tclsh spec/get.tcl ci time_limit_s) || { echo "FAIL ci_time: no spec ci time_limit_s"; exit 1; }
if [ "$1" -le "$lim" ]; then echo "ok ci_time: ${1} s, limit $lim s (spec ci time_limit_s)"
else echo "FAIL ci_time: ${1} s over the limit of $lim s (spec ci time_limit_s)"; exit 1; fi
