#!/usr/bin/env bash
# The constraint playback gate at the given uses, from this tree's own code; fails when any use misses.
set -uo pipefail
cd "$(dirname "$0")/../.."
status=0
for use in "$@"; do
    build/venv/bin/python -m jetlvf.cli playback "build/lib/$use.lib" --use "$use" --rows ci.rows 2>&1 || status=1
done
exit $status
