#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# run.py  signoff's loop bench at one corner
# ------------------------------------------------------------------------------------------------
"""Runs in $SIGNOFF_DIR with the corner's header and the blocks' netlists ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST): tuning, the whole deck's frequency run, the phase run, then the step run and,
at tt, side by side, the lock run (benches/loop/runs.py). The settling run with the fitted
oscillator costs ~4.4 s a DCO cycle (~60 minutes) and is not run here, because the tt lock run
already fills the bench's time (`make loop-settle`; signoff/pending).
Exits non-zero when a simulation fails; a run that does not start at the phase error it asked for,
or does not lock, prints no figures of its own, so their rows fail.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402
import runs  # noqa: E402


def evaluate(what, fn, *args):
    """A run's figures, or none (with the reason on stderr) when it is not the run asked for."""
    try:
        return fn(*args)
    except runs.RunMismatch as e:
        print(f"note: {what}: {e}", file=sys.stderr)
        return None


def main():
    env = os.environ
    corner = env["SIGNOFF_CORNER"]
    fcw = int(float(env.get("SIGNOFF_FCW", "8")))
    vdd = float(env["SIGNOFF_VDD"])
    c = runs.Corner(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], fcw, vdd)
    loop.print_figs(c.figures())

    # the whole deck's own frequency error in TRACK moves the preset, then the phase run
    loop.print_figs(c.correct(c.freq_job()))
    residual = c.phase_result(c.phase_jobs(["transistor"])["transistor"])
    loop.print_figs({"phase_run_ui": residual})

    # the runs, side by side
    step = c.start_step(residual)
    lock = c.start_lock(residual) if corner == "tt" else None

    spurs = []
    got = evaluate("step run", c.step_figures, step)
    if got:
        figs, _ = got
        spurs.append(figs["step_spur_dbc"])
        loop.print_figs(figs)
    if lock is not None:
        got = evaluate("lock run", c.lock_figures, lock, "lock")
        if got:
            figs, _, t_lock = got
            if t_lock is not None:
                figs["lock_us"] = figs["lock_lock_us"]
                spurs.append(figs["lock_spur_dbc"])
            loop.print_figs(figs)
    if spurs:
        loop.print_figs({"spur_dbc": max(spurs)})


if __name__ == "__main__":
    main()
