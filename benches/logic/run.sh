#!/bin/bash
# The trim logic's self-checking bench and its reset test, Icarus: a signoff command bench.
#   bash benches/logic/run.sh [FILE...]   FILEs replace logic/trim_search.sv logic/slicer_ctrl.sv
#                                         (a gate-level netlist of slicer_ctrl and its cells;
#                                         iverilog options such as -DNAME pass through)
# Builds and logs in $SIGNOFF_DIR, or in a temporary folder when it is unset. Runs the bench, the
# bench with SETTLE 5 (RTL only) and the reset test; prints their FAIL lines and the figures
# "failures = N" (all runs) and "reset_unknowns = N". Exits non-zero when a build or a run
# fails or a figure line is missing.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work" || exit 1
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

if [ $# -gt 0 ]; then
    design=("$@")
    rtl=0
else
    design=("$root/logic/trim_search.sv" "$root/logic/slicer_ctrl.sv")
    rtl=1
fi
bench=("$root/benches/logic/receiver_comparator.sv" "$root/benches/logic/logic_tb.sv")

broken=0
failures=0
unknowns=""

# build NAME [OPTION...]: the bench into NAME.vvp
build() {
    name=$1
    shift
    if ! "$IVERILOG" -g2012 -Wall -I "$root/benches/logic" "$@" -s logic_tb \
        -o "$work/$name.vvp" "${design[@]}" "${bench[@]}" >"$work/$name.build.log" 2>&1; then
        tail -n 20 "$work/$name.build.log"
        echo "FAIL $name: build"
        broken=1
        return 1
    fi
}

# figure LOG NAME: the value of the one line "NAME = N" in LOG, else nothing
figure() {
    lines=$(grep -E "^$2 = " "$1")
    if [ "$(printf '%s\n' "$lines" | grep -cE "^$2 = [0-9]+$")" -ne 1 ] \
        || [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
        return 1
    fi
    printf '%s\n' "$lines" | sed -E "s/^$2 = //"
}

# run NAME BUILD PLUSARG...: run BUILD.vvp into NAME.log, print its FAIL lines and summary, and
# add up its failures
run() {
    name=$1
    vvp_file=$work/$2.vvp
    shift 2
    "$VVP" -n "$vvp_file" "$@" >"$work/$name.log" 2>&1
    rc=$?
    grep -E '^FAIL' "$work/$name.log" | head -n 10 | sed "s/^FAIL /FAIL $name: /"
    grep -E "^(logic_tb|note:)" "$work/$name.log"
    if ! value=$(figure "$work/$name.log" failures); then
        tail -n 20 "$work/$name.log"
        echo "FAIL $name: no single failures line, exit $rc"
        broken=1
        return 1
    fi
    failures=$((failures + value))
    if [ "$rc" -ne 0 ]; then
        tail -n 5 "$work/$name.log"
        echo "FAIL $name: exit $rc"
        broken=1
        return 1
    fi
}

if [ "$rtl" -eq 1 ]; then
    if build logic_tb; then
        run logic_tb logic_tb
        run logic_tb_reset logic_tb +reset_test
    fi
    build logic_tb_settle5 -DTRIM_SETTLE=5 && run logic_tb_settle5 logic_tb_settle5
else
    echo "note: the SETTLE 5 run and the cases of DOUT at x are RTL only, left out for these files"
    if build logic_tb; then
        run logic_tb logic_tb +no_unknown_dout
        run logic_tb_reset logic_tb +reset_test
    fi
fi
if [ -f "$work/logic_tb_reset.log" ] \
    && ! unknowns=$(figure "$work/logic_tb_reset.log" reset_unknowns); then
    echo "FAIL logic_tb_reset: no single reset_unknowns line"
    broken=1
fi

if [ "$broken" -ne 0 ]; then
    echo "FAIL logic bench: a build or a run did not finish; no figures"
    exit 1
fi
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
