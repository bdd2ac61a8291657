#!/usr/bin/env bash
# slicer_ctrl with trim_search through the kit's stock OpenROAD-flow-scripts on ihp-sg13g2:
# synthesis, floorplan, placement, clock tree, routing and the final GDS (logic/flow/), then the
# platform's KLayout DRC deck and the timing at both corners. Prints, one a line:
#   violations  the sum of the detailed router's DRC count (route_drc), the nets that break the
#               antenna rule after routing (antenna_nets), the placement check's faults
#               (placement), the KLayout deck's count with its density rules left out, which
#               the chip's fill meets (klayout_drc), and the slew, capacitance and fanout
#               violations of the final netlist (slew_cap_fanout)
#   slack_ns    the worst of setup and hold slack at the slow and fast corners, 5 % derated
#   area_um2    the standard cells' area, fill cells left out; wall_s the flow's wall time
#   gate_failures, gate_reset_unknowns   the logic bench and its reset test on the routed
#               netlist (logic/gate_level.sh)
# Everything goes under $SIGNOFF_DIR, else build/flow/. Exits non-zero when a step fails or a
# figure can't be read.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/logic/flow/config.mk
work=${SIGNOFF_DIR:-$root/build/flow}

fail() {
    echo "flow.sh: $*" >&2
    exit 1
}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    fail "no OpenROAD-flow-scripts at FLOW_HOME"
fi
for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
deck=$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc
[ -f "$deck" ] || fail "no DRC deck at $deck"

mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/slicer_ctrl/base
reports=$work/reports/ihp-sg13g2/slicer_ctrl/base
logs=$work/logs/ihp-sg13g2/slicer_ctrl/base
# a fresh run: the flow's make rules follow neither the SDC nor the hooks
rm -rf "$work"/{logs,objects,reports,results}/ihp-sg13g2/slicer_ctrl

cores=$(nproc)
[ "$cores" -le 2 ] || cores=2
orfs() {
    make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
        NUM_CORES="$cores" "$@"
}

# flow
echo "flow.sh: synthesis to GDS in $work" >&2
start=$(date +%s)
if ! orfs finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed; its log is $work/flow.log"
fi

# KLayout's DRC, on one thread
if ! klayout -b -r "$deck" -rd in_gds="$results/6_final.gds" \
    -rd report_file="$reports/6_drc.lyrdb" -rd densityRules=false -rd threads=1 \
    >"$logs/6_drc.log" 2>&1; then
    tail -n 20 "$logs/6_drc.log" >&2
    fail "KLayout's DRC failed; its log is $logs/6_drc.log"
fi

# timing: 'make run' hides openroad's exit status, so a missing figure is the failure
orfs run RUN_SCRIPT="$root/logic/flow/report.tcl" RUN_LOG_NAME_STEM=7_timing \
    >"$work/timing.log" 2>&1 || true
wall=$(($(date +%s) - start))

# figures
python3 - "$work" "$wall" <<'EOF'
import json, re, sys
from pathlib import Path

work = Path(sys.argv[1])
base = Path("ihp-sg13g2/slicer_ctrl/base")
logs, reports, results = work / "logs" / base, work / "reports" / base, work / "results" / base

def fail(what):
    sys.exit(f"flow.sh: {what}")

def metric(stage, key):
    try:
        value = json.loads((logs / f"{stage}.json").read_text())[key]
    except (OSError, ValueError, KeyError):
        fail(f"no {key} in {logs / stage}.json")
    if not isinstance(value, (int, float)) or value < 0:
        fail(f"{key} in {stage}.json reads {value!r}")
    return value

def text(path):
    try:
        return path.read_text()
    except OSError:
        fail(f"no {path}")

# the router's final count, and its report
route_drc = metric("5_2_route", "detailedroute__route__drc_errors")
listed = text(reports / "5_route_drc.rpt").count("violation type:")
if listed != route_drc:
    fail(f"5_route_drc.rpt lists {listed} violations, the metric {route_drc}")
antenna_nets = metric("5_2_route", "detailedroute__antenna__violating__nets")
placement = metric("5_3_fillcell", "design__violations")
slew_cap_fanout = sum(metric("6_report", f"finish__timing__drv__{name}")
                      for name in ("max_slew", "max_cap", "max_fanout"))
lyrdb = text(reports / "6_drc.lyrdb")
if "</report-database>" not in lyrdb:
    fail("6_drc.lyrdb is cut off")
klayout_drc = lyrdb.count("<item>")
area = metric("6_report", "finish__design__instance__area__stdcell")

# the derate must have reached the flow's last SDC
sdc = text(results / "6_final.sdc")
for side, factor in (("early", "0.95"), ("late", "1.05")):
    if not re.search(rf"^set_timing_derate -{side} {factor}0*$", sdc, re.M):
        fail(f"6_final.sdc has no {side} derate of {factor}")
if text(reports / "slicer_ctrl_check_setup.rpt").strip():
    fail("check_setup finds unconstrained paths: " + str(reports / "slicer_ctrl_check_setup.rpt"))

timing = text(work / "timing.log")
slacks = {}
for check in ("setup", "hold"):
    for corner in ("slow", "fast"):
        name = f"{check}_slack_{corner}_ns"
        found = re.findall(rf"^{name} = (-?\d+\.\d+)$", timing, re.M)
        if len(found) != 1:
            fail(f"no single {name} line in {work / 'timing.log'}")
        slacks[name] = float(found[0])

violations = route_drc + antenna_nets + placement + klayout_drc + slew_cap_fanout
print(f"violations = {violations}")
print(f"slack_ns = {min(slacks.values()):.4f}")
print(f"area_um2 = {area:.1f}")
print(f"wall_s = {sys.argv[2]}")
for name, value in (("route_drc", route_drc), ("antenna_nets", antenna_nets),
                    ("placement", placement), ("klayout_drc", klayout_drc),
                    ("slew_cap_fanout", slew_cap_fanout)):
    print(f"{name} = {value}")
for name, value in slacks.items():
    print(f"{name} = {value:.4f}")
EOF

# the routed netlist through the logic bench once more, with the kit's cell models
gate_log=$work/gate_level.log
if ! SIGNOFF_DIR=$work/gate_level bash "$root/logic/gate_level.sh" "$results/6_final.v" \
    >"$gate_log" 2>&1; then
    tail -n 20 "$gate_log" >&2
    fail "the gate-level run failed; its log is $gate_log"
fi
for name in failures reset_unknowns; do
    value=$(sed -n "s/^$name = \([0-9][0-9]*\)$/\1/p" "$gate_log")
    [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] || fail "no single '$name = N' line in $gate_log"
    echo "gate_$name = $value"
done
