#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# tdc_place.py  FREF's edges for the TDC sweep, at the deck's pause
# ------------------------------------------------------------------------------------------------
"""Run by ngspice (shell) in the run folder of tdc_code.spice while the transient is paused.

Arguments: VDD, the pause time, the first edge's delay after a P0 rise (y0), the slide a sample
(grid) and the number of samples. Reads part.txt (time, v(P0)), takes the ring's period from its
last rising edges, and writes fref.raw: the pulse's delay (td), width (pw) and period (per) for FREF
edges at P0 rise + y0 + n*grid two ring periods apart, high for one period, and the time after the
last sample's read (tend).
"""
import pathlib
import sys

import numpy as np

EDGES = 6           # rising edges of P0 averaged for the period
LEAD = 1e-9         # the first sample's P0 edge comes at least this long after the pause
RAMP = 50e-12       # FREF's 10-90% edge, as the pulse source gives it


def rising(t, v, level):
    s = v - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def place(t, p0, vdd, t_pause, y0, grid, count):
    edges = rising(t, p0, vdd / 2)
    if len(edges) < EDGES + 1:
        raise SystemExit(f"tdc_place: {len(edges)} P0 edges before the pause")
    last = edges[-(EDGES + 1):]
    period = float(np.polyfit(np.arange(len(last)), last, 1)[0])
    if not 0.2e-9 < period < 5e-9:
        raise SystemExit(f"tdc_place: P0's period reads {period * 1e12:.1f} ps")
    k = int(np.ceil((t_pause + LEAD - last[-1]) / period))
    t_edge = last[-1] + k * period
    per = 2 * period + grid
    td = t_edge + y0 - RAMP / 2
    return {"td": td, "pw": period - RAMP, "per": per, "tend": td + (count - 1) * per + 1.5 * period + RAMP,
            "period": period}


def write_raw(path, values):
    names = list(values)
    head = ("Title: fref placement\nDate: -\nPlotname: fref placement\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: 1\nVariables:\n")
    head += "".join(f"\t{i}\t{n}\tnotype\n" for i, n in enumerate(names))
    body = "Values:\n 0" + "".join(f"\t{values[n]:.9e}\n" for n in names)
    pathlib.Path(path).write_text(head + body)


def main():
    if len(sys.argv) != 6:
        raise SystemExit("usage: tdc_place.py VDD T_PAUSE Y0 GRID COUNT")
    vdd, t_pause, y0, grid = (float(x) for x in sys.argv[1:5])
    count = int(sys.argv[5])
    a = np.loadtxt("part.txt", ndmin=2)
    if a.shape[1] != 2 or a.shape[0] < 10:
        raise SystemExit(f"tdc_place: part.txt holds {a.shape}, not time and P0")
    write_raw("fref.raw", place(a[:, 0], a[:, 1], vdd, t_pause, y0, grid, count))


if __name__ == "__main__":
    main()
