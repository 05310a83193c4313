# Sourced by tests/run.sh and tools/release.sh: run a stage, time it and collect its failure.
failed=()

stage() {
    local name=$1; shift
    local started=$(date +%s)
    echo "=== $name"
    if "$@"; then status=pass; else status=FAIL; failed+=("$name"); fi
    echo "$stage_label $name: $status in $(( $(date +%s) - started )) s"
}
