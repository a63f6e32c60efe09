#!/bin/bash
# scripts/rev.sh -- the commit a run is of, as the reports name it: HEAD's
# short hash, and " with uncommitted changes" when a tracked file outside
# reports/ (what the runs write) differs from it; "no commit" outside a git
# checkout. Used by every report that names its run (make report, make dml,
# make narrow, make dml-sizing, make datasheet, make chain/decoder, the block).
cd "$(dirname "$0")/.." || exit 2
h=$(git rev-parse --short HEAD 2>/dev/null) || { echo "no commit"; exit 0; }
git diff --quiet HEAD -- . ':!reports' 2>/dev/null || h="$h with uncommitted changes"
echo "$h"
