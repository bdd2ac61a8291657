#!/bin/sh
# Tests of the trim bench instrument, Icarus, and the trim logic's own bench (benches/logic).
# Builds into a fresh temporary folder and exits non-zero on any failure.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
rtl="$root/logic/trim_search.sv $root/logic/slicer_ctrl.sv"
top="$root/benches/offset_probe.sv $root/benches/trim_top.sv"

passed=0
failed=0

# run NAME ROOT SOURCES...: build, run, and add up its closing line
run() {
    name=$1
    shift
    unit=$1
    shift
    if ! "$IVERILOG" -g2012 -Wall -s "$unit" -o "$work/$name.vvp" "$@" >"$work/$name.build" 2>&1; then
        cat "$work/$name.build"
        echo "FAIL $name: build"
        failed=$((failed + 1))
        return
    fi
    "$VVP" -n "$work/$name.vvp" >"$work/$name.log" 2>&1
    rc=$?
    grep -E '^FAIL|passed, .* failed|phase 6' "$work/$name.log"
    line=$(grep -E "^$name: [0-9]+ passed, [0-9]+ failed$" "$work/$name.log" | tail -n 1)
    if [ -z "$line" ]; then
        tail -n 20 "$work/$name.log"
        echo "FAIL $name: no closing line, exit $rc"
        failed=$((failed + 1))
        return
    fi
    p=$(echo "$line" | sed -E 's/.*: ([0-9]+) passed, ([0-9]+) failed/\1/')
    f=$(echo "$line" | sed -E 's/.*: ([0-9]+) passed, ([0-9]+) failed/\2/')
    passed=$((passed + p))
    failed=$((failed + f))
    if [ "$rc" -ne 0 ] && [ "$f" -eq 0 ]; then
        echo "FAIL $name: exit $rc"
        failed=$((failed + 1))
    fi
}

run offset_probe offset_probe_tb $rtl $top \
    "$here/comparator_model.sv" "$here/offset_probe_tb.sv"
run dac_probe dac_probe_tb "$root/benches/offset_probe.sv" "$root/benches/dac_top.sv" \
    "$here/comparator_model.sv" "$here/dac_probe_tb.sv"

# the trim logic's bench and reset test: both figures must be 0
if logic=$(bash "$root/benches/logic/run.sh" 2>&1); then
    echo "$logic" | grep -E '^(FAIL|failures = |reset_unknowns = )'
    if echo "$logic" | grep -qx 'failures = 0' && echo "$logic" | grep -qx 'reset_unknowns = 0'; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
    fi
else
    echo "$logic" | tail -n 20
    echo "FAIL logic bench: did not finish"
    failed=$((failed + 1))
fi

echo "offset_probe_tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
