#!/usr/bin/env bash
# Characterises the rows of ROWS at the given uses into build/lib with this tree's own code and
# netlists. Blocks whose text and netlist are unchanged come from build/cache.
set -euo pipefail
cd "$(dirname "$0")/../.."
rows=$1
shift
for use in "$@"; do
    build/venv/bin/python -m jetlvf.cli char --rows "$rows" --use "$use" -o build/lib
done
