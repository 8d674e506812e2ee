#!/usr/bin/env bash
# review.sh: design-review tests R1, R2, R3 on the behavioural loop (tt, stand-ins unless
# TRANSISTOR names blocks; see run_loop.sh). Usage: review.sh r1 | r2 | r3 [folder, build/run_beh]
# Simulated time limits every run; one thread a run; the runs are deterministic (no noise source).
#  r1: FCW 8, 10^4 locked cycles: SEL constant, code in N6/4..3N6/4, |phi_e| < 1/16 UI.
#  r2: OPEN_LOOP wrapper (BAND, FINE frozen at LOCK, no DITHER), stand-in DCO set to
#      8 x 100 MHz +- 0.5 MHz at R2_TSET, 1000 cycles: step of R_V + eps - c = N + df/f_R
#      within 2 TDC steps; the slide carries FREF across every ring edge (+-20 ps cycles counted).
#  r3: 8 starts at FCW 8 and 8 at FCW 6; start k adds 8k UI (mod 64) to R_V (RV_OFS), so the phase
#      the loop would enter ACQUIRE with steps over the whole +-32 UI, and starts FREF
#      k*1.13 ns later, so its fraction steps too.
set -euo pipefail
HERE=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$HERE/../.." && pwd)
T=${1:?r1, r2 or r3}
OUT=${2:-build/run_beh}
cd "$ROOT"
R1_TSTOP=${R1_TSTOP:-104u}          # lock (~3 us) + 10^4 cycles + margin
R2_TSET=${R2_TSET:-4e-6}            # after LOCK (~3 us at FCW 8)
R3_TSTOP=${R3_TSTOP:-6u}
case "$T" in
r1)
  RUN=$OUT/r1 FCW=8 TSTOP=$R1_TSTOP "$HERE/run_loop.sh"
  python3 "$HERE/loop_check.py" r1 "$OUT/r1/logic.log" 8 10000 ;;
r2)
  for s in p m; do
    if [ $s = p ]; then f=800.5e6; else f=799.5e6; fi
    echo "# R2 slide, DCO at $f Hz from $R2_TSET s"
    RUN=$OUT/r2$s FCW=8 TSTOP=14.5u OPEN_LOOP=1 DCO_FSET=$f DCO_TSET=$R2_TSET "$HERE/run_loop.sh"
    python3 "$HERE/loop_check.py" r2 "$OUT/r2$s/logic.log" 8 $f $R2_TSET
  done ;;
r3)
  logs=()
  for fcw in 8 6; do
    for k in 0 1 2 3 4 5 6 7; do
      tf=$(python3 -c "print(f'{2 + $k*1.13:.2f}n')")
      RUN=$OUT/r3_${fcw}_$k FCW=$fcw TSTOP=$R3_TSTOP RV_OFS=$(( 8 * k )) TFREF=$tf "$HERE/run_loop.sh" \
        | sed "s/^/# fcw $fcw start $k: /"
      logs+=("$OUT/r3_${fcw}_$k/logic.log")
    done
  done
  python3 "$HERE/loop_check.py" r3 "${logs[@]}" ;;
*) echo "unknown test $T" >&2; exit 2 ;;
esac
