#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# run.py  signoff's loop bench at one corner
# ------------------------------------------------------------------------------------------------
"""Runs in $SIGNOFF_DIR with the corner's header and the blocks' netlists ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST): the blocks measured at the corner, then the one run of the whole deck. At tt a
copy of the run's start with its preset 0.5 MHz off runs beside it, and its drift must exceed the
limit that the run's own drift is held to. Exits non-zero when a simulation fails; a run whose
phase error leaves the lock window before the step prints no loop figures, so their rows fail.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402
import runs  # noqa: E402

PLANTED_HZ = 0.5e6


def main():
    env = os.environ
    corner = env["SIGNOFF_CORNER"]
    fcw = int(float(env.get("SIGNOFF_FCW", "8")))
    vdd = float(env["SIGNOFF_VDD"])
    c = runs.Corner(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], fcw, vdd, corner)
    loop.print_figs(c.figures())

    plan = c.plan("run")
    job = c.start(plan)
    planted = None
    if corner == "tt":
        planted_plan = c.plan("planted", PLANTED_HZ, loop.RELEASE_EDGE + 5, step=False)
        planted = (planted_plan, c.start(planted_plan))

    try:
        figs, _, phis = c.evaluate(job, plan)
        figs.update(c.agreement(job["run_dir"], figs, phis))
    except runs.RunMismatch as e:
        print(f"note: run: {e}", file=sys.stderr)
        figs = e.figs
    loop.print_figs(figs)
    if planted:
        pfigs, _, _ = c.evaluate(planted[1], planted[0], "planted_")
        loop.print_figs(pfigs)
        loop.print_figs({"planted_rejected": int(abs(pfigs["planted_drift_ui"]) > runs.DRIFT_LIMIT)})


if __name__ == "__main__":
    main()
