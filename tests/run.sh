#!/usr/bin/env bash
# The project's test command: unit tests, extraction, the CI sample, the project's gates and sign-off.
set -uo pipefail
cd "$(dirname "$0")/.."
export TMPDIR=/tmp
source tools/venv.sh || exit 1
stage_label="CI stage"
source tools/stage.sh

# The three uses run side by side, each with every core, so that no core idles once the
# quickest use (typ) has finished and the other two are still refining.
jobs_per_use() {
    nproc
}

characterise() {
    local pids=() use status=0
    local jobs=$(jobs_per_use)
    echo "characterise: typ, hot125 and cold-40 side by side with -j $jobs each on $(nproc) cores"
    mkdir -p build/lib
    for use in typ hot125 cold-40; do
        ( set -o pipefail; jetlvf char --rows ci.rows --use "$use" -o build/lib -j "$jobs" 2>&1 | sed -u "s/^/$use: /" ) &
        pids+=($!)
    done
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    for use in typ hot125 cold-40; do
        [ -f "build/lib/$use.report.txt" ] && { echo "--- $use"; cat "build/lib/$use.report.txt"; }
    done
    return $status
}

playback() {
    local pids=() use status=0
    local jobs=$(jobs_per_use)
    echo "playback: typ, hot125 and cold-40 side by side with -j $jobs each"
    mkdir -p build/lib
    for use in typ hot125 cold-40; do
        jetlvf playback "build/lib/$use.lib" --use "$use" --rows ci.rows -j "$jobs" > "build/lib/$use.playback.txt" 2>&1 &
        pids+=($!)
    done
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    for use in typ hot125 cold-40; do
        echo "--- $use"
        cat "build/lib/$use.playback.txt" || status=1
    done
    return $status
}

paths() {
    local pids=() use status=0
    # dlxtn_1 is not in the sample, so its latch chain is timed by the release run only
    for use in typ hot125 cold-40; do
        jetlvf paths "build/lib/$use.lib" --use "$use" --chains dfrtp_4,gated_clock > "build/paths-$use.txt" 2>&1 &
        pids+=($!)
    done
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    for use in typ hot125 cold-40; do
        echo "--- $use"
        cat "build/paths-$use.txt" || status=1
    done
    return $status
}

# Each slow test runs one ngspice deck at a time, so the slow tests run as two pytest processes
# side by side. The first takes the files named here and the second every other test file.
SLOW_FIRST="tests/test_extract.py tests/test_disturb.py tests/test_capacitance.py tests/test_mapping.py tests/test_power.py"

slow_tests() {
    local rest=() file status=0
    for file in tests/test_*.py; do
        [[ " $SLOW_FIRST " == *" $file "* ]] || rest+=("$file")
    done
    python3 -m pytest -q -m slow $SLOW_FIRST > build/slow-first.txt 2>&1 &
    local first=$!
    python3 -m pytest -q -m slow "${rest[@]}" > build/slow-rest.txt 2>&1 &
    local second=$!
    wait $first || status=1
    wait $second || status=1
    cat build/slow-first.txt build/slow-rest.txt
    return $status
}

mapping() {
    local status=0
    for use in typ hot125 cold-40; do jetlvf map "build/lib/$use.lib" || status=1; done
    return $status
}

signoff_run() {
    signoff run signoff/jetlvf.toml | tee build/signoff.out
    local status=${PIPESTATUS[0]}
    [ "$status" -eq 0 ] || return 1
    tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)'
}

stage unit python3 -m pytest -q -m "not slow"
stage extract jetlvf extract cells.txt --check
stage characterise characterise
stage rows python3 -m jetlvf.rows ci.rows --libs build/lib --config signoff/jetlvf.toml
stage playback playback
stage paths paths
stage mapping mapping
stage slow-tests slow_tests
stage signoff signoff_run
stage pending python3 -m jetlvf.pending signoff/pending --reports build/lib/typ.report.json build/lib/hot125.report.json build/lib/cold-40.report.json

if [ ${#failed[@]} -gt 0 ]; then
    echo "CI failed stages: ${failed[*]}"
    exit 1
fi
echo "CI passed"
