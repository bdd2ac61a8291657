#!/usr/bin/env bash
# Gate-level run of the trim logic: the routed netlist of slicer_ctrl that logic/flow.sh leaves
# (6_final.v, fill and tap cells left out) with the kit's standard-cell Verilog models, through
# the trim logic's self-checking bench and reset test in Icarus (benches/logic/run.sh).
#   bash logic/gate_level.sh [NETLIST]    default: the one in $SIGNOFF_DIR, else in build/flow/
#
# What it covers: the function of the mapped, buffered and repaired netlist, clock tree and tie
# cells included, cycle by cycle at slicer_ctrl's ports, against the bench's cases and its reset
# test, so it finds a synthesis or repair step that changed the logic, or a register that comes
# out of reset unknown. What it does not: timing. The cell models have zero delays, and Icarus
# runs without -gspecify, so their setup, hold and width checks never fire; setup and hold are
# the flow's static timing (logic/flow.sh). The bench's SETTLE 5 run and its cases of DOUT at x
# need the RTL, and the bench leaves them out here.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
routed=results/ihp-sg13g2/slicer_ctrl/base/6_final.v
if [ $# -gt 0 ]; then
    netlist=$1
elif [ -n "${SIGNOFF_DIR:-}" ] && [ -f "$SIGNOFF_DIR/$routed" ]; then
    netlist=$SIGNOFF_DIR/$routed
else
    netlist=$root/build/flow/$routed
fi
models=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
    echo "gate_level.sh: $*" >&2
    exit 1
}

[ -f "$netlist" ] || fail "no netlist at $netlist: run logic/flow.sh first"
for file in "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v"; do
    [ -f "$file" ] || fail "no cell models at $file"
done
[ -f "$root/benches/logic/run.sh" ] || fail "no logic bench at benches/logic/run.sh"
grep -q '^module slicer_ctrl *(' "$netlist" || fail "$netlist holds no module slicer_ctrl"

# the bench's own work folder
export SIGNOFF_DIR=${SIGNOFF_DIR:-$root/build/flow/gate_level}
mkdir -p "$SIGNOFF_DIR"
bash "$root/benches/logic/run.sh" "$netlist" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v"
