#!/usr/bin/env bash
# Release run: every row of release.rows at every use into build/release, the project's gates on
# those libraries, and signoff run signoff/release.toml. Not part of CI.
set -uo pipefail
cd "$(dirname "$0")/.."
export TMPDIR=/tmp
source tools/venv.sh || exit 1
out=build/release
jobs=${JOBS:-$(nproc)}
uses=${USES:-"typ hot125 cold-40"}
mkdir -p "$out"
stage_label="release stage"
source tools/stage.sh

characterise() {
    local pids=() use status=0
    for use in $uses; do
        ( set -o pipefail; jetlvf char --rows release.rows --use "$use" -o "$out" -j "$jobs" 2>&1 | sed -u "s/^/$use: /" ) &
        pids+=($!)
    done
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    for use in $uses; do
        [ -f "$out/$use.report.txt" ] && { echo "--- $use"; cat "$out/$use.report.txt"; }
    done
    return $status
}

playback() {
    local use status=0
    for use in $uses; do
        jetlvf playback "$out/$use.lib" --use "$use" --rows release.rows -j "$jobs" | tee "$out/$use.playback.txt" || status=1
    done
    return $status
}

each_use() {
    local use status=0
    for use in $uses; do "$@" "$out/$use.lib" --use "$use" || status=1; done
    return $status
}

mapping() {
    local use status=0
    for use in $uses; do jetlvf map "$out/$use.lib" || status=1; done
    return $status
}

signoff_run() {
    signoff run signoff/release.toml | tee "$out/signoff.out"
    [ "${PIPESTATUS[0]}" -eq 0 ] && tail -n 1 "$out/signoff.out" | grep -Eq '^SIGNOFF (PASS|OPEN)'
}

reports=()
for use in $uses; do reports+=("$out/$use.report.json"); done

stage characterise characterise
stage rows python3 -m jetlvf.rows release.rows --libs "$out" --listed signoff/pending --config signoff/release.toml
stage playback playback
stage paths each_use jetlvf paths --chains dfrtp_4,latch,gated_clock
stage mapping mapping
stage signoff signoff_run
stage pending python3 -m jetlvf.pending signoff/pending --reports "${reports[@]}"

if [ ${#failed[@]} -gt 0 ]; then
    echo "release failed stages: ${failed[*]}"
    exit 1
fi
echo "release passed"
