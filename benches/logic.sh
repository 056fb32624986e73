#!/usr/bin/env bash
# logic: the calibration logic's self-checking bench (rtl/badge_cal.sv).
#   1. Around the Verilog-A model: the logic in Icarus through d_cosim, the
#      model (model/badge_vga.va, OpenVAF) in ngspice, one run a case of
#      tests/cases/logic/cases.txt (benches/logic_model.py): the search against
#      the model's own null code, its time from en at 20 and 25 MHz, no cal_done
#      without bias_ok, en dropped mid-search, recalibration, forced codes.
#   2. In Icarus alone (tests/logic/tb_badge_cal.sv): the reset test, and every
#      clock position of en, bias_ok, recal and force_en around a plant.
# A command bench with no corners: RTL in Icarus and the model's default (typical)
# parameters; no process corner bears on the logic.
# Prints exactly:
#   failures = N    failed checks of both parts
#   x_outputs = N   unknown outputs seen in the reset test from the first edge after reset
# Exits non-zero if a tool is missing, the bench, the d_cosim wrapper or the
# model does not build, a run fails or hangs, or a figure is missing.
set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
log="$out/logic_bench.log"
mlog="$out/logic_model.log"

die() { echo "logic.sh: $*" >&2; for f in "$log" "$mlog"; do [ -f "$f" ] && tail -n 20 "$f" >&2; done; exit 1; }

for tool in iverilog vvp ngspice openvaf python3; do
    command -v "$tool" >/dev/null || die "$tool is not on PATH"
done

: >"$log"
: >"$mlog"
iverilog -g2012 -Wall -s tb_badge_cal -o "$out/tb_badge_cal.vvp" \
    tests/logic/tb_badge_cal.sv rtl/badge_cal.sv >>"$log" 2>&1 || die "bench build failed"
# The wrapper that decks load through d_cosim, built here for the model runs.
iverilog -g2012 -Wall -s badge_cal_cosim -o "$out/badge_cal_cosim.vvp" \
    rtl/badge_cal_cosim.sv rtl/badge_cal.sv >>"$log" 2>&1 || die "d_cosim wrapper build failed"
openvaf model/badge_vga.va -o "$out/badge_vga.osdi" >>"$log" 2>&1 || die "model build failed"

timeout 600 vvp -n "$out/tb_badge_cal.vvp" >>"$log" 2>&1 || die "Icarus bench run failed or timed out"

timeout 900 python3 benches/logic_model.py --cases tests/cases/logic/cases.txt \
    --vvp "$out/badge_cal_cosim.vvp" --osdi "$out/badge_vga.osdi" --out "$out/model" \
    -j "${LOGIC_JOBS:-2}" >"$mlog" 2>&1 || die "bench around the model failed to run"

one() {  # one() FILE NAME: the single integer printed as "NAME = N" in FILE
    local v
    v=$(sed -n "s/^$2 = \([0-9][0-9]*\)$/\1/p" "$1")
    [ -n "$v" ] || die "no $2 in $1"
    [ "$(wc -l <<<"$v")" -eq 1 ] || die "garbled $2 in $1"
    echo "$v"
}
tb_failures=$(one "$log" failures)
x_outputs=$(one "$log" x_outputs)
model_failures=$(one "$mlog" model_failures)
model_cases=$(one "$mlog" model_cases)
[ "$model_cases" -gt 0 ] || die "no case ran around the model"

grep -E '^(FAIL|X at)' "$log" "$mlog" >&2 || true
echo "around the model: $model_cases cases, $model_failures failures; Icarus: $tb_failures failures" >&2
echo "failures = $((tb_failures + model_failures))"
echo "x_outputs = $x_outputs"
