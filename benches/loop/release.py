#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# release.py  the loop bench's work at each pause of a run
# ------------------------------------------------------------------------------------------------
"""Run by ngspice (shell) in the run folder while the transient is paused.

Pause 0, before the release edge: the deck's own frequency at the held code, read from a ring
node's edges, with the window forced and then in TRACK's timing; the integrator's release value for FCW
f_R (release.txt); FREF's delay that brings the phase error near zero at the release (fref0.raw).
Pause 1, before the step: FREF's delay moved by the step (fref1.raw).
A failure leaves no release file, so the logic stops the run.
"""
import json
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402


def circular_mean(values):
    z = np.mean(np.exp(2j * math.pi * np.asarray(values)))
    if abs(z) < 0.5:
        raise SystemExit(f"release: the open-loop phase errors scatter ({values})")
    return math.atan2(z.imag, z.real) / (2 * math.pi)


def first_pause(plan):
    rows = loop.read_monitor(".")
    a = np.loadtxt("part0.txt", ndmin=2)
    edges = loop.ring_edges(a[:, 0], a[:, 1], loop.fref_time(0, 0.0))
    args = (rows, edges, plan["dither_lsb"], plan["lsb_hz"], plan["target"])
    fref = lambda k: loop.fref_time(k, 0.0)  # noqa: E731

    # the held code's frequency, window forced and in TRACK's timing
    t_last = rows[-1]["t"]
    f0, f1 = loop.FORCED_CYCLES
    g0, g1 = loop.GATED_CYCLES
    forced, forced_rms = loop.deck_code(*args, fref(f0), fref(f1))
    g_end = min(fref(g1 + 1), t_last)
    gated, gated_rms = loop.deck_code(*args, fref(g0), g_end)
    mid = (fref(g0) + g_end) / 2
    early, _ = loop.deck_code(*args, fref(g0), mid)
    late, _ = loop.deck_code(*args, mid, g_end)
    lsb = plan["lsb_hz"]

    # the integrator's release value, with the planted preset error where asked; the pull run
    # holds an integer code its offset above lock, so that no dither moves it
    code = gated + plan.get("preset_offset_hz", 0.0) / lsb
    if plan.get("pull"):
        code = round(gated + plan["pull_offset_hz"] / lsb)
    yi = int(round((code - 128) * 65536))

    # FREF's delay: the phase error that the first FREF edge at the release code would see, from
    # the open-loop phase errors and the held code's slide. The integrator takes the release value
    # just after CKR edge RELEASE_EDGE, and FINE follows at the next CKR edge, which FREF edge
    # RELEASE_EDGE makes, so the slide lasts to that edge's CKR (a later FREF lowers the phase
    # error by as much)
    held = 128 + plan["yi"] / 65536
    slide = (held - gated) * lsb / loop.F_REF
    k_move = loop.RELEASE_EDGE - 1
    known = [k for k in range(loop.GATED_CYCLES[0], k_move)]
    phis = loop.phase_errors(rows, [fref(k) for k in known])
    ckr_lag = np.mean([r["t"] - fref(k - 1) for k, r in enumerate(rows, 1) if k > 1][-4:]) * loop.F_REF
    delay = 0.0
    for _ in range(2):
        k_at = loop.RELEASE_EDGE + ckr_lag + delay * loop.F_REF
        points = [p - (k_at - k) * slide for k, p in zip(known, phis) if p is not None]
        if len(points) < 2:
            raise SystemExit("release: fewer than two open-loop phase errors before the release")
        phi_release = circular_mean(points)
        delay = ((phi_release - plan["start_ui"]) % 1.0) * plan["t_v"]
    if plan.get("pull"):
        delay = 0.0

    figs = {"forced_code": forced, "gated_code": gated, "gated_rms_cycles": gated_rms,
            "forced_rms_cycles": forced_rms, "early_code": early, "late_code": late,
            "window_shift_mhz": (forced - gated) * lsb / 1e6,
            "gated_drift_mhz": (early - late) * lsb / 1e6,
            "held_code": held, "release_code": code, "release_yi": yi,
            "open_loop_phase_ui": phi_release, "fref_delay_ps": delay * 1e12}
    pathlib.Path("release0.json").write_text(json.dumps(figs, indent=1))
    loop.write_delay("fref0.raw", delay)
    pathlib.Path("release.txt").write_text(f"{yi}\n")


def second_pause(plan):
    first = json.loads(pathlib.Path("release0.json").read_text())
    delay = first["fref_delay_ps"] * 1e-12 + loop.STEP_UI * plan["t_v"]
    loop.write_delay("fref1.raw", delay)
    pathlib.Path("release1.json").write_text(json.dumps({"fref_delay_ps": delay * 1e12}, indent=1))


def main():
    plan = json.loads(pathlib.Path("plan.json").read_text())
    n = int(sys.argv[1])
    if n == 0:
        first_pause(plan)
    elif n == 1:
        second_pause(plan)
    else:
        raise SystemExit(f"release: no pause {n}")


if __name__ == "__main__":
    main()
