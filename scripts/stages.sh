#!/usr/bin/env bash
# Test stages of make test, each timed

set -u
bin="$1"
jobs="$2"
cells="$3"
failed=()
times=()

# Run one named stage and keep its time
stage() {
    local name="$1"
    shift
    local start=$SECONDS
    echo "=== stage: $name"
    if ! "$@"; then
        failed+=("$name")
    fi
    times+=("$(printf '%-28s %6d s' "$name" $((SECONDS - start)))")
}

# Require the sign-off verdict in the last line
signoff_run() {
    local name="$1"
    signoff run "signoff/$name.toml" | tee "build/reports/signoff_$name.txt"
    local status=${PIPESTATUS[0]}
    local last
    last=$(tail -n 1 "build/reports/signoff_$name.txt")
    case "$last" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) return "$status" ;;
        *) echo "sign-off did not end PASS or OPEN: $last"; return 1 ;;
    esac
}

mkdir -p build/reports
stage "signoff extract" signoff extract signoff/fresh.toml $cells

# Stop at once on a stale grid, before any transient runs
# The check writes the aged netlists first, from the operating points of the stress analysis.
stage "grid hashes" "$bin/hazewatch" check grids -j "$jobs"
if [ ${#failed[@]} -gt 0 ]; then
    echo "make test FAILED in: ${failed[*]}; run make grids and commit grids/"
    exit 1
fi
# Spread the unit tests over every core, as the plan's budget counts them
stage "unit tests" "$bin/python" -m pytest -q -n "$jobs" --dist loadfile tests --ignore=tests/written
stage "grid regeneration" "$bin/hazewatch" grid --regenerate -j "$jobs"
stage "characterisation" "$bin/hazewatch" run -j "$jobs"
stage "unseen points" "$bin/hazewatch" check unseen
stage "resolution" "$bin/hazewatch" check resolution
stage "union netlists" "$bin/hazewatch" check union
stage "capacitance check" "$bin/hazewatch" check capacitance -j "$jobs"
stage "pair study" "$bin/hazewatch" pairs --scope ci -j "$jobs"
stage "susceptibility" "$bin/hazewatch" check susceptibility -j "$jobs"
stage "ageing sweep" "$bin/hazewatch" check sweep
stage "ageing cross-check" "$bin/hazewatch" check ageing -j "$jobs"
stage "mapping" "$bin/hazewatch" check mapping
stage "timed paths" "$bin/hazewatch" check paths -j "$jobs"
stage "SDF" "$bin/hazewatch" check sdf
stage "written library tests" "$bin/python" -m pytest -q tests/written
stage "sign-off fresh" signoff_run fresh
stage "sign-off aged" signoff_run aged

# Report the stages and the verdict
echo "=== time of each stage"
printf '%s\n' "${times[@]}"
if [ -f build/reports/grid_stages.txt ]; then
    echo "=== grid regeneration by step"
    cat build/reports/grid_stages.txt
fi
if [ -f build/reports/stages.txt ]; then
    echo "=== characterisation by step"
    cat build/reports/stages.txt
fi

# Print the pending list last; an accuracy gate on it fails
echo "=== pending list"
"$bin/hazewatch" pending || failed+=("pending list")
if [ ${#failed[@]} -gt 0 ]; then
    echo "make test FAILED in: ${failed[*]}"
    exit 1
fi
echo "make test passed"
