#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# budget.py  loop transfer and jitter budget by noise source
# ------------------------------------------------------------------------------------------------
"""The loop's linear transfer in z at f_R from the calibrated gains and the true plant, and the
400 MHz output's phase noise by source, each through its own transfer:

  theta_V(1 - z^-1) = T_R K z^-1 ((1 - d) + d z^-1) y  +  T_R S z^-1 (theta_V - theta_R)
  y = (alpha/256 z^-Lp + rho/4096 z^-Li / (1 - z^-1)) 6 g (theta_R - theta_V)
  H = G / (1 + G), G = A / (1 - z^-1)^2

theta in UI of the DCO at FREF's edges, y in fine LSBs, K the LSB at the lock code (Hz), g the
TDC's true N6 against the logic's 1024/inv_n6, d the share of T_R before a new code acts, S the
reference pull's slope (Hz per UI of landing phase). Sources referred to time at the DCO (s^2/Hz,
one-sided); the output divides by two, so its jitter in seconds is the DCO's.

  DCO    2 (a2/f^2 + a3/f^3) / (2 pi f0)^2                        |1 - H|^2
  fine   2 (q K)^2/12 T_R^3 sinc^4(f T_R) / f_V^2  (q: DITHER unit)   |1 - H|^2
  TDC    2 (step^2/12) T_R, white to f_R/2                          |H|^2
         (dithered by the DCO's own wander and the fine step's sigma-delta; R10's undithered
         bound, the whole step^2/12 in band, is printed as budget_tdc_limit_ps)
  FREF   2 sigma^2 / f_R                                           |H|^2
"""
import argparse
import io
import json
import math
import sys

import numpy as np
from numpy.polynomial import polynomial as poly

# ------------------------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------------------------
F_LO         = 10e3        # jitter band, Hz
F_HI         = 50e6
FREF_RMS     = 0.35e-12    # clean 100 MHz reference, white phase, per edge
OUT_DIVIDE   = 2           # 400 MHz output = DCO / 2
CKR_LAG_UI   = 1.5         # FREFD to the retimer's chosen CKV edge, 1..2 T_V
DCO_STYLES   = {"ring_thermal": "C0:", "ring_flicker": "C0--", "bias": "C0-."}
NOTE = ("note: these figures are estimates from simulated sensitivities: ngspice has no periodic "
        "noise analysis and its devices are silent in transient")


class InputError(Exception):
    pass


def require(ok, text):
    if not ok:
        raise InputError(text)


def figure(name, value):
    print(f"{name} = {value:.4g}")


# ------------------------------------------------------------------------------------------------
# Loop inputs
# ------------------------------------------------------------------------------------------------
# gains.json may carry the registers as read or, with a "units" entry, converted to these units
CONVERTED = {"alpha":  ("fine LSB a sixth", 256),
             "rho":    ("fine LSB a sixth a cycle", 4096),
             "inv_n6": ("1/N6 (taps^-1)", 1024)}


def register(gains, key, low, high):
    """A register of the RTL as an integer in its own fixed-point units."""
    value = gains.get(key)
    require(value is not None, f"gains: {key} missing")
    unit = (gains.get("units") or {}).get(key)
    if unit is not None and key in CONVERTED:
        require(unit == CONVERTED[key][0], f"gains: {key} in unknown units '{unit}'")
        value = round(float(value) * CONVERTED[key][1], 2)
    require(float(value) == int(value), f"gains: {key} = {value} is not a register value")
    require(low <= int(value) <= high, f"gains: {key} = {value} out of {low}..{high}")
    return int(value)


def loop_inputs(params, gains, missing):
    """Plant and filter in the units of the equations above. An input with a stated stand-in is
    listed in missing, and the run then exits non-zero after its figures."""
    loop = {}
    f_ref = float(params.get("f_ref_hz", 0))
    fcw = params.get("fcw")
    require(90e6 <= f_ref <= 110e6, f"params: f_ref_hz = {f_ref} out of 90..110 MHz")
    require(fcw in (6, 7, 8), f"params: fcw = {fcw} not 6, 7 or 8")
    loop["t_ref"] = 1.0 / f_ref
    loop["f_v"] = fcw * f_ref

    # filter registers
    loop["alpha"] = register(gains, "alpha", 1, 4095) / 256.0       # LSB per sixth
    loop["rho"] = register(gains, "rho", 1, 1023) / 4096.0           # LSB per sixth per cycle
    inv_n6 = register(gains, "inv_n6", 16, 256)                      # 1024/N6_hat
    loop["lat_p"] = register(gains, "latency_prop", 1, 12)
    loop["lat_i"] = register(gains, "latency_int", 1, 12)

    # true plant
    k_hz = float(gains.get("k_true_hz") or 0)
    n6 = float(gains.get("n6_true") or 0)
    require(1e3 <= k_hz <= 5e6, f"gains: k_true_hz = {k_hz} out of 1 kHz..5 MHz")
    require(2 <= n6 <= 64, f"gains: n6_true = {n6} out of 2..64 taps")
    loop["k_hz"] = k_hz
    loop["g_tdc"] = n6 * inv_n6 / 1024.0

    # TDC step against the true N6
    tdc = params.get("tdc") or {}
    step = float(tdc.get("step_ps") or 0)
    require(1 <= step <= 100, f"params: tdc.step_ps = {step} out of 1..100")
    loop["step_s"] = step * 1e-12
    n6_step = 1e12 / (6 * loop["f_v"] * step)
    if abs(n6_step / n6 - 1) > 0.05:
        print(f"note: n6_true {n6:.2f} differs from T_V/6/step {n6_step:.2f} by more than 5%")

    # share of T_R before a new code acts
    delays = params.get("delays") or {}
    t_v = 1.0 / loop["f_v"]
    if all(delays.get(k) is not None for k in ("frefd_ps", "ckr_ps", "code_ps")):
        late = (delays["frefd_ps"] + delays["ckr_ps"] + delays["code_ps"]) * 1e-12 + CKR_LAG_UI * t_v
        require(0 <= late < loop["t_ref"], f"params: delays add to {late * 1e12:.0f} ps, not within T_R")
    else:
        missing.append("delays (taken as 0.25 T_R)")
        late = 0.25 * loop["t_ref"]
    loop["d"] = late / loop["t_ref"]

    # DITHER unit
    dither = (params.get("dco") or {}).get("dither_lsb")
    if dither is None:
        missing.append("dco.dither_lsb (taken as 1 LSB)")
        dither = 1.0
    require(0 < dither <= 4, f"params: dco.dither_lsb = {dither} out of 0..4")
    loop["dither_lsb"] = float(dither)

    # reference pull, slope over the landing phase
    pull = params.get("pull") or {}
    if not pull.get("cos_mhz") or not pull.get("sin_mhz"):
        missing.append("pull (taken as none)")
        loop["pull"] = np.zeros(2)
    else:
        require(len(pull["cos_mhz"]) == len(pull["sin_mhz"]), "params: pull has unequal cos and sin lists")
        phase = np.linspace(0, 1, 721)
        slope = sum(2 * np.pi * h * (-c * np.sin(2 * np.pi * h * phase) + s * np.cos(2 * np.pi * h * phase))
                    for h, (c, s) in enumerate(zip(pull["cos_mhz"], pull["sin_mhz"]), start=1))
        loop["pull"] = np.array([slope.min(), slope.max()]) * 1e6
    return loop


def hz_per_ui(loop, gain):
    """A filter gain in LSB per sixth as the DCO's frequency per UI of true phase error."""
    return gain * 6 * loop["g_tdc"] * loop["k_hz"]


# ------------------------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------------------------
def open_loop(loop, slope):
    """Numerator A of G = A/(1 - x)^2 as a polynomial in x = z^-1."""
    lat_p, lat_i = loop["lat_p"], loop["lat_i"]
    gain = 6 * loop["g_tdc"] * loop["t_ref"] * loop["k_hz"]
    code_act = np.array([0.0, 1 - loop["d"], loop["d"]])
    filt = np.zeros(max(lat_p + 2, lat_i + 1))
    filt[lat_p] += loop["alpha"]
    filt[lat_p + 1] -= loop["alpha"]
    filt[lat_i] += loop["rho"]
    pull = -slope * loop["t_ref"] * np.array([0.0, 1.0, -1.0])
    return poly.polyadd(gain * poly.polymul(code_act, filt), pull)


def closed_loop(loop, slope, f):
    """H and 1 - H on f, and the largest closed-loop pole's magnitude."""
    num = open_loop(loop, slope)
    den = poly.polyadd(num, np.array([1.0, -2.0, 1.0]))
    x = np.exp(-2j * np.pi * f * loop["t_ref"])
    a, d = poly.polyval(x, num), poly.polyval(x, den)
    pole = np.abs(np.roots(den)).max()
    return a / d, (d - a) / d, pole


def bandwidth(f, h):
    """-3 dB frequency (the last crossing) and peaking of |H|."""
    db = 20 * np.log10(np.abs(h))
    above = np.nonzero(db >= -3.0)[0]
    if len(above) == 0 or above[-1] == len(f) - 1:
        return float("nan"), float(db.max())
    i = above[-1]
    frac = (db[i] + 3.0) / (db[i] - db[i + 1])
    return float(np.exp(np.log(f[i]) + frac * np.log(f[i + 1] / f[i]))), float(db.max())


def worst_pull(loop, f):
    """The closed loop at each end of the pull's slope, as (bw, peak, slope, H, 1 - H, pole), and
    the end that peaks more. A positive slope (frequency up as the ring's phase at FREF advances)
    takes from the proportional gain."""
    cases = []
    for slope in loop["pull"]:
        h, e, pole = closed_loop(loop, slope, f)
        cases.append((*bandwidth(f, h), slope, h, e, pole))
    return max(cases, key=lambda c: c[1]), cases


# ------------------------------------------------------------------------------------------------
# Sources, time at the DCO, one-sided s^2/Hz
# ------------------------------------------------------------------------------------------------
def dco_psd(f, part, f0):
    require(part.get("a2") is not None and part["a2"] >= 0 and (part.get("a3") or 0) >= 0,
            f"params: noise a2/a3 missing or negative ({part})")
    return 2 * (part["a2"] / f**2 + (part.get("a3") or 0) / f**3) / (2 * np.pi * f0) ** 2


def fine_psd(f, loop):
    unit_hz = loop["dither_lsb"] * loop["k_hz"]
    t = loop["t_ref"]
    return 2 * unit_hz**2 / 12 * t**3 * np.sinc(f * t) ** 4 / loop["f_v"] ** 2


def tdc_psd(f, loop):
    """The TDC's quantisation, dithered: step^2/12 spread white up to f_R/2."""
    return np.full_like(f, 2 * loop["step_s"] ** 2 / 12 * loop["t_ref"])


def tdc_limit_psd(f, loop, f_bw):
    """R10's bound: at integer FCW with nothing to dither it, the whole step^2/12 in band."""
    return np.where((f >= F_LO) & (f <= f_bw), loop["step_s"] ** 2 / 12 / (f_bw - F_LO), 0.0)


def fref_psd(f, loop):
    return np.full_like(f, 2 * FREF_RMS**2 * loop["t_ref"])


def total_without_pull(f, loop, noise, f_bw, h):
    error = 1 - h
    return ((dco_psd(f, noise, noise["f0_hz"]) + fine_psd(f, loop)) * np.abs(error) ** 2
            + (tdc_psd(f, loop) + fref_psd(f, loop)) * np.abs(h) ** 2)


def rms_ps(f, psd):
    band = (f >= F_LO) & (f <= F_HI)
    return math.sqrt(np.trapezoid(psd[band], f[band])) * 1e12


def output_dbc(psd, f_out):
    with np.errstate(divide="ignore"):
        return 10 * np.log10((2 * np.pi * f_out) ** 2 * psd / 2)


# ------------------------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------------------------
def plot(path, f, curves, params, f_out, absent):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    fig, ax = plt.subplots(figsize=(9, 5.6), dpi=100)
    for name, psd, style in curves:
        ax.semilogx(f, output_dbc(psd, f_out), style, label=name, linewidth=2 if name == "total" else 1.2)
    ax.set_xlim(F_LO, F_HI)
    ax.set_ylim(-170, -60)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) at %.0f MHz (dBc/Hz)" % (f_out / 1e6))
    ax.set_title(f"Phase noise by source, {params.get('corner', '?')}, FCW {params.get('fcw')}, "
                 f"{params.get('source', 'schematic')}\n"
                 "estimates from simulated sensitivities, not a simulated spectrum"
                 + ("" if not absent else "; no DCO noise measured"), fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="upper right", fontsize=9)
    fig.tight_layout()

    # a 64-colour palette keeps the PNG well under 100 kB
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=100)
    plt.close(fig)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)


# ------------------------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------------------------
def budget(params, gains, model_jitter, plot_path):
    missing = []
    loop = loop_inputs(params, gains, missing)
    f = np.geomspace(1e3, F_HI, 6000)
    f_out = loop["f_v"] / OUT_DIVIDE

    # loop without pull, then at each end of the pull's slope; the end that peaks more is the worst
    # case and sets the sources' transfers
    h0, _, pole0 = closed_loop(loop, 0.0, f)
    bw0, peak0 = bandwidth(f, h0)
    (bw, peak, slope, h, e, pole), cases = worst_pull(loop, f)
    pole = max(pole0, *(c[-1] for c in cases))
    prop = hz_per_ui(loop, loop["alpha"])

    print(NOTE)
    figure("budget_alpha_n", prop * loop["t_ref"])
    figure("budget_rho_n", hz_per_ui(loop, loop["rho"]) * loop["t_ref"])
    figure("budget_tdc_gain", loop["g_tdc"])
    figure("budget_code_delay_frac", loop["d"])
    figure("budget_bw_nopull_mhz", bw0 / 1e6)
    figure("budget_peaking_nopull_db", peak0)
    figure("budget_pull_slope_mhz_per_ui", slope / 1e6)
    figure("budget_pull_gain_pct", -slope / prop * 100)
    figure("budget_pole_max", pole)
    require(pole < 1.0, f"loop unstable: closed-loop pole at |z| = {pole:.3f}")
    require(all(np.isfinite(c[0]) for c in cases) and np.isfinite(bw0), "no -3 dB crossing of H below 50 MHz")
    figure("budget_bw_mhz", bw / 1e6)
    figure("budget_peaking_db", peak)
    figure("budget_bw_max_mhz", max(c[0] for c in cases) / 1e6)

    # sources
    curves, split, absent = [], {}, []
    noise = params.get("noise")
    if noise:
        f0 = float(noise.get("f0_hz") or 0)
        require(0.3e9 <= f0 <= 2e9, f"params: noise.f0_hz = {f0} out of 0.3..2 GHz")
        if abs(f0 / loop["f_v"] - 1) > 0.02:
            print(f"note: noise measured at {f0 / 1e6:.0f} MHz, applied at {loop['f_v'] / 1e6:.0f} MHz "
                  "with its jitter in seconds kept")
        split["dco"] = dco_psd(f, noise, f0) * np.abs(e) ** 2
        curves.append(("DCO", split["dco"], "C0-"))
        parts = noise.get("sources") or {}
        for name in DCO_STYLES:
            if name in parts:
                psd = dco_psd(f, parts[name], f0) * np.abs(e) ** 2
                figure(f"budget_dco_{name}_ps", rms_ps(f, psd))
                curves.append((f"DCO {name.replace('_', ' ')}", psd, DCO_STYLES[name]))
    else:
        absent.append("dco (params has no noise section, so no budget_jitter_ps)")
    split["tdc"] = tdc_psd(f, loop) * np.abs(h) ** 2
    split["fine"] = fine_psd(f, loop) * np.abs(e) ** 2
    split["fref"] = fref_psd(f, loop) * np.abs(h) ** 2
    curves += [("TDC quantisation", split["tdc"], "C1-"),
               ("fine step, sigma-delta", split["fine"], "C2-"), ("FREF", split["fref"], "C3-")]

    for name, psd in split.items():
        figure(f"budget_{name}_ps", rms_ps(f, psd))
    limit = tdc_limit_psd(f, loop, bw) * np.abs(h) ** 2
    figure("budget_tdc_limit_ps", rms_ps(f, limit))
    if "dco" in split:
        total = sum(split.values())
        jitter = rms_ps(f, total)
        figure("budget_jitter_ps", jitter)
        figure("budget_jitter_limit_ps", rms_ps(f, total - split["tdc"] + limit))
        figure("budget_jitter_nopull_ps", rms_ps(f, total_without_pull(f, loop, noise, bw0, h0)))
        curves.append(("total", total, "k-"))
        if model_jitter is not None:
            require(model_jitter > 0, f"--model-jitter {model_jitter} is not positive")
            figure("budget_agree_pct", abs(jitter - model_jitter) / model_jitter * 100)
    if plot_path:
        plot(plot_path, f, curves, params, f_out, absent)
    for item in absent + missing:
        print(f"missing: {item}")
    return not missing


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--params", required=True, help="params.json of one corner and FCW")
    ap.add_argument("--gains", required=True, help="gains.json of the model's lock run")
    ap.add_argument("--model-jitter", type=float, help="the time-domain model's jitter_ps")
    ap.add_argument("--plot", help="PNG of the phase noise by source")
    a = ap.parse_args()
    try:
        with open(a.params) as fp:
            params = json.load(fp)
        with open(a.gains) as fp:
            gains = json.load(fp)
        ok = budget(params, gains, a.model_jitter, a.plot)
    except (OSError, ValueError, InputError) as err:
        print(f"budget: {err}")
        sys.exit(1)
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
