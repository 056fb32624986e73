#!/usr/bin/env bash
# logic: self-checking Icarus bench of the calibration logic (rtl/badge_cal.sv)
# around a behavioural plant, with its reset test (tests/logic/tb_badge_cal.sv).
# A command bench with no corners: RTL in Icarus, no process corner bears on it.
# Prints exactly:
#   failures = N    failed checks of the bench
#   x_outputs = N   unknown outputs seen from the first edge after reset
# Exits non-zero if the bench or the d_cosim wrapper does not build, the run
# fails or hangs, or a figure is missing.
set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
log="$out/logic_bench.log"

die() { echo "logic.sh: $*" >&2; [ -f "$log" ] && tail -n 20 "$log" >&2; exit 1; }

command -v iverilog >/dev/null && command -v vvp >/dev/null || die "iverilog/vvp not on PATH"

: >"$log"
iverilog -g2012 -Wall -s tb_badge_cal -o "$out/tb_badge_cal.vvp" \
    tests/logic/tb_badge_cal.sv rtl/badge_cal.sv >>"$log" 2>&1 || die "bench build failed"
# The wrapper that decks load through d_cosim must build too.
iverilog -g2012 -Wall -s badge_cal_cosim -o "$out/badge_cal_cosim.vvp" \
    rtl/badge_cal_cosim.sv rtl/badge_cal.sv >>"$log" 2>&1 || die "d_cosim wrapper build failed"

timeout 600 vvp -n "$out/tb_badge_cal.vvp" >>"$log" 2>&1 || die "bench run failed or timed out"

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
x_outputs=$(sed -n 's/^x_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
[ -n "$failures" ] && [ -n "$x_outputs" ] || die "the bench printed no summary"
[ "$(wc -l <<<"$failures")" -eq 1 ] && [ "$(wc -l <<<"$x_outputs")" -eq 1 ] || die "garbled summary"

grep -E '^(FAIL|X at)' "$log" >&2 || true
echo "failures = $failures"
echo "x_outputs = $x_outputs"
