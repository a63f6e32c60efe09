#!/bin/bash
# stage.sh NAME CMD... -- runs one CI stage, its output to build/logs/NAME.log,
# and prints one line "stage NAME ok|FAIL SECONDSs" (reports/ci.md reads these).
# On failure the log's last lines are shown and the exit code is passed on.
name=$1; shift
mkdir -p build/logs
log=build/logs/$name.log
t0=$(date +%s)
"$@" >"$log" 2>&1
rc=$?
dt=$(( $(date +%s) - t0 ))
if [ $rc -eq 0 ]; then
    printf 'stage %-10s ok   %5ss\n' "$name" "$dt"
else
    printf 'stage %-10s FAIL %5ss (exit %s, %s)\n' "$name" "$dt" "$rc" "$log"
    tail -n 30 "$log" | sed 's/^/    /'
fi
exit $rc
