#!/bin/sh
# The logic's bench: builds adpll_logic with the loop model in Verilator (assertions on),
# runs every case, then the reset test in Icarus, and prints failures = N (bench failures,
# assertion failures and unknown outputs after reset) last.
# Exit status 0 unless a bench could not be built. Usage: benches/rtl/run.sh [build dir]
# RTL_BENCH_FLAGS adds Verilator options, e.g. +define+DUT_SEL_MARGIN=0 for a fault run.
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
OUT=${1:-${SIGNOFF_DIR:-$ROOT/build/rtl}}
mkdir -p "$OUT"
verilator --binary --timing --assert -Wno-fatal -Wno-lint -Wno-style ${RTL_BENCH_FLAGS:-} \
  --top-module tb_adpll --Mdir "$OUT/obj_dir" -o tb_adpll --build-jobs 2 \
  "$ROOT"/rtl/*.sv "$ROOT"/benches/rtl/loop_model.sv "$ROOT"/benches/rtl/loop_case.sv \
  "$ROOT"/benches/rtl/tb_adpll.sv > "$OUT/build.log" 2>&1 || {
  cat "$OUT/build.log"; echo "rtl bench: build failed" >&2; exit 2; }
"$OUT/obj_dir/tb_adpll" +verilator+error+limit+1000000 > "$OUT/run.log" 2>&1
rc=$?
grep -v '^failures' "$OUT/run.log"
tb=$(sed -n 's/^failures_tb = \([0-9]*\)$/\1/p' "$OUT/run.log")
asrt=$(grep -c 'Assertion failed\|%Error' "$OUT/run.log")
if [ -z "$tb" ]; then
  echo "FAIL bench did not report (simulator exit $rc)"
  tb=1
fi

# reset test, Icarus
iverilog -g2012 -o "$OUT/reset.vvp" "$ROOT"/rtl/*.sv "$ROOT"/benches/rtl/tb_reset.sv \
  > "$OUT/reset_build.log" 2>&1 || { cat "$OUT/reset_build.log"; echo "reset test: build failed" >&2; exit 2; }
vvp -n "$OUT/reset.vvp" > "$OUT/reset.log" 2>&1
grep -v '\$finish' "$OUT/reset.log"
unk=$(sed -n 's/^reset_unknown = \([0-9]*\)$/\1/p' "$OUT/reset.log")
if [ -z "$unk" ]; then
  echo "FAIL reset test did not report"
  unk=1
fi

# per-case counts for the project's rows: checks run, checks failed
for t in T3:case1 T4:case3 T10:case2 T8:r6 T11:r20 T13:cal_fail T14:loss T15:band_min T9:fcw_change T12:fcw_illegal T16:r37 T17:r38 T18:band_step; do
  echo "${t#*:}_checks = $(grep -c "^\(PASS\|FAIL\) [^ ]* ${t%%:*} " "$OUT/run.log")"
  echo "${t#*:}_failures = $(grep -c "^FAIL [^ ]* ${t%%:*} " "$OUT/run.log")"
done
echo "listed_misses = $(grep -c '^MISS' "$OUT/run.log")"
echo "assertion_failures = $asrt"
echo "failures = $((tb + asrt + unk))"
exit 0
