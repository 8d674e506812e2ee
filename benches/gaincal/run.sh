#!/bin/sh
# =================================================================================================
# run.sh   gain calibration bench: build, run, count failures
# =================================================================================================
# Usage: benches/gaincal/run.sh [build dir]. Prints failures = N last (bench checks, listed misses
# apart, and assertion failures); exits non-zero only if the bench could not be built or run.
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
OUT=${1:-${SIGNOFF_DIR:-$ROOT/build/gaincal}}
mkdir -p "$OUT"

verilator --binary --timing --assert -Wno-fatal -Wno-lint -Wno-style ${GAINCAL_BENCH_FLAGS:-} \
  --top-module tb_gain_cal --Mdir "$OUT/obj_dir" -o tb_gain_cal --build-jobs 2 \
  "$ROOT"/rtl/phase_detector.sv "$ROOT"/rtl/gain_cal.sv "$ROOT"/rtl/udiv.sv "$ROOT"/rtl/clock_gate.sv \
  "$ROOT"/benches/rtl/loop_model.sv "$ROOT"/benches/gaincal/tb_gain_cal.sv > "$OUT/build.log" 2>&1 || {
  cat "$OUT/build.log"; echo "gaincal bench: build failed" >&2; exit 2; }

"$OUT/obj_dir/tb_gain_cal" +verilator+error+limit+1000000 > "$OUT/run.log" 2>&1
rc=$?
grep -v '^failures' "$OUT/run.log"
tb=$(sed -n 's/^failures_tb = \([0-9]*\)$/\1/p' "$OUT/run.log")
asrt=$(grep -c 'Assertion failed\|%Error' "$OUT/run.log")
if [ -z "$tb" ]; then
  echo "FAIL bench did not report (simulator exit $rc)"
  echo "failures = $((asrt + 1))"
  exit 3
fi
echo "checks = $(grep -c '^\(PASS\|FAIL\|MISS\) ' "$OUT/run.log")"
echo "listed_misses = $(grep -c '^MISS' "$OUT/run.log")"
echo "assertion_failures = $asrt"
echo "failures = $((tb + asrt))"
exit 0
