#!/usr/bin/env bash
# The constraint playback gate on ROWS over the libraries in LIBS at the given uses, from this
# tree's own code; fails when any use misses.
set -uo pipefail
cd "$(dirname "$0")/../.."
rows=$1 libs=$2
shift 2
status=0
for use in "$@"; do
    build/venv/bin/python -m jetlvf.cli playback "$libs/$use.lib" --use "$use" --rows "$rows" 2>&1 || status=1
done
exit $status
