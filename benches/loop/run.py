#!/usr/bin/env python3
"""signoff's `loop` bench: run once per corner in $SIGNOFF_DIR with the corner's header and the
blocks' netlists ($SIGNOFF_HEADER, $SIGNOFF_NETLIST). Exits non-zero when a simulation fails.

What it runs now (see signoff/pending, rows loop_lock, loop_lock_tt, power, ref_spur):
R8's 200 ns timing slice of the whole transistor deck from reset, which prints points a DCO cycle,
ms a point, and the cost of the reset-to-lock deck estimated from them (the behavioural loop locks
in LOCK_US_BEHAVIOURAL from reset at tt). At ~8 s a DCO cycle (2200 transistors, tt) that deck
needs hours on one thread, beyond CI's time, so it is not run here and lock_us, power_mw and
spur_dbc are not printed: those rows stay unmet until the deck's cost is cut (R8). The whole deck
runs with `make loop` (benches/loop/main.py) for whoever has the hours.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402

SLICE = 200e-9            # R8: the timed slice, simulated time (a count)
LOCK_US_BEHAVIOURAL = 3.0  # reset to LOCK of the behavioural loop at tt, FCW 8 (benches/behavioural)


def main():
    env = os.environ
    run_dir = pathlib.Path(env["SIGNOFF_DIR"])
    fcw = int(float(env.get("SIGNOFF_FCW", "8")))
    vdd = float(env["SIGNOFF_VDD"])
    figs = loop.run_slice(run_dir, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], fcw, vdd, SLICE)
    est_h = figs["slice_s_per_cycle"] * LOCK_US_BEHAVIOURAL * 1e-6 * fcw * loop.F_REF / 3600
    loop.print_figs({"lock_deck_hours_est": est_h})
    print(f"note: reset-to-lock deck not run here: about {est_h:.1f} h on one thread at this corner",
          file=sys.stderr)


if __name__ == "__main__":
    main()
