#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# measure.py  block measurements for the loop model at one corner
# ------------------------------------------------------------------------------------------------
"""Measures the blocks at one corner and FCW through the signoff header and netlist, and writes
params.json for model/run_model.py and model/budget.py: the DCO's band table, fine curve, dither
weight and LSB scaling, the TDC's step, offset and taps, the predictor's, retimer's and code
drivers' delays and, at FCW 8, the DCO's phase noise from its ISF and the devices' noise at the
cycle's bias points, and the held code's drift with temperature and VDDA. measure_delays() gives
the loop bench the same delays from the same decks.
"""
import argparse
import json
import math
import pathlib
import re
import resource
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches/loop"))
import loop  # noqa: E402

F_REF = 100e6
SLOTS = 2                       # ngspice processes side by side
STEP = 25e-12                   # transient step of the DCO decks (T_V/50 at 0.8 GHz)
EDGE = 30e-12                   # code edges, as the logic's output bridges

# codes read
# Every band's units are equal, so the table is smooth in the band: between the bands read, the
# geometric interpolation of run_model.py is within ~0.15% (tt, against all 32 read).
BANDS_READ = (0, 4, 8, 12, 16, 20, 24, 28, 31)
FINE_CODES = [0, 64, 96, 128, 160, 192, 255]
SIDE_CODES = (0, 255, 128)      # the neighbour bands: span for k_exp, FINE 128 for the band search

# segment lengths
T_START_BANDS = 6e-9            # bias hold and supply ringing; the ring then creeps ~0.1% in 40 ns
T_START_FINE = 12e-9            # past most of that creep; the rest is taken out as a linear drift
T_START_ISF = 12e-9             # the kicked and reference rings creep alike
T_SETTLE = 2e-9                 # after a fine code step
T_SETTLE_BAND = 4e-9            # after a band step, whose supply ringing lasts ~3 ns
READ_BAND = 2.5                 # DCO periods read in each band, at the guessed (lower) frequency
READ_FINE = 4                   # DCO cycles read at each fine code
F_GUESS = (0.36e9, 1.1e9)       # band 0 and 31 at FINE 128, low, so a read holds enough cycles
T_DITHER = 10.5e-9              # each of the five DITHER segments, read over one FREF period
OFFSET_V = 5e-3                 # VBN, VBP steps for the sensitivities

# ISF and noise
KICKS = 24
KICK_Q = 2e-15                  # charge of one kick (about 1-2% of q_max)
KICK_W = 10e-12                 # triangular kick, base width
KICK_SPACING = 2                # whole DCO cycles between kicks, plus 1/KICKS
NOISE_POINTS = 24               # bias points over one cycle
F_NOISE = 1e6                   # offset at which the noise densities are read

# held-code drift (FCW 8)
T_RANGE = (-40.0, 125.0)
DRIFT_DT = 10.0                 # second temperature, this far toward the middle of T_RANGE
DRIFT_DV = 0.01                 # VDDA read at +-1% of the corner's
DRIFT_CODES = (128, 96, 160)    # FINE 128 for the frequency, then 96 and 160 for the LSB
T_START_DRIFT = 8e-9            # the ring's early creep is common to every point, so it cancels
READ_DRIFT = 5                  # DCO cycles read at each code
DRIFT_SLOW = 0.0035             # assumed fall a degree colder, only to size the read
BIAS_SETTLED = 5e-3             # tails' bias over the first read against the deck's own operating point

CORNER_NAMES = ("tt", "ss_hot", "ff_cold")


def fail(why):
    raise SystemExit(f"measure: {why}")


# ---------------------------------------------------------------- deck text

def header_values(header):
    text = pathlib.Path(header).read_text()
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M | re.I)
    if not vdd or not temp:
        fail(f"no .param vdd or .temp in {header}")
    return float(vdd.group(1)), float(temp.group(1))


def dco_body(netlist):
    """The DCO subcircuit's body for the top level: its rails and tail biases renamed to the deck's
    VDDA, VSSA, VBNR and VBPR, every other port and node by its own name."""
    text = pathlib.Path(netlist).read_text()
    m = re.search(r"^\.subckt\s+dco\s.*?\n(?!\+)(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        fail("no dco subcircuit in the netlist")
    names = {"VDD": "VDDA", "VSS": "VSSA", "VBN": "VBNR", "VBP": "VBPR"}
    out = []
    for line in m.group(1).splitlines():
        if line.lstrip().startswith("*"):
            out.append(line)
            continue
        body, sep, comment = line.partition(";")
        body = re.sub(r"(?<![\w.])(VDD|VSS|VBN|VBP)(?![\w.])", lambda w: names[w.group(1)], body)
        out.append(body + sep + comment)
    return "\n".join(out)


def fill(template, fields):
    text = (HERE / template).read_text()
    for k, v in fields.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        fail(f"{template}: fields {sorted(set(left))} not filled")
    return text


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def stepped(segments, value, scale):
    """PWL points of a quantity that takes value(segment) in each segment, with EDGE ramps."""
    pts = [(0.0, scale * value(segments[0]))]
    for seg in segments[1:]:
        old, new = pts[-1][1], scale * value(seg)
        if new != old:
            pts += [(seg["t0"], old), (seg["t0"] + EDGE, new)]
    return pts


def code_sources(segments, vdd):
    lines = []
    for name, n, key in (("BAND", 5, "band"), ("FINE", 8, "fine")):
        for k in range(n):
            pts = stepped(segments, lambda s: (s[key] >> k) & 1, vdd)
            lines.append(f"v{name.lower()}{k} {name}{k} VSS {pwl(pts)}")
    lines.append(f"vdither DITHER VSS {pwl(stepped(segments, lambda s: s['dither'], vdd))}")
    return "\n".join(lines)


def fixture(segments):
    """VBNR, VBPR from VBN, VBP through series sources: 0 V but in the sensitivity segments."""
    if not any(s.get("ofn") or s.get("ofp") for s in segments):
        return "vofn VBNR VBN 0\nvofp VBPR VBP 0"
    return (f"vofn VBNR VBN {pwl(stepped(segments, lambda s: s.get('ofn', 0), 1))}\n"
            f"vofp VBPR VBP {pwl(stepped(segments, lambda s: s.get('ofp', 0), 1))}")


def place(segments):
    t = 0.0
    for s in segments:
        s["t0"], t = t, t + s["dur"]
        s["t1"] = t
    return t


def point_text(point):
    """The drift deck's temperature and VDDA's own source (the loads keep VDD); none for the others."""
    if point is None:
        return "", loop.supply_text()
    temp, vdda = point
    shared = "rpa vsup vdda_p 0.5\n"
    supply = loop.supply_text()
    if shared not in supply:
        fail("the supply text has no VDDA branch to split off")
    supply = supply.replace(shared, f"vsupa vsupa 0 {vdda:.6g}\nrpa vsupa vdda_p 0.5\n")
    return f"* held-code drift point: {temp:g} C, VDDA {vdda:.6g} V\n.temp {temp:g}", supply


def dco_deck(c, segments, saves, kicks=None, point=None):
    tstop = place(segments)
    point_line, supply = point_text(point)
    sources = code_sources(segments, c["vdd"])
    if kicks is not None:
        q, times = kicks
        peak = 2 * q / KICK_W
        pts = [(0.0, 0.0)]
        for t in times:
            pts += [(t - KICK_W / 2, 0.0), (t, peak), (t + KICK_W / 2, 0.0)]
        sources += f"\n* charge kicks into ring node A ({q * 1e15:g} fC each)\nikick 0 A {pwl(pts)}"
    return fill("dco_table.spice", {
        "HEADER": c["header"], "NETLIST": c["netlist"], "POINT": point_line, "SUPPLY": supply,
        "FIXTURE": fixture(segments), "DCO": c["dco_body"], "SOURCES": sources,
        "SAVES": " ".join(saves), "STEP": f"{STEP:.4g}", "TSTOP": f"{tstop:.6e}"})


# ---------------------------------------------------------------- reading

def read_wave(path, n):
    if not path.exists():
        fail(f"no waveform {path}")
    a = np.loadtxt(path, ndmin=2)
    if a.shape[1] != 2 * n or a.shape[0] < 10:
        fail(f"{path} holds {a.shape}, not {n} vectors")
    return a[:, 0], [a[:, 2 * k + 1] for k in range(n)]


def cross(t, v, level, rising=True):
    s = (v - level) if rising else (level - v)
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def window_frequency(t, v, t0, t1, what, least=4):
    w = (t >= t0) & (t <= t1)
    edges = loop.ring_edges(t[w], v[w])
    if len(edges) < least:
        fail(f"{len(edges)} ring edges from {t0 * 1e9:.1f} to {t1 * 1e9:.1f} ns ({what})")
    return 1 / np.polyfit(np.arange(len(edges)), edges, 1)[0]


def segment_frequencies(t, ring, segments, what):
    out = []
    for s in segments:
        if s.get("read"):
            s["f"] = window_frequency(t, ring, s["t1"] - s["read"], s["t1"], f"{what}, {s['tag']}",
                                      s.get("least", 4))
            out.append(s)
    return out


def delay(t_from, t_to, limit):
    """For each time in t_to, the delay from the last time in t_from before it (within limit)."""
    out = []
    for x in t_to:
        before = t_from[t_from < x]
        if len(before) and x - before[-1] < limit:
            out.append(x - before[-1])
    return np.array(out)


def log_figure(log, name):
    m = re.findall(rf"^{name} = (\S+)", log, re.M)
    if not m:
        fail(f"the log printed no {name}")
    return float(m[-1])


def read_raw(path):
    """An ASCII raw file of one point: {vector name: value}."""
    if not path.exists():
        fail(f"no noise file {path}")
    lines = path.read_text().splitlines()
    k = lines.index("Variables:")
    n = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    names = [lines[k + 1 + i].split("\t")[2] for i in range(n)]
    v = lines.index("Values:")
    values = [float(x.split()[-1]) for x in lines[v + 1:v + 1 + n]]
    if len(values) != n:
        fail(f"{path}: {len(values)} values for {n} vectors")
    return dict(zip(names, values))


def read_raw_points(path):
    """An ASCII raw file of several points: {vector name: array}."""
    lines = path.read_text().splitlines()
    k = lines.index("Variables:")
    n = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    names = [lines[k + 1 + i].split("\t")[2] for i in range(n)]
    words = " ".join(lines[lines.index("Values:") + 1:]).split()
    data = np.array([float(w) for w in words]).reshape(-1, n + 1)[:, 1:]
    return {name: data[:, i] for i, name in enumerate(names)}


def noise_split(raw):
    """Per device: flicker density squared; and the thermal (all else) density squared in total."""
    flicker = {}
    for name, value in raw.items():
        if name.startswith("onoise.") and name.endswith(".1overf"):
            flicker[name[len("onoise."):-len(".1overf")]] = value ** 2
    total = raw["onoise_spectrum"] ** 2
    return flicker, max(total - sum(flicker.values()), 0.0)


# ---------------------------------------------------------------- drift

def drift_points(temp, vdd):
    """The held-code decks of one corner: name -> (temperature, VDDA, FINE codes read)."""
    second = temp + DRIFT_DT if temp < sum(T_RANGE) / 2 else temp - DRIFT_DT
    points = {"base": (temp, vdd, DRIFT_CODES), "temp": (second, vdd, DRIFT_CODES[:1]),
              "vdda_hi": (temp, vdd * (1 + DRIFT_DV), DRIFT_CODES[:1]),
              "vdda_lo": (temp, vdd * (1 - DRIFT_DV), DRIFT_CODES[:1])}
    for name, end in zip(("cold", "hot"), T_RANGE):
        if abs(end - temp) > 0.5:
            points[name] = (end, vdd, DRIFT_CODES)
    return points


def drift_coefficients(points, t_corner, vdda):
    """The held code's relative coefficients from the drift decks' reads. points maps a name of
    drift_points() to dict(temp, vdda, f[, lsb]); cold and hot, where read, check the linear
    form at the ends of T_RANGE and the LSB's scaling with the ring's speed. The table holds, at
    each temperature read at the corner's VDDA, the frequency against the corner's (speed) and
    the LSB's scaling beyond it (span, interpolated where only FINE 128 was read)."""
    missing = [n for n in ("base", "temp", "vdda_hi", "vdda_lo") if n not in points]
    if missing:
        fail(f"drift: no read at {missing}")
    for name, x in points.items():
        if not (np.isfinite(x["f"]) and x["f"] > 0):
            fail(f"drift: {name} reads {x['f']} Hz")
    base = points["base"]
    if abs(base["temp"] - t_corner) > 1e-6 or abs(base["vdda"] / vdda - 1) > 1e-9:
        fail("drift: the base read is not at the corner's temperature and VDDA")
    f0 = base["f"]
    dt = points["temp"]["temp"] - base["temp"]
    dv = points["vdda_hi"]["vdda"] - points["vdda_lo"]["vdda"]
    if abs(dt) < 1.0 or dv <= 0:
        fail(f"drift: temperatures {dt:+g} C apart, VDDA {dv:+g} V apart")
    kt = (points["temp"]["f"] / f0 - 1) / dt
    kv = (points["vdda_hi"]["f"] - points["vdda_lo"]["f"]) / f0 / dv
    # the quadratic through the three VDDA reads, its square term at +-5% of VDDA
    bend = (points["vdda_hi"]["f"] + points["vdda_lo"]["f"] - 2 * f0) / (2 * f0 * (dv / 2) ** 2)
    out = {"f_hz": f0, "kt_per_k": kt, "kv_per_v": kv,
           "dfdt_hz_per_k": kt * f0, "dfdt_ppm_per_k": kt * 1e6,
           "dfdv_hz_per_v": kv * f0, "dfdv_ppm_per_mv": kv * 1e3,
           "vdda_bend_5pct": bend * (0.05 * vdda) ** 2 * 100}
    for name in ("cold", "hot"):
        if name in points:
            end = points[name]
            speed = end["f"] / f0
            out[f"speed_{name}"] = speed
            out[f"lin_err_{name}_pct"] = (speed / (1 + kt * (end["temp"] - t_corner)) - 1) * 100
            if "lsb" in end and "lsb" in base:
                out[f"lsb_scale_{name}"] = end["lsb"] / base["lsb"] / speed
    at_vdda = sorted((x for n, x in points.items() if n not in ("vdda_hi", "vdda_lo")), key=lambda x: x["temp"])
    temps = [x["temp"] for x in at_vdda]
    if len(set(temps)) != len(temps):
        fail("drift: two reads at one temperature")
    spans = [(x["temp"], x["lsb"] / base["lsb"] / (x["f"] / f0)) for x in at_vdda if "lsb" in x and "lsb" in base]
    if spans:
        span = np.interp(temps, [t for t, _ in spans], [v for _, v in spans])
    else:
        span = np.ones(len(temps))
    out["table"] = {"temp": temps, "speed": [x["f"] / f0 for x in at_vdda], "span": [float(v) for v in span]}
    return out


# ---------------------------------------------------------------- jobs

class Jobs:
    """ngspice runs, at most slots at once, each started once its inputs are measured."""

    def __init__(self, root, slots=SLOTS):
        self.root, self.slots = root, slots
        self.jobs, self.order, self.running, self.walls, self.cpu = {}, [], [], {}, {}

    def add(self, name, deps, make, done):
        self.jobs[name] = dict(deps=deps, make=make, done=done)
        self.order.append(name)

    def run(self):
        finished, pending = set(), list(self.order)
        try:
            while pending or self.running:
                for name in list(pending):
                    if len(self.running) >= self.slots:
                        break
                    if set(self.jobs[name]["deps"]) <= finished:
                        pending.remove(name)
                        run_dir = self.root / name
                        run_dir.mkdir(parents=True, exist_ok=True)
                        for old in run_dir.glob("*"):
                            if old.is_file():
                                old.unlink()
                        job = loop.run_ngspice(run_dir, self.jobs[name]["make"](), name, wait=False)
                        self.running.append((name, job))
                for name, job in list(self.running):
                    before = children_cpu()
                    if job["proc"].poll() is None:
                        continue
                    cpu = children_cpu() - before
                    self.running.remove((name, job))
                    wall, log = loop.finish(job)
                    self.walls[name], self.cpu[name] = wall, cpu
                    print(f"measure: {name} ran {wall:.0f} s, {cpu:.0f} s CPU", file=sys.stderr, flush=True)
                    self.jobs[name]["done"](job["run_dir"], log)
                    finished.add(name)
                if pending and len(self.running) == 0 and not any(
                        set(self.jobs[n]["deps"]) <= finished for n in pending):
                    fail(f"jobs {pending} wait on runs that never finish")
                time.sleep(0.2)
        finally:
            for _, job in self.running:
                job["proc"].kill()


def children_cpu():
    """User and system time of the reaped child processes: its step over one poll() that reaps
    a run is that run's own."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# ---------------------------------------------------------------- decks of one corner

def deck_context(header, netlist, out):
    vdd, temp = header_values(header)
    once = loop.dedupe_netlist(netlist, pathlib.Path(out) / "cells_once.spice")
    return dict(header=str(pathlib.Path(header).resolve()), netlist=str(once), vdd=vdd, temp=temp,
                dco_body=dco_body(once))


def period_guess(band):
    t0, t31 = 1 / F_GUESS[0], 1 / F_GUESS[1]
    return t0 + band / 31 * (t31 - t0)


def fill_bands(band_hz):
    """Bands not read, geometrically between the bands read on either side (as run_model.py)."""
    known = [(b, f) for b, f in enumerate(band_hz) if f is not None]
    out = []
    for b, f in enumerate(band_hz):
        if f is not None:
            out.append(f)
            continue
        lo = max((k for k in known if k[0] < b), default=known[0], key=lambda k: k[0])
        hi = min((k for k in known if k[0] > b), default=known[-1], key=lambda k: k[0])
        if lo[0] == hi[0]:
            lo, hi = (known[0], known[1]) if b < known[0][0] else (known[-2], known[-1])
        out.append(lo[1] * (hi[1] / lo[1]) ** ((b - lo[0]) / (hi[0] - lo[0])))
    return out


# ---------------------------------------------------------------- delays

class Delays:
    """FREF to FREFD, the chosen CKV edge to CKR, and the DCO's code drivers: the decks delays.spice
    (predictor and retimer on ideal-edged phases at FCW x F_REF) and dco_table.spice (the DCO with
    its loads, a few code edges)."""

    def __init__(self, c, fcw):
        self.c, self.fcw = c, fcw
        self.figs = {}

    def add_jobs(self, jobs):
        jobs.add("delays", [], *self.delays_job())
        jobs.add("codes", [], *self.codes_job())

    def result(self):
        return {"frefd_ps": self.frefd_ps, "ckr_ps": self.ckr_ps, "code_ps": self.code_ps}

    def delays_job(self):
        vdd = self.c["vdd"]
        t_v = 1 / (self.fcw * F_REF)
        t_ref = 10e-9 + 0.37 * t_v          # FREF slides 0.37 T_V a cycle
        tf0 = 3e-9
        cycles = 3

        def make():
            phases = []
            for k in range(6):
                phases.append(f"vp{k} p{k}s 0 pulse(0 {{vdd}} {0.4e-9 + k * t_v / 6:.6e} 40p 40p "
                              f"{t_v / 2 - 40e-12:.6e} {t_v:.6e})\nrp{k} p{k}s P{k} 400")
            return fill("delays.spice", {
                "HEADER": self.c["header"], "NETLIST": self.c["netlist"], "PHASES": "\n".join(phases),
                "TF0": f"{tf0:.6e}", "TREF": f"{t_ref:.6e}", "TEN": f"{tf0 - 2 * t_v:.6e}",
                "TENW": f"{5 * t_v:.6e}", "TSTOP": f"{tf0 + cycles * t_ref + 1e-9:.6e}"})

        def done(run_dir, log):
            t, (fs, frefd, p0, p3, ckvp, ckvbd, ckr) = read_wave(run_dir / "wave.txt", 7)
            late = t > tf0 + t_ref - 1e-9            # the first cycle sets the retimer's flops
            w = t > 0
            x = {n: cross(t[w], v[w], vdd / 2) for n, v in
                 (("fs", fs), ("frefd", frefd), ("p0", p0), ("p3", p3), ("ckvp", ckvp),
                  ("ckvbd", ckvbd), ("ckr", ckr))}
            fr = delay(x["fs"], x["frefd"], 1e-9)
            mux = delay(x["p0"], x["ckvp"], t_v)
            ckr_edges = x["ckr"][x["ckr"] > t[late][0]]
            clk = delay(x["ckvbd"], ckr_edges, t_v)
            rep = delay(x["p3"], x["ckvbd"], t_v)
            if len(fr) < cycles or len(mux) < 2 or len(clk) < cycles - 2 or not len(rep):
                fail(f"delays: {len(fr)} FREFD, {len(mux)} CKVP, {len(clk)} CKR edges timed")
            if len(ckr_edges) != len(clk):
                fail("delays: a CKR rise with no CKVBD rise within a period before it")
            self.frefd_ps = float(np.mean(fr)) * 1e12
            self.ckr_ps = float(np.mean(rep) + np.mean(clk)) * 1e12
            self.figs.update({"frefd_ps": self.frefd_ps, "mux_ps": float(np.mean(mux)) * 1e12,
                              "ckvbd_replica_ps": float(np.mean(rep)) * 1e12,
                              "ckr_clk_to_q_ps": float(np.mean(clk)) * 1e12,
                              "ckr_ps_spread": float(np.ptp(clk)) * 1e12, "ckr_ps": self.ckr_ps,
                              "ckr_count": len(ckr_edges)})
        return make, done

    def codes_job(self):
        """DITHER up and down twice and FINE7 up, down and up (FINE 96 <-> 128) in the band nearest
        FCW x F_REF by the guess; each edge's delay is its input's to the later of its pair's two
        controls, and code_ps the longest."""
        target = self.fcw * F_REF
        band = int(np.argmin([abs(1 / period_guess(b) - target) for b in range(32)]))
        steps = [(96, 0, 4e-9), (128, 0, 1.5e-9), (128, 1, 1.5e-9), (128, 0, 1.5e-9), (96, 0, 1.5e-9),
                 (128, 0, 1.5e-9), (128, 1, 1.5e-9), (128, 0, 1.5e-9)]
        segs = [dict(band=band, fine=f, dither=d, dur=dur) for f, d, dur in steps]
        segs[-1]["dur"] += 1e-9
        saves = ["v(DITHER)", "v(ft8)", "v(fb8)", "v(FINE7)", "v(ft7)", "v(fb7)"]

        def make():
            return dco_deck(self.c, segs, saves)

        def done(run_dir, log):
            vdd = self.c["vdd"]
            t, (dither, ft8, fb8, fine7, ft7, fb7) = read_wave(run_dir / "wave.txt", len(saves))
            out = {}
            for name, src, pair in (("dither", dither, (ft8, fb8)), ("fine7", fine7, (ft7, fb7))):
                for rising in (True, False):
                    edges = cross(t, src, vdd / 2, rising)
                    if len(edges) < (1 if name == "fine7" and not rising else 2):
                        fail(f"codes: {len(edges)} {name} edges ({'rise' if rising else 'fall'})")
                    for t_in in edges:
                        ends = []
                        for node in pair:
                            x = np.concatenate([cross(t, node, vdd / 2, True), cross(t, node, vdd / 2, False)])
                            x = x[(x > t_in) & (x < t_in + 1e-9)]
                            if not len(x):
                                fail(f"codes: a {name} driver did not switch within 1 ns")
                            ends.append(x.min())
                        key = f"code_{name}_{'rise' if rising else 'fall'}_ps"
                        out[key] = max(out.get(key, 0.0), (max(ends) - t_in) * 1e12)
            self.code_ps = float(max(out.values()))
            self.figs.update(out)
            self.figs.update({"code_band": band, "code_ps": self.code_ps})
        return make, done


def measure_delays(header, netlist, corner, fcw, out_dir, slots=1):
    """The loop bench's delays at one corner and FCW, from the model bench's own decks, in out_dir:
    {"frefd_ps", "ckr_ps", "code_ps"}. It runs at most `slots` ngspice processes (one by default,
    to sit beside the loop bench's own runs) and, like them, exits through SystemExit on a failed
    run or read."""
    if corner not in CORNER_NAMES:
        fail(f"no corner {corner}")
    out = pathlib.Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    delays = Delays(deck_context(header, netlist, out), int(fcw))
    jobs = Jobs(out, slots)
    delays.add_jobs(jobs)
    jobs.run()
    return delays.result()


# ---------------------------------------------------------------- TDC

# The sweep: FREF edges from TDC_Y0 after a P0 rise, TDC_GRID later each sample, two ring periods
# apart. It spans the first threshold and about twenty taps at every corner; the taps beyond it
# are placed from their crossings like the taps of their class.
TDC_Y0 = -270e-12
TDC_GRID = 12e-12
TDC_COUNT = 40
T_TDC_PAUSE = 24e-9             # the ring's start has settled: its period at 16 ns still read 0.8% long at ss_hot, FCW 6
TDC_READ = 0.8                  # codes read this many ring periods after FREFD's rise (FREFD is high one period)
TDC_NODES = ([f"xtdc.a{k}" for k in range(17)] + [f"xtdc.b{k}" for k in range(18)])
TDC_CLASSES = 4                 # FA and FB of an even and of an odd stage


def tdc_pair(k):
    """The nodes that tap k's sense stage compares, (D, DB): FA_i (tap 2i) compares stage i of the
    two lines, FB_i (tap 2i+1) stages i and i+1 of one line; D rises with CKVP's rising edge."""
    i = k // 2
    line, other = ("a", "b") if i % 2 == 0 else ("b", "a")
    if k % 2 == 0:
        return f"xtdc.{line}{i}", f"xtdc.{other}{i}"
    return f"xtdc.{line}{i}", f"xtdc.{line}{i + 1}"


def tdc_deck(c, band, period):
    saves = (["v(P0)", "v(CKVP)", "v(FREFD)", "v(BIN0)", "v(BIN1)", "v(BIN2)"]
             + [f"v(THERM{k})" for k in range(32)] + [f"v({n})" for n in TDC_NODES])
    tstop = T_TDC_PAUSE + 2e-9 + 2 * TDC_COUNT * (2 * period + TDC_GRID)    # the run stops after the last read
    segs = [dict(band=band, fine=128, dither=0, dur=tstop)]
    place(segs)
    return fill("tdc_code.spice", {
        "HEADER": c["header"], "NETLIST": c["netlist"], "SUPPLY": loop.supply_text(), "DCO": c["dco_body"],
        "SOURCES": code_sources(segs, c["vdd"]), "SAVES": " ".join(saves), "PLATES": " ".join(PLATES),
        "TPAUSE": f"{T_TDC_PAUSE:.6e}", "TSTOP": f"{tstop:.6e}", "PYTHON": sys.executable,
        "PLACE": str(HERE / "tdc_place.py"), "VDD": f"{c['vdd']:.6g}", "Y0": f"{TDC_Y0:.6e}",
        "GRID": f"{TDC_GRID:.6e}", "COUNT": str(TDC_COUNT)}), saves


# Every band unit's inner node behind its switch, on each ring node (R33): saved, as in every deck
# that reads the ring's period.
PLATES = [f"v(xb{bit}{node}.x)" for bit in range(5) for node in "abc"]


def first_cross(t, d, after):
    """The first time after `after` at which d turns positive."""
    i = np.nonzero((t[:-1] >= after) & (d[:-1] < 0) & (d[1:] >= 0))[0]
    if not len(i):
        return None
    j = i[0]
    return t[j] - d[j] * (t[j + 1] - t[j]) / (d[j + 1] - d[j])


def tdc_analysis(t, w, vdd):
    """Thresholds of the 32 taps and the sampler's boundary, in FREFD - CKVP (s).

    Each sample is one FREFD rise: its delay y after the CKVP rise that the line carries, THERM and
    the sampler's BIN, read TDC_READ periods later, and for each tap the time z from FREFD's rise to
    the instant its D passes DB on that edge. The sense clock's current slows the line's later
    stages by up to ~25 ps when FREFD fires during an edge, so z is read on each sample's own edge.
    Tap k reads 1 when z < d_k, d_k being its sense stage's delay from FREFD to the instant it
    resolves; d depends on the pair's common mode, so it is taken as shared by a class of taps
    (k mod 4) and placed in the middle of what every sample of the class allows. A tap's threshold
    is where z - d changes sign between the two samples about its step of THERM. Taps past the
    sweep follow the highest swept tap of their class by their crossings' spacing on the last
    sample's edge."""
    p0, ckvp, frefd = w["v(P0)"], w["v(CKVP)"], w["v(FREFD)"]
    period = float(np.median(np.diff(cross(t, p0, vdd / 2))))
    ck = cross(t, ckvp, vdd / 2)
    fr = cross(t, frefd, vdd / 2)
    fr = fr[fr + TDC_READ * period < t[-1]]
    centre = TDC_Y0 + (TDC_COUNT - 1) * TDC_GRID / 2
    diffs = [w[f"v({tdc_pair(k)[0]})"] - w[f"v({tdc_pair(k)[1]})"] for k in range(32)]
    samples = []
    for tf in fr:
        c = ck[np.argmin(np.abs(tf - ck - centre))]
        if abs(tf - c - centre) > period / 2:
            continue
        i = np.searchsorted(t, tf + TDC_READ * period)
        bits = np.array([w[f"v(THERM{k})"][i] for k in range(32)])
        code = 0
        while code < 32 and bits[code] > vdd / 2:
            code += 1
        bv = [w[f"v(BIN{j})"][i] for j in range(3)]
        binv = sum((x > vdd / 2) << j for j, x in enumerate(bv)) if all(
            x < 0.2 * vdd or x > 0.8 * vdd for x in bv) else None
        z = np.array([np.nan if x is None else x - tf for x in
                      (first_cross(t, diffs[k], c - 50e-12) for k in range(32))])
        samples.append(dict(y=tf - c, bits=bits > vdd / 2, code=code, z=z, bin=binv,
                            bubbles=int(np.sum(bits[code:] > vdd / 2)),
                            undefined=int(np.sum((bits > 0.2 * vdd) & (bits < 0.8 * vdd)))))
    # samples outside the window placed: the ring's period was misread at the pause
    lo, hi = TDC_Y0 - 150e-12, TDC_Y0 + TDC_COUNT * TDC_GRID + 50e-12
    samples = [s for s in samples if lo < s["y"] < hi]
    if len(samples) < TDC_COUNT - 2:
        fail(f"tdc: {len(samples)} samples read within the window, {TDC_COUNT} placed")
    samples.sort(key=lambda s: s["y"])
    y = np.array([s["y"] for s in samples])
    bits = np.array([s["bits"] for s in samples])
    z = np.array([s["z"] for s in samples])
    if samples[0]["code"] > 0:
        fail(f"tdc: the sweep starts past the first threshold (code {samples[0]['code']} at {y[0] * 1e12:.1f} ps)")
    if np.isnan(z).any():
        fail(f"tdc: {int(np.isnan(z).sum())} crossings not found after the sampled CKVP rises")

    # each tap's step: the last sample reading 0 before the first reading 1
    step_at = np.full(32, -1)
    for k in range(32):
        ones = np.nonzero(bits[:, k])[0]
        if len(ones) and ones[0] > 0 and not bits[ones[0] - 1, k]:
            step_at[k] = ones[0]
    swept = step_at > 0
    if not swept[0]:
        fail("tdc: the first tap does not step within the sweep")

    # the sense stages' delays by class
    sense, conflicts = [], 0
    for cls in range(TDC_CLASSES):
        ks = [k for k in range(cls, 32, TDC_CLASSES) if swept[k]]
        if len(ks) < 2:
            fail(f"tdc: {len(ks)} taps of class {cls} step within the sweep")
        low = max(np.max(z[bits[:, k], k]) for k in ks)
        high = min(np.min(z[~bits[:, k], k]) for k in ks)
        d = (low + high) / 2
        conflicts += sum(np.sum(z[bits[:, k], k] > d) + np.sum(z[~bits[:, k], k] < d) for k in ks)
        sense.append(d)

    # thresholds
    taps = np.full(32, np.nan)
    for k in np.nonzero(swept)[0]:
        n = step_at[k]
        d = sense[k % TDC_CLASSES]
        z0, z1 = z[n - 1, k] - d, z[n, k] - d
        frac = z0 / (z0 - z1) if z0 > 0 > z1 else (0.0 if z0 <= 0 else 1.0)
        taps[k] = y[n - 1] + frac * (y[n] - y[n - 1])
    last = z[-1] + y[-1]
    for k in np.nonzero(~swept)[0]:
        ref = max(j for j in range(k % TDC_CLASSES, k, TDC_CLASSES) if swept[j]) if any(
            swept[j] for j in range(k % TDC_CLASSES, k, TDC_CLASSES)) else None
        if ref is None:
            fail(f"tdc: tap {k} has no swept tap of its class before it")
        taps[k] = taps[ref] + last[k] - last[ref]
    for k in range(1, 32):
        # a code that is never read: its two taps share a threshold
        taps[k] = max(taps[k], taps[k - 1] + 0.05e-12)

    # the sampler's boundary of sixth 0: BIN 5 below, 0 above
    zero = [s["y"] for s in samples if s["bin"] == 0]
    if not zero:
        fail("tdc: the sampler never read sixth 0")
    five = [s["y"] for s in samples if s["bin"] == 5 and s["y"] < min(zero)]
    if not five:
        fail("tdc: the sampler never read sixth 5 before sixth 0")
    boundary = (max(five) + min(zero)) / 2
    after = [s for s in samples if s["y"] > boundary]
    codes = [s["code"] for s in samples]
    nonmono = int(sum(c1 < c0 for c0, c1 in zip(codes, codes[1:]) if c1 > 0))
    return {"taps": taps, "boundary": boundary, "period": period, "sense": sense,
            "swept": int(swept.sum()), "conflicts": int(conflicts), "samples": len(samples),
            "nonmono": nonmono, "bubbles": int(sum(s["bubbles"] > 0 for s in samples)),
            "undefined": int(sum(s["undefined"] > 0 for s in samples)),
            "code_boundary": after[0]["code"] if after else -1}


def tdc_summary(a):
    """The model's TDC (taps, step, offset in the sampler's frame) and the figures.

    The model's sampler and TDC both read the ring's own phase, so the taps are given from the
    sampler's boundary: tap k reads 1 once FREF is later than TAP_PS[k] - OFFSET_PS after the SEL
    edge as the sampler sees it. OFFSET_PS puts TAP_PS[k] about (k + 1) steps from zero. The logic's
    TDC_OFS is the first tap's place before that boundary, in taps."""
    taps = a["taps"] - a["boundary"]
    step = float((taps[-1] - taps[0]) / 31)
    k = np.arange(1, 33)
    offset = float(np.mean(k * step - taps))
    widths = np.diff(taps) / step
    figs = {"tdc_step_ps": step * 1e12, "tdc_ofs_taps": -taps[0] / step,
            "tdc_offset_ps": offset * 1e12, "tdc_dnl_max_lsb": float(np.max(np.abs(widths - 1))),
            "tdc_dnl_rms_lsb": float(np.sqrt(np.mean((widths - 1) ** 2))),
            "tdc_boundary_ps": a["boundary"] * 1e12, "tdc_code_boundary": a["code_boundary"],
            "tdc_period_ps": a["period"] * 1e12, "tdc_samples": a["samples"], "tdc_swept": a["swept"],
            "tdc_class_conflicts": a["conflicts"], "tdc_nonmono": a["nonmono"],
            "tdc_bubbles": a["bubbles"], "tdc_undefined": a["undefined"]}
    for cls, d in enumerate(a["sense"]):
        figs[f"tdc_sense_{cls}_ps"] = d * 1e12
    params = {"taps": 32, "step_ps": step * 1e12, "offset_ps": offset * 1e12,
              "tap_ps": [round(float(x + offset) * 1e12, 3) for x in taps]}
    return {"params": params, "figs": figs, "widths": widths}


def tdc_job(c, plan, take):
    """The TDC deck at the band and ring period (an estimate, for the run's length) that plan()
    gives when it starts; take() gets tdc_summary()'s result."""
    state = {}

    def make():
        text, state["saves"] = tdc_deck(c, *plan())
        return text

    def done(run_dir, log):
        saves = state["saves"]
        t, waves = read_wave(run_dir / "wave.txt", len(saves))
        read_wave(run_dir / "plates.txt", len(PLATES))
        take(tdc_summary(tdc_analysis(t, dict(zip(saves, waves)), c["vdd"])))
    return make, done


def measure_tdc(header, netlist, corner, fcw, out_dir):
    """The loop bench's TDC at one corner and FCW, from the model bench's own deck, at the band
    nearest FCW x F_REF by the guess, in out_dir: tdc_summary()'s result."""
    if corner not in CORNER_NAMES:
        fail(f"no corner {corner}")
    out = pathlib.Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    c = deck_context(header, netlist, out)
    band = int(np.argmin([abs(1 / period_guess(b) - fcw * F_REF) for b in range(32)]))
    result = {}
    jobs = Jobs(out, 1)
    jobs.add("tdc", [], *tdc_job(c, lambda: (band, period_guess(band)), result.update))
    jobs.run()
    return result


# ---------------------------------------------------------------- the corner

class Measure:
    def __init__(self, a):
        self.a = a
        self.out = pathlib.Path(a.out).resolve()
        self.out.mkdir(parents=True, exist_ok=True)
        self.c = deck_context(a.header, a.netlist, self.out)
        self.target = a.fcw * F_REF
        self.figs = {}
        self.band_hz = [None] * 32
        self.pull = self.read_pull()
        # the ring's sensitivities, ISF, noise and held-code drift: FCW 8's, unless only the loop's
        # lock and tones are asked
        self.noise_reads = a.fcw == 8 and not a.loop_only

    def read_pull(self):
        path = pathlib.Path(self.a.pull) if self.a.pull else ROOT / f"model/pull_{self.a.corner}.json"
        if not path.exists():
            fail(f"no pull curve {path} (make pull)")
        data = json.loads(path.read_text())
        try:
            return {"cos_mhz": [float(x) for x in data["cos_mhz"]],
                    "sin_mhz": [float(x) for x in data["sin_mhz"]]}
        except (KeyError, TypeError, ValueError):
            fail(f"{path} has no cos_mhz and sin_mhz lists")

    # ------------------------------------------------------------ DCO: bands

    def band_job(self):
        segs = []
        for i, b in enumerate(BANDS_READ):
            read = READ_BAND * period_guess(b)
            dur = (T_START_BANDS if i == 0 else T_SETTLE_BAND) + read
            segs.append(dict(band=b, fine=128, dither=0, dur=dur, read=read, tag=f"band {b}", least=2))

        def make():
            return dco_deck(self.c, segs, ["v(A)"])

        def done(run_dir, log):
            t, (ring,) = read_wave(run_dir / "wave.txt", 1)
            for s in segment_frequencies(t, ring, segs, run_dir.name):
                self.band_hz[s["band"]] = s["f"]
        return make, done

    def lock_band(self):
        read = [self.band_hz[b] for b in BANDS_READ]
        if any(f is None for f in read):
            fail("a band was not measured")
        if any(q <= p for p, q in zip(read, read[1:])):
            print(f"note: the bands read are not in frequency order: {read}", file=sys.stderr)
        self.table = fill_bands(self.band_hz)
        return int(np.argmin([abs(f - self.target) for f in self.table]))

    # ------------------------------------------------------------ DCO: fine curve and neighbours

    def code_segments(self, band, codes, start):
        """Codes stepped at one band, code 0 read again at the end for the drift."""
        read = READ_FINE / (0.9 * self.table[band])
        segs = []
        for i, code in enumerate(list(codes) + [0]):
            segs.append(dict(band=band, fine=code, dither=0, dur=(start if i == 0 else T_SETTLE) + read,
                             read=read, tag=f"band {band} fine {code}", code_band=band,
                             repeat=(i == len(codes))))
        return segs

    def lock_segments(self):
        """The lock band's fine curve, then at FINE 128 DITHER in five segments (0 1 0 1 0) and, at
        FCW 8, VBN and VBP stepped by +-OFFSET_V for the frequency's sensitivities."""
        b = self.band
        segs = self.code_segments(b, FINE_CODES, T_START_FINE)
        for k, d in enumerate((0, 1, 0, 1, 0)):
            segs.append(dict(band=b, fine=128, dither=d, dur=T_DITHER, read=10e-9,
                             tag=f"dither {k}", dither_seg=k))
        if self.noise_reads:
            for name, key in (("vbn", "ofn"), ("vbp", "ofp")):
                for sign in (1, -1):
                    segs.append({"band": b, "fine": 128, "dither": 0, key: sign * OFFSET_V,
                                 "dur": 8e-9, "read": 6e-9, "tag": f"{name} {sign:+d}",
                                 "sens": (name, sign)})
        return segs

    def fine_job(self, which):
        state = {}

        def make():
            b = self.band
            if which == "lock":
                segs = self.lock_segments()
            else:
                segs = []
                for i, s in enumerate(x for x in (b - 1, b + 1) if 0 <= x <= 31):
                    segs += self.code_segments(s, SIDE_CODES, T_START_FINE if i == 0 else T_SETTLE_BAND)
            state["segs"] = segs
            return dco_deck(self.c, segs, ["v(A)", "v(VBNR)", "v(VBPR)"])

        def done(run_dir, log):
            segs = state["segs"]
            t, (ring, vbn, vbp) = read_wave(run_dir / "wave.txt", 3)
            segment_frequencies(t, ring, segs, run_dir.name)
            # the tails' own bias over each read: a step of the series source is shared with the
            # bias's output capacitor, so the tails see less than OFFSET_V
            for seg in (x for x in segs if x.get("read")):
                w = (t >= seg["t1"] - seg["read"]) & (t <= seg["t1"])
                seg["vbn"], seg["vbp"] = float(np.mean(vbn[w])), float(np.mean(vbp[w]))
            for band in sorted({s["code_band"] for s in segs if "code_band" in s}):
                self.fine[band] = self.drift_free(band, [s for s in segs if s.get("code_band") == band])
            if which == "lock":
                self.lock_results(segs)
        return make, done

    def drift_free(self, band, segs):
        """Each code's frequency less the ring's drift, taken as linear between the two reads of
        code 0 (the units' plates still creep at the start)."""
        first, again = segs[0], segs[-1]
        t_mid = {id(s): s["t1"] - s["read"] / 2 for s in segs}
        rate = (again["f"] - first["f"]) / (t_mid[id(again)] - t_mid[id(first)])
        self.figs[f"drift_band{band}_mhz"] = (again["f"] - first["f"]) / 1e6
        return {s["fine"]: s["f"] - rate * (t_mid[id(s)] - t_mid[id(first)])
                for s in segs if not s["repeat"]}

    def lock_results(self, segs):
        d = {s["dither_seg"]: s["f"] for s in segs if "dither_seg" in s}
        # exact for a linear drift
        self.dither_hz = (d[1] + d[3]) / 2 - (d[0] + 2 * d[2] + d[4]) / 4
        self.figs["dither_repeat_mhz"] = (d[0] - d[4]) / 1e6
        if self.noise_reads:
            f = {s["sens"]: s["f"] for s in segs if "sens" in s}
            v = {s["sens"]: s[s["sens"][0]] for s in segs if "sens" in s}
            self.sens = {}
            for n in ("vbn", "vbp"):
                dv = v[(n, 1)] - v[(n, -1)]
                if abs(dv) < 0.2 * OFFSET_V:
                    fail(f"the {n} step moved the tails' bias by only {dv * 1e3:.2f} mV")
                self.sens[n] = (f[(n, 1)] - f[(n, -1)]) / dv
                self.figs[f"sens_step_{n}_mv"] = dv / 2 * 1e3

    def dco_results(self):
        b = self.band
        curve = [self.fine[b][c] for c in FINE_CODES]
        if any(q <= p for p, q in zip(curve, curve[1:])):
            fail(f"band {b}: the fine curve does not rise with the code")
        bands = sorted(self.fine)
        mean_lsb = {x: (self.fine[x][255] - self.fine[x][0]) / 255 for x in bands}
        f128 = {x: self.fine[x][128] for x in bands}
        if any(mean_lsb[x] <= 0 for x in bands):
            fail("a neighbour band's fine range does not rise with the code")
        # the whole range's mean step: about 0.4% from a read, against ~3% for mid-code
        p = np.polyfit(np.log([f128[x] for x in bands]), np.log([mean_lsb[x] for x in bands]), 1)[0]
        self.k_exp = float(p)
        self.lsb = (self.fine[b][160] - self.fine[b][96]) / 64
        self.dither_lsb = self.dither_hz / self.lsb
        # the bands read again at FINE 128 in the fine runs replace their staircase reads
        repeat = f128[b] - self.table[b]
        for x in bands:
            self.band_hz[x] = f128[x]
        self.figs.update({
            "lock_band": b, "band0_mhz": self.band_hz[0] / 1e6, "band31_mhz": self.band_hz[31] / 1e6,
            "lock_band_mhz": f128[b] / 1e6, "lock_band_repeat_mhz": repeat / 1e6,
            "lsb_mhz": self.lsb / 1e6, "fine_range_mhz": (self.fine[b][255] - self.fine[b][0]) / 1e6,
            "k_exp": self.k_exp, "dither_lsb": self.dither_lsb})
        for x in bands:
            self.figs[f"mean_lsb_band{x}_mhz"] = mean_lsb[x] / 1e6
        if self.dither_lsb <= 0:
            fail(f"DITHER lowers the frequency ({self.dither_hz / 1e6:+.4f} MHz)")

    # ------------------------------------------------------------ TDC

    def tdc_job(self):
        return tdc_job(self.c, lambda: (self.band, 1 / self.table[self.band]), self.result_tdc)

    def result_tdc(self, tdc):
        self.tdc_params = tdc["params"]
        self.figs.update(tdc["figs"])


    # ------------------------------------------------------------ ISF

    def isf_plan(self):
        b = self.band
        t_v = 1 / self.table[b]
        spacing = (KICK_SPACING + 1 / KICKS) * t_v
        t_first = T_START_ISF + 0.25 * t_v
        times = [t_first + k * spacing for k in range(KICKS)]
        dur = times[-1] + spacing + 1.5 * t_v
        segs = [dict(band=b, fine=128, dither=0, dur=dur, read=0, tag="isf")]
        return segs, times, spacing

    def isf_job(self, kicked):
        saves = ["v(A)", "v(B)", "v(C)", "v(VBNR)", "v(VBPR)", "v(VDDA)", "v(VSSA)"]

        def make():
            segs, times, _ = self.isf_plan()
            return dco_deck(self.c, segs, saves, kicks=(KICK_Q if kicked else 0.0, times))

        def done(run_dir, log):
            self.isf_waves[kicked] = read_wave(run_dir / "wave.txt", len(saves))
        return make, done

    def isf_results(self):
        segs, times, spacing = self.isf_plan()
        t_r, ref = self.isf_waves[False]
        t_k, kick = self.isf_waves[True]
        t_v = 1 / self.table[self.band]
        settled = t_r > T_START_ISF / 2
        # every crossing of A, B and C, both ways, in both runs
        pairs, rises = [], {}
        for n in range(3):
            for sign in (1, -1):
                a = loop.ring_edges(t_r[settled], sign * ref[n][settled])
                b = loop.ring_edges(t_k[t_k > t_r[settled][0]], sign * kick[n][t_k > t_r[settled][0]])
                a = a[a > t_r[settled][0] + t_v]   # an edge at the window's start may be missed in one run
                near = np.searchsorted(b, a).clip(1, len(b) - 1)
                near = np.where(np.abs(b[near - 1] - a) < np.abs(b[near] - a), near - 1, near)
                d = b[near] - a
                if len(a) < KICKS * KICK_SPACING or np.max(np.abs(d[:-1])) > t_v / 4:
                    fail("the kicked ring's edges do not pair with the reference's")
                pairs.append((a[:-1], d[:-1]))
                if sign > 0:
                    rises[n] = a
        swing = float(np.ptp(ref[0][settled]))

        def shift_at(t1):
            """Mean edge shift (kicked less reference) over the cycle before t1."""
            s = np.concatenate([d[(a >= t1 - 0.7 * t_v) & (a < t1 - 0.05 * t_v)] for a, d in pairs])
            if len(s) < 3:
                fail(f"too few edges before {t1 * 1e9:.2f} ns to read a kick's phase")
            return float(np.mean(s))

        shifts = [shift_at(times[0] - 0.1 * t_v)] + [shift_at(t + spacing - 0.1 * t_v) for t in times]
        theta, dphi_dq = [], []
        for k, t in enumerate(times):
            last = rises[0][rises[0] < t]
            if not len(last):
                fail("no ring edge before a kick")
            theta.append(((t - last[-1]) / t_v) % 1.0)
            dphi_dq.append(-2 * math.pi * (shifts[k + 1] - shifts[k]) / t_v / KICK_Q)
        order = np.argsort(theta)
        self.isf_theta = np.array(theta)[order]
        self.isf_g = np.array(dphi_dq)[order]          # rad per coulomb, kicks into node A
        self.figs["isf_first_shift_fs"] = shifts[0] * 1e15

        # node B and C lag A by a fixed part of the cycle
        cyc = rises[0][-8:-2]
        self.node_lag = [0.0]
        for n in (1, 2):
            lag = [((rises[n][rises[n] > x][0] - x) / t_v) % 1.0 for x in cyc]
            self.node_lag.append(float(np.median(lag)))

        # the bias points: one late cycle of the reference
        t0 = rises[0][-3]
        self.points = []
        for j in range(NOISE_POINTS):
            tj = t0 + j / NOISE_POINTS * t_v
            self.points.append([float(np.interp(tj, t_r, ref[n])) for n in range(3)])
        late = t_r > T_START_ISF
        self.ring_dc = {k: float(np.mean(ref[i][late])) for i, k in
                        ((3, "VBN"), (4, "VBP"), (5, "VDDA"), (6, "VSSA"))}
        self.swing = swing
        self.f0 = 1 / np.mean(np.diff(rises[0][rises[0] > T_START_ISF]))

    def gamma(self, node, theta):
        """dphi/dq of a ring node at phase theta (cycles from A's rise), from A's kicks."""
        return np.interp((np.asarray(theta) - self.node_lag[node]) % 1.0, self.isf_theta, self.isf_g,
                         period=1.0)

    # ------------------------------------------------------------ noise

    def noise_job(self):
        def make():
            vdd = self.c["vdd"]
            codes = [f"vband{k} BAND{k} 0 {vdd * ((self.band >> k) & 1):g}" for k in range(5)]
            codes += [f"vfine{k} FINE{k} 0 {vdd * ((128 >> k) & 1):g}" for k in range(8)]
            codes.append("vdither DITHER 0 0")
            points = []
            for j, (va, vb, vc) in enumerate(self.points):
                points += [f"alter vha dc = {va:.6f}", f"alter vhb dc = {vb:.6f}",
                           f"alter vhc dc = {vc:.6f}", "ac lin 1 1e9 1e9",
                           "let cn = abs(imag(vha#branch))/(2*pi*1e9)", f'echo "cnode {j} $&cn"',
                           "destroy all"]
                for n, node in enumerate("abc"):
                    points += [f"noise v(h{node}) vha lin 1 {F_NOISE:g} {F_NOISE:g} 1",
                               "setplot noise1", f"write n_{node}_{j}.raw", "destroy all"]
            return fill("noise.spice", {
                "HEADER": self.c["header"], "NETLIST": self.c["netlist"],
                "VDDA": f"{self.ring_dc['VDDA']:.6f}", "VSSA": f"{self.ring_dc['VSSA']:.6f}",
                "VBN": f"{self.ring_dc['VBN']:.6f}", "VBP": f"{self.ring_dc['VBP']:.6f}",
                "CODES": "\n".join(codes), "DCO": self.c["dco_body"],
                "KN": f"{self.sens['vbn'] / 1e6:.6g}", "KP": f"{self.sens['vbp'] / 1e6:.6g}",
                "POINTS": "\n".join(points)})

        def done(run_dir, log):
            self.noise_dir, self.noise_log = run_dir, log
        return make, done

    def noise_results(self):
        run_dir, log = self.noise_dir, self.noise_log
        cn = re.findall(r"^cnode (\d+) (\S+)", log, re.M)
        if len(cn) != NOISE_POINTS:
            fail(f"the noise deck printed {len(cn)} node capacitances, not {NOISE_POINTS}")
        c_node = float(np.mean([float(x[1]) for x in cn]))
        q_max = c_node * self.swing
        theta = np.arange(NOISE_POINTS) / NOISE_POINTS

        # ring: thermal as <g^2 S>, flicker per device as <g sqrt(K)>^2 (K = S(f) f)
        white, flick = 0.0, 0.0
        for n, node in enumerate("abc"):
            g = self.gamma(n, theta)
            s_th = np.zeros(NOISE_POINTS)
            k_dev = {}
            for j in range(NOISE_POINTS):
                fl, th = noise_split(read_raw(run_dir / f"n_{node}_{j}.raw"))
                s_th[j] = th
                for dev, s in fl.items():
                    k_dev.setdefault(dev, np.zeros(NOISE_POINTS))[j] = s * F_NOISE
            white += float(np.mean(g ** 2 * s_th))
            flick += sum(float(np.mean(g * np.sqrt(k))) ** 2 for k in k_dev.values())
        ring_a2 = white / (8 * math.pi ** 2)
        ring_a3 = flick / (8 * math.pi ** 2)

        # bias: frequency noise of VBN and VBP through the sensitivities (fs in MHz)
        vbn_op, vbp_op = log_figure(log, "bias_op_vbn"), log_figure(log, "bias_op_vbp")
        if abs(vbn_op - self.ring_dc["VBN"]) > 0.05 or abs(vbp_op - self.ring_dc["VBP"]) > 0.05:
            fail(f"the bias copy sits at VBN {vbn_op:.3f}, VBP {vbp_op:.3f} V against "
                 f"{self.ring_dc['VBN']:.3f}, {self.ring_dc['VBP']:.3f} V in the running ring")
        raw = read_raw_points(run_dir / "bias.raw")
        i = int(np.argmin(np.abs(raw["frequency"] - F_NOISE)))
        fl_names = [k for k in raw if k.startswith("onoise.") and "1overf" in k]
        s_fl = sum(raw[k][i] ** 2 for k in fl_names) * 1e12
        s_tot = raw["onoise_spectrum"][i] ** 2 * 1e12
        bias_a2 = max(s_tot - s_fl, 0.0) / 2
        bias_a3 = s_fl * F_NOISE / 2

        g_grid = np.linspace(0, 1, 720, endpoint=False)
        gam = self.gamma(0, g_grid) * q_max
        sources = {"ring_thermal": {"a2": ring_a2, "a3": 0.0}, "ring_flicker": {"a2": 0.0, "a3": ring_a3},
                   "bias": {"a2": bias_a2, "a3": bias_a3}}
        a2 = sum(s["a2"] for s in sources.values())
        a3 = sum(s["a3"] for s in sources.values())
        self.noise = {
            "basis": "estimate: ISF from charge kicks in a transient and device noise from .noise at "
                     "the cycle's bias points (ngspice's devices are silent in transient)",
            "f0_hz": float(self.f0), "a2": a2, "a3": a3, "sources": sources,
            "isf": {"rms": float(np.sqrt(np.mean(gam ** 2))), "dc": float(np.mean(gam)),
                    "qmax_fc": q_max * 1e15,
                    "theta": [round(2 * math.pi * x, 5) for x in self.isf_theta],
                    "gamma": [round(float(x * q_max), 5) for x in self.isf_g]}}

        def dbc(a2_, a3_, df=1e6):
            total = a2_ / df ** 2 + a3_ / df ** 3
            return 10 * math.log10(total) if total > 0 else float("-inf")
        self.figs.update({
            "f0_mhz": self.f0 / 1e6, "isf_rms": self.noise["isf"]["rms"], "isf_dc": self.noise["isf"]["dc"],
            "qmax_fc": q_max * 1e15, "c_node_ff": c_node * 1e15, "swing_v": self.swing,
            "node_lag_b": self.node_lag[1], "node_lag_c": self.node_lag[2],
            "dfdvbn_mhz_per_v": self.sens["vbn"] / 1e6, "dfdvbp_mhz_per_v": self.sens["vbp"] / 1e6,
            "bias_fnoise_hz_rthz": math.sqrt(s_tot), "l1mhz_dbc": dbc(a2, a3), "l1mhz_ring_thermal_dbc": dbc(ring_a2, 0),
            "l1mhz_ring_flicker_dbc": dbc(0, ring_a3), "l1mhz_bias_dbc": dbc(bias_a2, bias_a3),
            "corner_1f3_hz": a3 / a2 if a2 > 0 else float("inf"),
            "sigma_t_fs": math.sqrt(a2 / self.f0 ** 3) * 1e15})

    # ------------------------------------------------------------ drift at a held code

    def drift_job(self, name, temp, vdda, codes):
        """The lock band at the codes given, the bias's operating point found at this temperature
        and VDDA and held through the ring's start."""
        state = {}

        def make():
            b = self.band
            slow = max(0.4, 1 - DRIFT_SLOW * max(0.0, self.c["temp"] - temp))
            read = READ_DRIFT / (0.9 * self.table[b] * slow)
            segs = [dict(band=b, fine=code, dither=0, dur=(T_START_DRIFT if i == 0 else T_SETTLE) + read,
                         read=read, tag=f"{name}, fine {code}") for i, code in enumerate(codes)]
            state["segs"] = segs
            return dco_deck(self.c, segs, ["v(A)", "v(VBNR)", "v(VBPR)"], point=(temp, vdda))

        def done(run_dir, log):
            segs = state["segs"]
            t, (ring, vbn, vbp) = read_wave(run_dir / "wave.txt", 3)
            segment_frequencies(t, ring, segs, run_dir.name)
            w = (t >= segs[0]["t1"] - segs[0]["read"]) & (t <= segs[0]["t1"])
            dev = max(abs(float(np.mean(vbn[w])) - log_figure(log, "op_vbn")),
                      abs(float(np.mean(vbp[w])) - log_figure(log, "op_vbp")))
            if dev > BIAS_SETTLED:
                fail(f"drift {name}: the tails' bias sits {dev * 1e3:.1f} mV off its operating point")
            f = {s["fine"]: s["f"] for s in segs}
            point = dict(temp=temp, vdda=vdda, f=f[128], bias_dev=dev)
            if 96 in f and 160 in f:
                point["lsb"] = (f[160] - f[96]) / 64
            self.drift_reads[name] = point
        return make, done

    def drift_results(self):
        d = drift_coefficients(self.drift_reads, self.c["temp"], self.c["vdd"])
        self.drift = {"t_corner": self.c["temp"], "vdda": self.c["vdd"], "band": self.band, "fine": 128,
                      **{k: (v if k == "table" else float(v)) for k, v in d.items()},
                      "reads": {n: {k: float(v) for k, v in x.items()} for n, x in self.drift_reads.items()}}
        self.figs.update({k: v for k, v in d.items() if k.startswith(("dfdt", "dfdv"))})
        self.figs.update({f"drift_{k}": v for k, v in d.items()
                          if k.startswith(("speed", "lin_err", "lsb_scale", "vdda_bend"))})
        for name, x in self.drift_reads.items():
            self.figs[f"drift_{name}_mhz"] = x["f"] / 1e6
        self.figs["drift_temp2_c"] = self.drift_reads["temp"]["temp"]
        self.figs["drift_bias_dev_mv"] = max(x["bias_dev"] for x in self.drift_reads.values()) * 1e3

    # ------------------------------------------------------------ the whole run

    def run(self):
        t_start = time.time()
        fcw8 = self.noise_reads
        jobs = Jobs(self.out)
        self.fine, self.isf_waves, self.drift_reads, self.drift = {}, {}, {}, None
        delays = Delays(self.c, self.a.fcw)

        def after_bands():
            if not hasattr(self, "band"):
                self.band = self.lock_band()
        jobs.add("bands", [], *self.band_job())
        make, done = self.tdc_job()
        jobs.add("tdc", ["bands"], (lambda m=make: (after_bands(), m())[1]), done)
        for name in ("fine_lock", "fine_sides"):
            make, done = self.fine_job(name.split("_")[1])
            jobs.add(name, ["bands"], (lambda m=make: (after_bands(), m())[1]), done)
        if fcw8:
            for name, kicked in (("isf_kicked", True), ("isf_ref", False)):
                make, done = self.isf_job(kicked)
                jobs.add(name, ["bands"], (lambda m=make: (after_bands(), m())[1]), done)
        delays.add_jobs(jobs)
        drift = drift_points(self.c["temp"], self.c["vdd"]) if fcw8 else {}
        for name, point in drift.items():
            make, done = self.drift_job(name, *point)
            jobs.add(f"drift_{name}", ["bands"], (lambda m=make: (after_bands(), m())[1]), done)
        if fcw8:
            make, done = self.noise_job()
            jobs.add("noise", ["isf_kicked", "isf_ref", "fine_lock"],
                     (lambda m=make: (self.isf_results(), m())[1]), done)
        jobs.run()

        self.dco_results()
        self.delays = delays.result()
        self.figs.update(delays.figs)
        if fcw8:
            self.noise_results()
            self.drift_results()
        part = {"dco": ["bands", "fine_lock", "fine_sides"], "tdc": ["tdc"],
                "isf": ["isf_kicked", "isf_ref"], "noise": ["noise"], "delays": ["delays", "codes"],
                "drift": [f"drift_{n}" for n in drift]}
        minutes = {k: sum(jobs.walls.get(n, 0.0) for n in v) / 60 for k, v in part.items()}
        for name in jobs.walls:
            self.figs[f"t_{name}_s"] = jobs.walls[name]
            self.figs[f"cpu_{name}_s"] = jobs.cpu[name]
        self.figs["cpu_s"] = sum(jobs.cpu.values())
        self.figs["wall_s"] = time.time() - t_start
        self.write(minutes)

    def write(self, minutes):
        b = self.band
        params = {
            "corner": self.a.corner, "fcw": self.a.fcw, "source": "schematic", "f_ref_hz": F_REF,
            "vdd": self.c["vdd"], "temp": self.c["temp"],
            "dco": {"band_hz": [None if f is None else float(f) for f in self.band_hz],
                    "fine_bands": [b], "fine_codes": FINE_CODES,
                    "fine_hz": [[float(self.fine[b][c]) for c in FINE_CODES]],
                    "dither_lsb": float(self.dither_lsb), "k_exp": self.k_exp},
            "tdc": self.tdc_params,
            "delays": self.delays,
            "noise": self.noise if self.noise_reads else None,
            "pull": self.pull,
            "drift": self.drift,
            "minutes": {k: round(minutes[k], 3) for k in ("dco", "tdc", "isf", "noise", "drift")}}
        (self.out / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        self.figs["delays_minutes"] = minutes["delays"]
        for k, v in self.figs.items():
            if isinstance(v, list):
                for i, x in enumerate(v):
                    print(f"{k}_{i} = {x:.6g}")
            else:
                print(f"{k} = {v:.6g}")
        print(f"band = {b}")
        sys.stdout.flush()


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--header", required=True, help="corner header ($SIGNOFF_HEADER)")
    ap.add_argument("--netlist", required=True, help="the blocks' netlists joined ($SIGNOFF_NETLIST)")
    ap.add_argument("--corner", required=True, choices=CORNER_NAMES)
    ap.add_argument("--fcw", type=int, required=True, choices=[6, 7, 8])
    ap.add_argument("--out", required=True, help="run folder; params.json is written here")
    ap.add_argument("--pull", help="pull curve (default model/pull_<corner>.json)")
    ap.add_argument("--loop-only", action="store_true",
                    help="the blocks for the loop's lock and tones alone: no sensitivities, ISF, noise or drift")
    Measure(ap.parse_args()).run()


if __name__ == "__main__":
    main()
