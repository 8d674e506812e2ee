#!/usr/bin/env bash
# ============================================================================
# synth.sh  the logic's netlist on sky130_fd_sc_hd, slow corner
# ============================================================================
set -euo pipefail

fail() { echo "synth: $*" >&2; exit 1; }

# ---- settings ----
# The out dir and a TIMING_SDC given by the caller count from the caller's folder. The netlist is
# mapped at the slow library against the SDC's period, whichever run reads it afterwards.
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
[ $# -eq 1 ] || fail "usage: synth.sh OUT"
mkdir -p "$1"
out=$(cd "$1" && pwd)
sdc=${TIMING_SDC:-$root/flow/timing.sdc}
[ -r "$sdc" ] || fail "no constraints at $sdc"
cd "$root"

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
command -v yosys >/dev/null || fail "yosys is not on PATH"
[ -r "$liberty" ] || fail "no liberty at $liberty"
compgen -G 'rtl/*.sv' >/dev/null || fail "no rtl/*.sv"

# The period is read once from the SDC, for ABC's delay target.
period=$(sed -n 's/^set period *\([0-9.]*\) *$/\1/p' "$sdc")
[[ $period =~ ^[0-9]+(\.[0-9]+)?$ ]] || fail "no 'set period N' line in $sdc"

rm -f "$out/adpll_logic.v" "$out/synth_stat.txt"

export SYNTH_OUT=$out SYNTH_LIBERTY=$liberty
export SYNTH_PERIOD_PS=$(awk -v p="$period" 'BEGIN { printf "%d", p * 1000 + 0.5 }')

# ---- synthesis ----
if ! yosys -q -l "$out/yosys.log" -c flow/synth.tcl >"$out/yosys.out" 2>&1; then
  tail -n 20 "$out/yosys.log" >&2
  fail "yosys failed (log in $out/yosys.log)"
fi
[ -s "$out/adpll_logic.v" ] || fail "yosys wrote no netlist"
