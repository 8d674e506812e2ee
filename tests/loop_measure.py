#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# loop_measure.py  tests of the loop bench's own measurements
# ------------------------------------------------------------------------------------------------
"""Signals with known answers for the measurements in benches/loop/loop.py, each tight enough to
catch a factor of 2, a swapped edge or a swapped sign, and missing or garbled inputs, which must
fail. Prints one line a case and 'N passed, N failed'; exits non-zero on a failure not listed in
KNOWN_MISSES."""
import math
import pathlib
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches/loop"))
import loop  # noqa: E402
import harness  # noqa: E402
from harness import fails  # noqa: E402

KNOWN_MISSES = set()
CASES = []


def case(fn):
    CASES.append(fn)
    return fn



def ring(f, t_end=200e-9, dt=2e-12, lo=0.08, hi=1.69, phase=0.0):
    """A ring node's waveform between lo and hi at frequency f (function of t allowed)."""
    t = np.arange(0, t_end, dt)
    if callable(f):
        ph = np.cumsum([f(x) for x in t]) * dt
    else:
        ph = f * t
    return t, lo + (hi - lo) * (0.5 - 0.5 * np.cos(2 * math.pi * (ph + phase)))


@case
def ring_edges_at_mid_swing():
    t, v = ring(800e6)
    e = loop.ring_edges(t, v)
    period = np.mean(np.diff(e))
    # rising mid-swing crossings of 0.5 - 0.5 cos: phase 1/4 of each period
    return abs(period - 1.25e-9) < 1e-13 and abs(e[0] - 0.25 * 1.25e-9) < 2e-12


@case
def ring_edges_ignore_a_kick():
    t, v = ring(800e6, t_end=50e-9)
    # a kick that takes the falling node back over the middle and down again, once a period
    period = 1.25e-9
    ph = (t % period) / period
    bump = np.where((ph > 0.80) & (ph < 0.86), 0.6, 0.0)
    e_clean = loop.ring_edges(t, v)
    e_kick = loop.ring_edges(t, v + bump)
    return len(e_kick) == len(e_clean) and np.max(np.abs(e_kick - e_clean)) < 5e-12


@case
def drift_sign_and_size():
    f_ref, fcw = 100e6, 8
    ok = True
    for err in (+0.5e6, -0.3e6):
        t, v = ring(fcw * f_ref + err, t_end=120e-9)
        e = loop.ring_edges(t, v)
        fref = [10e-9 + k / f_ref for k in range(10)]
        d = loop.drift(e, fref, fcw)
        ok &= abs(d - err / f_ref) < 2e-4      # 0.005 UI a cycle for 0.5 MHz, sign of the error
    return ok


@case
def deck_code_recovers_lock_code():
    lsb, target, dither_lsb = 0.3e6, 800e6, 0.9
    code_lock = 150.37

    rows, codes = [], [148, 152, 149, 151, 150, 153]
    t_rows = [15e-9 + 10e-9 * k for k in range(len(codes))]
    for k, (tr, c) in enumerate(zip(t_rows, codes)):
        rows.append(dict(t=tr, fine=c, dither=k % 2))

    def f(x):
        i = int(np.searchsorted(t_rows, x))
        i = min(i, len(rows) - 1)
        c = rows[i]["fine"] + dither_lsb * rows[i]["dither"]
        return target + (c - code_lock) * lsb
    t, v = ring(f, t_end=70e-9, dt=1e-12)
    e = loop.ring_edges(t, v)
    code, rms = loop.deck_code(rows, e, dither_lsb, lsb, target, 16e-9, 64e-9)
    return abs(code - code_lock) < 0.05 and rms < 0.01


@case
def phase_errors_take_the_row_three_on():
    rows = [dict(t=12e-9 + 10e-9 * k, phi=0.01 * k) for k in range(10)]
    fref = [10e-9 + 10e-9 * k for k in range(10)]
    p = loop.phase_errors(rows, fref)
    return abs(p[0] - 0.03) < 1e-12 and abs(p[5] - 0.08) < 1e-12 and p[7] is None


@case
def settle_index_both_orders():
    inside, outside = 0.03, 0.2
    a = [0.0, outside, outside, inside, inside, inside]
    b = [0.0, inside, inside, outside, inside, inside]
    return loop.settle_index(a, 1) == 3 and loop.settle_index(b, 1) == 4 and \
        loop.settle_index([outside, -outside], 0) == 2


@case
def spur_of_known_modulation():
    f_v, f_ref, beta = 400e6, 100e6, 0.02
    k = np.arange(4000)
    t0 = k / f_v
    tc = t0 + beta / (2 * math.pi * f_v) * np.sin(2 * math.pi * f_ref * t0)
    dbc, f = loop.spur_dbc(tc, f_ref)
    return abs(dbc - 20 * math.log10(beta / 2)) < 0.5 and abs(f - f_v) < 1e3


@case
def pull_fit_slope_and_sign():
    f_ref, fcw, amp = 100e6, 8, 0.4e6
    theta, th = [], 0.3
    for _ in range(30):
        theta.append(th)
        land = th % 1.0
        th += (fcw * f_ref - 4e6 + amp * math.sin(2 * math.pi * land)) / f_ref
    figs, curve = loop.pull_fit(theta, fcw)
    slope = 2 * math.pi * amp / 1e6
    return abs(figs["pull_slope_mhz_per_ui"] - slope) < 0.1 * slope and \
        abs(figs["pull_swing_mhz"] - 2 * amp / 1e6) < 0.1 and abs(figs["pull_mean_mhz"] - 796) < 0.05


@case
def pull_fit_refuses_a_short_slide():
    theta = [0.3 + 8 * k + 0.01 * k for k in range(20)]
    return fails(loop.pull_fit, theta, 8)


@case
def count_check_finds_a_wrong_count():
    vdd, f_v = 1.8, 800e6
    t = np.arange(0, 100e-9, 5e-12)
    ckvd = vdd * (np.sin(2 * math.pi * f_v * t) > 0)
    ckr = vdd * (((t - 12.3e-9) % 10e-9) < 5e-9) * (t > 12.3e-9)
    t_ckr = [12.3e-9 + 10e-9 * k for k in range(9)]
    rows, rv = [], 0
    for tr in t_ckr:
        rows.append(dict(t=tr + loop.CKR_DELAY, state=5, rv=rv))
        rv = (rv + 8) % 64
    good = loop.count_check(rows, t, ckvd, ckr, vdd, loop.CKR_DELAY)
    unmatched = loop.count_check(rows, t, ckvd, ckr, vdd, 0.0)
    rows[5]["rv"] = (rows[5]["rv"] + 1) % 64
    bad = loop.count_check(rows, t, ckvd, ckr, vdd, loop.CKR_DELAY)
    return good[0] >= 5 and good[1] == 0 and unmatched[0] == 0 and bad[1] == 2


@case
def logic_params_checked_against_the_log():
    asked = {"FCW_RST": 8, "INV_N6": 28, "TDC_OFS": 1394, "ALPHA": 672, "RHO": 147}
    with tempfile.TemporaryDirectory() as d:
        d = pathlib.Path(d)
        head = "# time_ps state band fine dither sel bin binl code phi_e lock rv\n"
        (d / loop.LOG_NAME).write_text(head + "# logic FCW_RST 8 INV_N6 28 TDC_OFS 1394 ALPHA 672 RHO 147\n")
        good = not fails(loop.check_logic_params, d, asked)
        (d / loop.LOG_NAME).write_text(head + "# logic FCW_RST 8 INV_N6 22 TDC_OFS 1351 ALPHA 1318 RHO 497\n")
        defaults = fails(loop.check_logic_params, d, asked)
        (d / loop.LOG_NAME).write_text(head)
        unreported = fails(loop.check_logic_params, d, asked)
    return good and defaults and unreported


def pulses(t, rises, width, vdd):
    """A digital signal with 10 ps ramps rising at each of rises and high for width."""
    v = np.zeros_like(t)
    for r in rises:
        v = np.maximum(v, np.clip((t - r) / 10e-12 + 0.5, 0, 1) * np.clip((r + width - t) / 10e-12 + 0.5, 0, 1))
    return v * vdd


@case
def fref_phase_from_frefd_and_ckvp():
    # taps 20 ps apart, the first 120 ps before the boundary at -90 ps (FREFD - CKVP): FREFD 50 ps
    # after the boundary is 1/12 - 50/1250 = +0.0433 UI of phase error at SEL 0, code 9; at SEL 1
    # the same delay is a sixth further on
    vdd, t_v = 1.8, 1.25e-9
    tdc = {"tap_ps": [30.0 + 20.0 * k for k in range(32)], "offset_ps": 150.0, "boundary_ps": -90.0}
    t = np.arange(0, 20e-9, 1e-12)
    ckvp = pulses(t, [2e-9 + n * t_v for n in range(14)], t_v / 2, vdd)
    t_fref = 9.0e-9
    frefd = pulses(t, [2e-9 + 6 * t_v - 40e-12], 1e-9, vdd)   # FREFD 400 ps after FREF
    phi0, y, read = loop.fref_phase(t, frefd, ckvp, vdd, t_fref, tdc, 0, 9, t_v)
    phi1, _, _ = loop.fref_phase(t, frefd, ckvp, vdd, t_fref, tdc, 1, 9, t_v)
    ok = (abs(phi0 - (1 / 12 - 50 / 1250)) < 2e-4 and abs(y + 40e-12) < 0.5e-12 and read == 9
          and abs(phi1 - (phi0 - 1 / 6)) < 1e-9)
    wrong_code = fails(loop.fref_phase, t, frefd, ckvp, vdd, t_fref, tdc, 0, 12, t_v)
    no_frefd = fails(loop.fref_phase, t, frefd * 0, ckvp, vdd, t_fref, tdc, 0, 9, t_v)
    return ok and wrong_code and no_frefd


@case
def missing_and_garbled_inputs_fail():
    with tempfile.TemporaryDirectory() as d:
        d = pathlib.Path(d)
        missing = fails(loop.read_monitor, d)
        (d / loop.LOG_NAME).write_text("# header\n1000 5 19 180 0 1 1 1 12 oops 0 8\n")
        garbled = fails(loop.read_monitor, d)
        (d / "out.txt").write_text("0 1\n1 2\n")
        short_wave = fails(loop.read_wave, d, 2)
    return missing and garbled and short_wave and fails(loop.deck_code, [dict(t=1e-9, fine=1, dither=0)],
                                                        np.array([1e-9, 2e-9]), 0, 1, 1, 0, 1)


def main():
    harness.run(CASES, "measurements", KNOWN_MISSES)


if __name__ == "__main__":
    main()
