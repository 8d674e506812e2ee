#!/usr/bin/env bash
# run_loop.sh: assemble and run the behavioural loop deck (loop.sp) in a run folder.
# Every setting is a variable (defaults in brackets):
#   RUN        run folder [build/run_beh/loop]
#   TRANSISTOR blocks taken from blocks/ instead of their stand-ins, e.g. "counter" or
#              "counter tdc" [empty]: the swap is this one word. Transistor blocks bring the
#              leaves (build/xschem/*.spice, `make leaves`) and the kit's models at CORNER.
#   CORNER     tt | ss | ff (models for transistor blocks) [tt]; TEMP_C [27]; VDD [1.8]
#   FCW [8]  TSTOP [20u]  TRST [50n]  TFREF [2n]: deck parameters (simulated time limits the run)
#   RTL_DIR    folder of the logic's SystemVerilog [rtl]
#   OPEN_LOOP, RV_OFS: logic_cosim parameters [0, 0]
#   CKR_DELAY  CKR's delay into the logic [1p, as in the runs recorded in doc/; the loop bench's
#              clock tree is 0.5n]
#   DCO_FSET, DCO_TSET, DCO_FOFS: stand-in DCO bench parameters [0, 1, 0] (Hz, s, Hz)
#   NT         TDC taps [32]; another NT writes its own logic.spice, TDC stand-in and loop.sp
#              into the run folder (nt_variant.py), e.g. NT=36 for a 36-tap tdc block
# Prints the deck's figures (name = number); the monitor log is $RUN/logic.log.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
RUN=${RUN:-build/run_beh/loop}
TRANSISTOR=${TRANSISTOR:-}
CORNER=${CORNER:-tt}; TEMP_C=${TEMP_C:-27}; VDD=${VDD:-1.8}
FCW=${FCW:-8}; TSTOP=${TSTOP:-20u}; TRST=${TRST:-50n}; TFREF=${TFREF:-2n}
RTL_DIR=${RTL_DIR:-rtl}
OPEN_LOOP=${OPEN_LOOP:-0}; RV_OFS=${RV_OFS:-0}; CKR_DELAY=${CKR_DELAY:-1p}
DCO_FSET=${DCO_FSET:-0}; DCO_TSET=${DCO_TSET:-1}; DCO_FOFS=${DCO_FOFS:-0}
NT=${NT:-32}
BLOCKS="bias dco predictor tdc retimer counter div2 outbuf"

cd "$ROOT"
case "$RUN" in /*) ;; *) RUN="$ROOT/$RUN";; esac
case "$RTL_DIR" in /*) ;; *) RTL_DIR="$ROOT/$RTL_DIR";; esac
mkdir -p "$RUN"

iverilog -g2012 -o "$RUN/logic.vvp" -P logic_cosim.NT="$NT" -P logic_cosim.OPEN_LOOP="$OPEN_LOOP" \
  -P logic_cosim.FCW_RST="$FCW" \
  -P logic_cosim.RV_OFS="$RV_OFS" "$RTL_DIR"/*.sv benches/common/logic_cosim.v

LOGIC=$ROOT/benches/common/logic.spice
TDC_SI=$ROOT/benches/behavioural/tdc.spice
LOOP=benches/behavioural/loop.sp
if [ "$NT" != 32 ]; then
  python3 benches/behavioural/nt_variant.py "$NT" logic "$RUN/logic_nt.spice"
  python3 benches/behavioural/nt_variant.py "$NT" tdc "$RUN/tdc_nt.spice"
  python3 benches/behavioural/nt_variant.py "$NT" loop "$RUN/loop_nt.sp"
  LOGIC=$RUN/logic_nt.spice; TDC_SI=$RUN/tdc_nt.spice; LOOP=$RUN/loop_nt.sp
fi
inc="$RUN/loop_blocks.inc"
{
  echo "* written by run_loop.sh; transistor blocks: ${TRANSISTOR:-none}"
  echo ".param vdd=$VDD"
  echo ".param ckr_delay=$CKR_DELAY"
  echo ".option temp=$TEMP_C"
  if [ -n "$TRANSISTOR" ]; then
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $CORNER"
    for f in build/xschem/*.spice; do [ -e "$f" ] && echo ".include $ROOT/$f"; done
  fi
  for b in $BLOCKS; do
    if [[ " $TRANSISTOR " == *" $b "* ]]; then
      echo ".include $ROOT/blocks/$b.spice"
    elif [ "$b" = tdc ]; then
      echo ".include $TDC_SI"
    elif [ "$b" = dco ]; then
      sed -e "s/fofs=0 fset=0 tset=1/fofs=$DCO_FOFS fset=$DCO_FSET tset=$DCO_TSET/" \
        benches/behavioural/dco.spice > "$RUN/dco_standin.spice"
      echo ".include $RUN/dco_standin.spice"
    else
      echo ".include $ROOT/benches/behavioural/$b.spice"
    fi
  done
  echo ".include $LOGIC"
  # transistor ring and divider: the start kick that benches/dco and benches/loop give them
  # (a ring or a symmetric divider at its DC point may not start)
  if [[ " $TRANSISTOR " == *" dco "* ]]; then echo ".ic v(xdco.A)=0 v(xdco.B)={vdd}"; fi
  if [[ " $TRANSISTOR " == *" div2 "* ]]; then echo ".ic v(I0)=0 v(IB0)={vdd} v(Q0)=0 v(QB0)={vdd}"; fi
} > "$inc"

sed -e "s/^\.param fcw=8 trst=50n tfref=2n tstop=20u/.param fcw=$FCW trst=$TRST tfref=$TFREF tstop=$TSTOP/" \
  "$LOOP" > "$RUN/loop.sp.tmp" && mv "$RUN/loop.sp.tmp" "$RUN/loop.sp"
cd "$RUN"
start=$(date +%s)
if ! ngspice -b loop.sp > ngspice.log 2>&1; then
  echo "ngspice failed: $RUN/ngspice.log" >&2; tail -20 ngspice.log >&2; exit 1
fi
grep -E "^[a-z_0-9]+ = " ngspice.log || true
echo "run_s = $(( $(date +%s) - start ))"
