#!/usr/bin/env bash
# flow: the calibration logic (rtl/badge_cal.sv) through the kit's stock
# OpenROAD flow (ORFS in $FLOW_HOME, platform sky130hd), routed, timed at the
# slow and fast corners with a 5% derate at 25 MHz. A command bench, no corners.
# Prints exactly:
#   violations = N   route DRC + antenna + max slew/capacitance violations
#   slack_ns = X     worst setup or hold slack over both corners
# Exits non-zero if the flow or the report fails. Everything goes to build/flow.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work="$root/build/flow"
log="$work/flow.log"

die() { echo "flow/run.sh: $*" >&2; [ -f "$log" ] && tail -n 30 "$log" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME" ] || die "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT" ] || die "PDK_ROOT is not set"

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    BADGE_ROOT="$root" NUM_CORES="${FLOW_CORES:-2}" >"$log" 2>&1 || die "ORFS failed"

results="$work/results/sky130hd/badge_cal/base"
for f in 6_final.odb 6_final.spef; do
    [ -s "$results/$f" ] || die "no $f"
done
drc_rpt="$work/reports/sky130hd/badge_cal/base/5_route_drc.rpt"

BADGE_ROOT="$root" BADGE_RESULTS="$results" \
    openroad -exit -no_init "$root/flow/report.tcl" >"$work/report.log" 2>&1 || die "report failed"

python3 - "$work/report.log" "$drc_rpt" <<'PY' || die "report unreadable"
import re, sys
from pathlib import Path
log = Path(sys.argv[1]).read_text()
slacks = {}
for corner, side, value in re.findall(r"^slack (slow|fast) (max|min) (\S+)$", log, re.M):
    if value == "none":
        sys.exit(f"no {side} path at the {corner} corner")
    slacks[corner, side] = float(value)
if len(slacks) != 4:
    sys.exit("missing slack lines")
counts = {}
for key in ("max_slew_violations", "max_cap_violations", "antenna_violations"):
    m = re.search(rf"^{key} (\d+)$", log, re.M)
    if m is None:
        sys.exit(f"{key} not reported")
    counts[key] = int(m.group(1))
drc = Path(sys.argv[2])
counts["route_drc"] = len(re.findall(r"violation type", drc.read_text(), re.I)) if drc.exists() else 0
for key, value in sorted(slacks.items()):
    print(f"slack {key[0]} {'setup' if key[1] == 'max' else 'hold'} {value:.3f} ns", file=sys.stderr)
for key, value in counts.items():
    print(f"{key} {value}", file=sys.stderr)
print(f"violations = {sum(counts.values())}")
print(f"slack_ns = {min(slacks.values()):.3f}")
PY
echo "flow wall time $(( $(date +%s) - start )) s" >&2
