#!/usr/bin/env bash
# Writes the libraries of the given uses again with this tree's own writer. Every block comes
# from build/cache, so no deck runs. The module is run from the tree's root because the venv's
# jetlvf script is an editable install of the original checkout, not of a copy.
set -euo pipefail
cd "$(dirname "$0")/../.."
for use in "$@"; do
    build/venv/bin/python -m jetlvf.cli char --rows ci.rows --use "$use" -o build/lib
done
