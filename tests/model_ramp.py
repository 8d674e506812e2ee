#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# model_ramp.py  tests of the drift reads and the ramp record
# ------------------------------------------------------------------------------------------------
"""Known answers for measure.drift_coefficients() and run_model.ramp_plan() and ramp_figures(),
each tight enough to catch a factor of 2 or a swapped sign, with both orders of the reads, and
missing or garbled inputs, which must fail. Prints one line a case and 'N passed, N failed';
exits non-zero on a failure not listed in KNOWN_MISSES."""
import contextlib
import io
import math
import pathlib
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/model"))
sys.path.insert(0, str(ROOT / "model"))
import measure    # noqa: E402
import run_model  # noqa: E402
import harness  # noqa: E402

KNOWN_MISSES = set()
CASES = []
F0 = 800e6


def case(fn):
    CASES.append(fn)
    return fn


def fails(fn, *args):
    try:
        with contextlib.redirect_stdout(io.StringIO()):
            fn(*args)
    except SystemExit:
        return True
    return False


def reads(temp, vdd, f, lsb=None):
    """The drift decks' reads of a ring running at f(T, V) (and with LSB lsb(T) where given)."""
    out = {}
    for name, (t, v, codes) in measure.drift_points(temp, vdd).items():
        out[name] = {"temp": t, "vdda": v, "f": f(t, v)}
        if lsb and len(codes) > 1:
            out[name]["lsb"] = lsb(t)
    return out


# ---------------------------------------------------------------- drift reads

@case
def linear_ring_gives_its_coefficients():
    kt, kv = 3e-3, 0.9
    d = measure.drift_coefficients(reads(27.0, 1.8, lambda t, v: F0 * (1 + kt * (t - 27) + kv * (v - 1.8))),
                                   27.0, 1.8)
    return (abs(d["kt_per_k"] / kt - 1) < 1e-9 and abs(d["kv_per_v"] / kv - 1) < 1e-9
            and abs(d["dfdt_hz_per_k"] - 2.4e6) < 1 and abs(d["dfdt_ppm_per_k"] - 3000) < 1e-6
            and abs(d["dfdv_hz_per_v"] - 720e6) < 1 and abs(d["dfdv_ppm_per_mv"] - 900) < 1e-6
            and abs(d["lin_err_cold_pct"]) < 1e-9 and abs(d["lin_err_hot_pct"]) < 1e-9
            and abs(d["vdda_bend_5pct"]) < 1e-6)


@case
def signs_and_second_temperature_below():
    # at 125 C the second read is at 115 C, below the corner; a ring slowing when hot and at high VDDA
    kt, kv = -1e-3, -0.2
    r = reads(125.0, 1.71, lambda t, v: F0 * (1 + kt * (t - 125) + kv * (v - 1.71)))
    d = measure.drift_coefficients(r, 125.0, 1.71)
    return (r["temp"]["temp"] == 115.0 and "hot" not in r and abs(d["kt_per_k"] / kt - 1) < 1e-9
            and abs(d["kv_per_v"] / kv - 1) < 1e-9 and d["dfdt_hz_per_k"] < 0 and d["dfdv_ppm_per_mv"] < 0)


@case
def bent_ring_reads_its_linear_error():
    # f = F0 (1 + a dT + c dT^2): the 10 C chord gives a + 10 c, so at the hot end (+98 C) the
    # linear form is off by c (98^2 - 980) against 1 + (a + 10 c) 98
    a, c = 3e-3, -5e-6
    d = measure.drift_coefficients(reads(27.0, 1.8, lambda t, v: F0 * (1 + a * (t - 27) + c * (t - 27) ** 2)),
                                   27.0, 1.8)
    want = ((1 + a * 98 + c * 98 ** 2) / (1 + (a + 10 * c) * 98) - 1) * 100
    return abs(d["lin_err_hot_pct"] - want) < 1e-9 and want < -1.0


@case
def vdda_bend_from_three_reads():
    d = measure.drift_coefficients(reads(27.0, 1.8, lambda t, v: F0 * (1 + 0.5 * (v - 1.8) - 2.0 * (v - 1.8) ** 2)),
                                   27.0, 1.8)
    # square term at +-5%: -2 (0.09)^2 = -1.62%
    return abs(d["vdda_bend_5pct"] + 1.62) < 1e-6 and abs(d["kv_per_v"] - 0.5) < 1e-9


@case
def table_speed_and_span():
    kt = 3e-3
    r = reads(27.0, 1.8, lambda t, v: F0 * (1 + kt * (t - 27)),
              lsb=lambda t: 0.34e6 * (1 + kt * (t - 27)) * (1 + 1e-3 * (t - 27)))
    d = measure.drift_coefficients(r, 27.0, 1.8)
    tab = d["table"]
    span_hot = 1 + 1e-3 * 98
    return (tab["temp"] == [-40.0, 27.0, 37.0, 125.0] and tab["speed"][1] == 1.0 and tab["span"][1] == 1.0
            and abs(tab["speed"][3] - (1 + kt * 98)) < 1e-12 and abs(tab["span"][3] - span_hot) < 1e-12
            and abs(d["lsb_scale_hot"] - span_hot) < 1e-12 and abs(d["lsb_scale_cold"] - (1 - 0.067)) < 1e-12
            and abs(tab["span"][2] - (1 + (span_hot - 1) * 10 / 98)) < 1e-12)


@case
def missing_or_bad_reads_fail():
    good = reads(27.0, 1.8, lambda t, v: F0 * (1 + 3e-3 * (t - 27)))
    out = []
    for drop in ("base", "temp", "vdda_lo"):
        out.append(fails(measure.drift_coefficients, {k: v for k, v in good.items() if k != drop}, 27.0, 1.8))
    zero = {k: dict(v) for k, v in good.items()}
    zero["hot"]["f"] = 0.0
    out.append(fails(measure.drift_coefficients, zero, 27.0, 1.8))
    out.append(fails(measure.drift_coefficients, good, 37.0, 1.8))
    return all(out) and not fails(measure.drift_coefficients, good, 27.0, 1.8)


# ---------------------------------------------------------------- ramp plan and record

@case
def ramp_plan_pairs_vdda_with_temperature():
    plan = {r["name"]: r for r in run_model.ramp_plan({"t_corner": 27.0, "vdda": 1.8, "kt_per_k": 3e-3,
                                                       "kv_per_v": 0.9})}
    swapped = {r["name"]: r for r in run_model.ramp_plan({"t_corner": 27.0, "vdda": 1.8, "kt_per_k": 3e-3,
                                                          "kv_per_v": -0.9})}
    hot_corner = {r["name"]: r for r in run_model.ramp_plan({"t_corner": 125.0, "vdda": 1.71, "kt_per_k": 3e-3,
                                                             "kv_per_v": 0.9})}
    return (abs(plan["cold"]["vdda_end"] - 1.71) < 1e-12 and abs(plan["hot"]["vdda_end"] - 1.89) < 1e-12
            and abs(swapped["cold"]["vdda_end"] - 1.89) < 1e-12
            and plan["cold"]["temp_cycles"] == 40606 and plan["hot"]["temp_cycles"] == 59394
            and plan["cold"]["vdda_cycles"] == 50000
            and hot_corner["hot"]["temp_cycles"] == 0 and hot_corner["cold"]["temp_cycles"] == 100000
            and hot_corner["hot"]["vdda_end"] == 1.89 and hot_corner["hot"]["vdda_cycles"] == 100000
            and hot_corner["cold"]["vdda_end"] == 1.71 and hot_corner["cold"]["vdda_cycles"] == 0)


def record(path, phi, lock, temp=None):
    n = len(phi)
    temp = np.linspace(27, -40, n) if temp is None else temp
    with open(path, "w") as fp:
        fp.write("# CKR cycle, temperature (C), VDDA (V), phi_e (sixths x 256), LOCK, state, BAND, FINE\n")
        for i in range(n):
            fp.write(f"{i + 1} {temp[i]:.4f} 1.80000 {phi[i]} {lock[i]} 5 20 {100 + i % 7}\n")


@case
def ramp_record_held():
    with tempfile.TemporaryDirectory() as d:
        path = pathlib.Path(d) / "ramp.txt"
        phi = [0] * 50
        phi[10], phi[30] = -700, 500
        record(path, phi, [1] * 50)
        a = run_model.ramp_figures(path)
        phi[10], phi[30] = 500, -700
        record(path, phi, [1] * 50)
        b = run_model.ramp_figures(path)
    return (a["locked"] == 1 and abs(a["phase_ui"] - 700 / 1536) < 1e-12 and a["phase_held_ui"] == a["phase_ui"]
            and math.isnan(a["lost_c"]) and b["phase_ui"] == a["phase_ui"] and a["fine_min"] == 100
            and a["fine_max"] == 106)


@case
def ramp_record_lost():
    with tempfile.TemporaryDirectory() as d:
        path = pathlib.Path(d) / "ramp.txt"
        phi = [100] * 40
        phi[5], phi[25] = -300, 32000
        lock = [1] * 20 + [0] * 10 + [1] * 10
        temp = np.linspace(27, -40, 40)
        record(path, phi, lock, temp)
        a = run_model.ramp_figures(path)
    return (a["locked"] == 0 and abs(a["phase_ui"] - 32000 / 1536) < 1e-12
            and abs(a["phase_held_ui"] - 300 / 1536) < 1e-12 and abs(a["lost_c"] - round(temp[20], 4)) < 1e-9)


@case
def missing_and_garbled_records_fail():
    with tempfile.TemporaryDirectory() as d:
        d = pathlib.Path(d)
        missing = fails(run_model.ramp_figures, d / "none.txt")
        (d / "text.txt").write_text("1 27.0 1.8 0 1 5 20 oops\n2 27.0 1.8 0 1 5 20 100\n")
        garbled = fails(run_model.ramp_figures, d / "text.txt")
        (d / "short.txt").write_text("1 27.0 1.8 0 1 5 20\n2 27.0 1.8 0 1 5 20\n")
        columns = fails(run_model.ramp_figures, d / "short.txt")
        (d / "lock.txt").write_text("1 27.0 1.8 0 1 5 20 100\n2 27.0 1.8 0 2 5 20 100\n")
        lock = fails(run_model.ramp_figures, d / "lock.txt")
        (d / "gap.txt").write_text("1 27.0 1.8 0 1 5 20 100\n3 27.0 1.8 0 1 5 20 100\n")
        gap = fails(run_model.ramp_figures, d / "gap.txt")
    return missing and garbled and columns and lock and gap


def main():
    harness.run(CASES, "drift and ramp", KNOWN_MISSES)


if __name__ == "__main__":
    main()
