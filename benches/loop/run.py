#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# run.py  signoff's loop bench at one corner
# ------------------------------------------------------------------------------------------------
"""Runs in $SIGNOFF_DIR with the corner's header and the blocks' netlists ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST). Tuning, then the phase runs, then side by side the step run and the settling
run, and at tt the lock run (benches/loop/runs.py). Exits non-zero when a simulation fails; a run
that does not lock prints no lock figure.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402
import runs  # noqa: E402


def main():
    env = os.environ
    corner = env["SIGNOFF_CORNER"]
    fcw = int(float(env.get("SIGNOFF_FCW", "8")))
    vdd = float(env["SIGNOFF_VDD"])
    c = runs.Corner(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], fcw, vdd)
    loop.print_figs(c.figures())

    # the whole deck's own frequency at the preset, then the phase runs
    freq = c.freq_job()
    fitted = c.phase_jobs(["fitted"])["fitted"]
    loop.print_figs(c.correct(freq))
    residual = c.phase_result(c.phase_jobs(["transistor"])["transistor"])
    residual_fitted = c.phase_result(fitted)
    loop.print_figs({"phase_run_ui": residual, "fitted_phase_run_ui": residual_fitted})

    # the runs, side by side
    step = c.start_step(residual)
    settle = c.start_lock(residual_fitted, "fitted")
    lock = c.start_lock(residual) if corner == "tt" else None

    figs, _ = c.step_figures(step)
    spurs = [figs["step_spur_dbc"]]
    loop.print_figs(figs)
    if lock is not None:
        figs, _, t_lock = c.lock_figures(lock, "lock")
        if t_lock is not None:
            figs["lock_us"] = figs["lock_lock_us"]
            spurs.append(figs["lock_spur_dbc"])
        loop.print_figs(figs)
    figs, _, t_fit = c.lock_figures(settle, "settle")
    if t_fit is not None:
        figs["fitted_lock_us"] = figs["settle_lock_us"]
    loop.print_figs(figs)
    loop.print_figs({"spur_dbc": max(spurs)})


if __name__ == "__main__":
    main()
