#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# tdc_measure.py  tests of the model bench's TDC measurement
# ------------------------------------------------------------------------------------------------
"""Known answers for benches/model/measure.py's tdc_analysis() and tdc_summary() and for
tdc_place.py: synthetic sweeps whose line crossings, sense delays and sampler boundary are set,
tight enough to catch a factor of 2, a swapped edge or a swapped sign, and missing or garbled
inputs, which must fail. Prints one line a case and 'N passed, N failed'; exits non-zero on a
failure not listed in KNOWN_MISSES."""
import pathlib
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/model"))
sys.path.insert(0, str(ROOT / "benches/loop"))
sys.path.insert(0, str(ROOT / "tests"))
import measure  # noqa: E402
import tdc_place  # noqa: E402
import harness  # noqa: E402
from harness import fails  # noqa: E402

KNOWN_MISSES = set()
CASES = []
VDD = 1.8
PERIOD = 1.25e-9
SLOPE = VDD / 60e-12            # line nodes: 60 ps from rail to rail
DT = 1e-12

# a short sweep: 30 samples from -150 ps, 10 ps apart
measure.TDC_COUNT, measure.TDC_Y0, measure.TDC_GRID = 30, -150e-12, 10e-12


def case(fn):
    CASES.append(fn)
    return fn


def wave(t, rise, period=PERIOD):
    """A node that crosses mid-swing rising at rise (+ n periods) and falling half a period later."""
    phi = np.mod(t - rise, period)
    tri = np.where(phi < period / 2, period / 4 - np.abs(phi - period / 4),
                   -(period / 4 - np.abs(phi - 3 * period / 4)))
    return np.clip(VDD / 2 + SLOPE * tri, 0.0, VDD)


def analysis(t, w):
    """tdc_analysis, with its refusal raised as an error, which the harness counts as a failure."""
    try:
        return measure.tdc_analysis(t, w, VDD)
    except SystemExit as e:
        raise RuntimeError(str(e)) from None


def pulses(t, starts, width):
    v = np.zeros_like(t)
    for s in starts:
        v[(t >= s) & (t < s + width)] = VDD
    return v


def sweep(stage=31.5e-12, lag=0.0, sense=(100e-12,) * 4, boundary=-25e-12, count=None, grid=None):
    """A sweep on the synthetic TDC: stage i of line A crosses mid-swing i*stage after CKVP (lag
    later on line A's even stages), line B's i*stage. Returns the waves and the taps' thresholds
    in FREFD - CKVP that the crossings and sense delays set."""
    count = count or measure.TDC_COUNT
    t0 = 5e-9
    ckvp = [t0 + n * PERIOD for n in range(2 * count + 4)]
    t = np.arange(0, ckvp[-1] + PERIOD, DT)
    w = {"v(P0)": wave(t, t0 - 100e-12), "v(CKVP)": wave(t, t0)}
    rise = {}
    for i in range(18):
        ta = i * stage + (lag if i % 2 == 0 else 0.0)
        tb = i * stage
        # line A rises at even stages and falls at odd ones, line B the other way; a falling
        # node's rise is half a period after its fall
        rise[f"xtdc.a{i}"] = t0 + ta + (0 if i % 2 == 0 else PERIOD / 2)
        rise[f"xtdc.b{i}"] = t0 + tb + (PERIOD / 2 if i % 2 == 0 else 0)
    for name, r in rise.items():
        w[f"v({name})"] = wave(t, r)
    cross = []
    for k in range(32):
        d_node, db_node = measure.tdc_pair(k)
        up = rise[d_node] - t0
        down = rise[db_node] - t0 - PERIOD / 2
        cross.append((up + down) / 2)
    cross = np.array(cross)
    taps = cross - np.array([sense[k % 4] for k in range(32)])
    frefd, therm, bins = [], [[] for _ in range(32)], [[] for _ in range(3)]
    for n in range(count):
        y = measure.TDC_Y0 + n * (grid or measure.TDC_GRID) + 0.3e-12
        tf = ckvp[2 * n + 1] + y
        frefd.append(tf)
        for k in range(32):
            if y > taps[k]:
                therm[k].append(tf)
        b = 0 if y > boundary else 5
        for j in range(3):
            if (b >> j) & 1:
                bins[j].append(tf)
    w["v(FREFD)"] = pulses(t, frefd, PERIOD)
    for k in range(32):
        w[f"v(THERM{k})"] = pulses(t, therm[k], PERIOD)
    for j in range(3):
        w[f"v(BIN{j})"] = pulses(t, bins[j], PERIOD)
    return t, w, taps


@case
def uniform_line_known_taps():
    t, w, taps = sweep()
    a = analysis(t, w)
    s = measure.tdc_summary(a)
    f = s["figs"]
    # crossings 15.75 ps apart (FA at i*31.5, FB half a stage later), sense 100 ps: taps from
    # -100 ps, each class 63 ps apart, so the 10 ps grid meets its four or five taps at phases
    # that place the class's sense delay within ~1.5 ps; the boundary at -25 ps lies between two
    # samples
    return (np.max(np.abs(a["taps"] - taps)) < 2e-12 and abs(f["tdc_step_ps"] - 15.75) < 0.2
            and f["tdc_dnl_max_lsb"] < 0.25 and abs(f["tdc_boundary_ps"] + 25) < 5.1
            and abs(f["tdc_ofs_taps"] - (f["tdc_boundary_ps"] + 100) / 15.75) < 0.15)


@case
def sense_delay_by_class():
    sense = (100e-12, 112e-12, 100e-12, 112e-12)      # FB taps resolve 12 ps later
    t, w, taps = sweep(sense=sense)
    a = analysis(t, w)
    widths = measure.tdc_summary(a)["widths"]
    # code 2j+1 (FA to FB) is 15.75 - 12 ps wide, code 2j+2 (FB to FA) 15.75 + 12 ps
    return (np.max(np.abs(a["taps"] - taps)) < 2e-12 and abs(widths[0] - 3.75 / 15.75) < 0.25
            and abs(widths[1] - 27.75 / 15.75) < 0.25
            and all(abs(s - x) < 2e-12 for s, x in zip(a["sense"], sense)))


@case
def lagging_line_four_classes():
    t, w, taps = sweep(lag=10e-12)
    a = analysis(t, w)
    widths = np.diff(a["taps"])
    want = np.diff(taps)
    # line A 10 ps late at even stages: FA_0 at 5, FB_0 20.75, FA_1 31.5, FB_1 47.25, FA_2 68 ps
    return (np.max(np.abs(widths - want)) < 3e-12 and abs(want[1] - 10.75e-12) < 1e-15
            and abs(want[3] - 20.75e-12) < 1e-15)


@case
def offset_sign_in_the_samplers_frame():
    # the boundary 60 ps later moves the first tap 60/15.75 steps earlier in the sampler's frame
    early = measure.tdc_summary(analysis(*sweep(boundary=-85e-12)[:2]))["figs"]
    late = measure.tdc_summary(analysis(*sweep(boundary=-25e-12)[:2]))["figs"]
    return abs((late["tdc_ofs_taps"] - early["tdc_ofs_taps"]) - 60 / 15.75) < 0.05


@case
def model_taps_a_step_apart_from_offset():
    s = measure.tdc_summary(analysis(*sweep()[:2]))
    p, f = s["params"], s["figs"]
    taps = np.array(p["tap_ps"])
    # TAP_PS[k] - OFFSET_PS is the threshold from the boundary; TAP_PS[k] about (k + 1) steps
    return (abs(taps[0] - p["step_ps"]) < 2 and abs(taps[31] - 32 * p["step_ps"]) < 2
            and abs((taps[0] - p["offset_ps"]) - (-100 - f["tdc_boundary_ps"])) < 2)


@case
def place_reads_the_period_and_phase():
    t = np.arange(0, 20e-9, DT)
    p0 = wave(t, 0.3e-9, 1.3e-9)
    r = tdc_place.place(t, p0, VDD, 16e-9, -180e-12, 10e-12, 56)
    # P0 rises at 0.3 + n 1.3 ns: the first after 17 ns is 17.2 ns
    return (abs(r["period"] - 1.3e-9) < 1e-14 and abs(r["per"] - 2.61e-9) < 1e-14
            and abs(r["td"] - (17.2e-9 - 180e-12 - 25e-12)) < 1e-13 and abs(r["pw"] - 1.25e-9) < 1e-14)


@case
def missing_and_garbled_inputs_fail():
    t, w, _ = sweep()
    late = dict(w)
    late["v(THERM0)"] = np.full_like(t, VDD)                          # tap 0 never steps
    flat = dict(w)
    flat["v(xtdc.a3)"] = np.full_like(t, VDD + 0.2)                   # pairs that never cross
    nobin = dict(w)
    nobin["v(BIN0)"] = np.zeros_like(t)
    nobin["v(BIN2)"] = np.zeros_like(t)                               # sixth 5 never read
    short = t < t[-1] / 3                                             # most samples cut off
    t_fast, w_fast, _ = sweep(grid=40e-12)                            # the period misread at the pause
    with tempfile.TemporaryDirectory() as d:
        (pathlib.Path(d) / "part.txt").write_text("0 0\n1e-9 1.8\n")
        few_edges = fails(tdc_place.place, np.array([0.0, 1e-9]), np.array([0.0, 1.8]), VDD, 16e-9,
                          -180e-12, 10e-12, 56)
    return (fails(measure.tdc_analysis, t, late, VDD) and fails(measure.tdc_analysis, t, flat, VDD)
            and fails(measure.tdc_analysis, t, nobin, VDD)
            and fails(measure.tdc_analysis, t_fast, w_fast, VDD)
            and fails(measure.tdc_analysis, t[short], {k: v[short] for k, v in w.items()}, VDD)
            and few_edges)


def main():
    harness.run(CASES, "TDC measurement", KNOWN_MISSES)


if __name__ == "__main__":
    main()
