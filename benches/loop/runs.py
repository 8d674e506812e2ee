# ------------------------------------------------------------------------------------------------
# runs.py  the loop bench's step, lock and settling runs
# ------------------------------------------------------------------------------------------------
"""Every run starts in TRACK from the corner's preset (loop.tune) with a phase error:

  step run     whole transistor loop, in lock, 0.5 UI FREF step at edge STEP_EDGE, 40 reference
               cycles: cycle_errors, cycles_checked, spur_dbc
  lock run     whole transistor loop, 0.1 UI phase error, exactly 800 DCO cycles: lock_us,
               power_mw, spur over its last 20 reference cycles
  settling run the loop with the oscillator, counter and divider as stand-ins fitted to this
               corner's tuning, the other blocks transistors, 0.1 UI, 800 DCO cycles:
               fitted_lock_us

Every run holds FREF low for its first T_FREF0 while the bias settles. The whole deck first runs
FREQ_EDGES reference cycles in TRACK from the tuning's preset, and the preset moves to the code at
which the DCO's edges in that run give FCW f_R (loop.deck_code). Each kind of deck
then runs PHASE_EDGES reference cycles to read the phase error that R_R's alignment leaves, and
FREF is delayed from that.
"""
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import loop  # noqa: E402

ROOT = loop.ROOT
STEP_CYCLES = 40        # reference cycles of the step run (320 DCO cycles at FCW 8)
LOCK_DCO_CYCLES = 800   # DCO cycles of the lock and settling runs
PHASE_EDGES = 8         # reference cycles of a phase run
FREQ_EDGES = 14         # reference cycles of the frequency run (in TRACK from the tuning's preset)
SPUR_CYCLES = 20        # reference cycles at a run's end for its spur
START_TOLERANCE = 0.06  # UI: a run's first phase error against the one it asked for
SAVES = ["v(I)", "v(LOCK)", "i(vsup)", "v(xtop.CKVD)", "v(xtop.CKR)"]


class RunMismatch(Exception):
    """A run that is not the one asked for (its start), so its figures are not printed."""


def fitted_dco(tuning):
    """The DCO stand-in fitted to this corner's tuning: f = f0 + K*(FINE + DITHER), K the measured
    LSB about the lock code (BAND is held by the preset), and CKV's measured edge time."""
    text = (ROOT / "benches/behavioural/dco.spice").read_text()
    lsb = tuning["lsb_hz"]
    f_zero = tuning["f0"] - lsb * tuning["fine"]
    new = f"+ f0={f_zero:.9e} rband=1 kfine={lsb:.9e} fofs=0 fset=0 tset=1"
    text, n = re.subn(r"^\+ f0=\S+ rband=\S+ kfine=\S+ fofs=\S+ fset=\S+ tset=\S+", new, text, flags=re.M)
    text, m = re.subn(r"^\+ edge=\S+", f"+ edge={tuning['edge_s']:.4e}", text, flags=re.M)
    if (n, m) != (1, 1):
        raise SystemExit("runs: the DCO stand-in's parameter lines were not found")
    return text


def stand_in(name):
    return (ROOT / f"benches/behavioural/{name}.spice").read_text()


class Corner:
    def __init__(self, run_root, header, netlist, fcw, vdd):
        self.root = pathlib.Path(run_root)
        self.root.mkdir(parents=True, exist_ok=True)
        self.header, self.fcw, self.vdd = header, fcw, vdd
        self.t_v = 1 / (fcw * loop.F_REF)
        self.netlist = loop.dedupe_netlist(netlist, self.root / "cells_once.spice")
        self.tuning = loop.tune(self.root / "tune", header, self.netlist, fcw, vdd)
        self.preset_fitted = dict(band=self.tuning["band"], yi=self.tuning["yi"])
        self.preset = dict(self.preset_fitted)
        self.fine_ref = self.tuning["code"]
        self.freq_error = None
        self.fitted_net = loop.dedupe_netlist(
            netlist, self.root / "cells_fitted.spice",
            replace={"dco": fitted_dco(self.tuning), "counter": stand_in("counter"),
                     "div2": stand_in("div2")})
        self.mos = loop.mos_instances(self.netlist)
        self.mos_fitted = loop.mos_instances(self.fitted_net)

    def figures(self):
        t = self.tuning
        return {"tune_band": t["band"], "tune_code": t["code"], "tune_lsb_mhz": t["lsb_hz"] / 1e6,
                "tune_dither_lsb": t["dither_hz"] / t["lsb_hz"], "tune_edge_ps": t["edge_s"] * 1e12,
                "tune_vbn": t["vbn"], "tune_vbp": t["vbp"], "tune_start_error_ppm": t["start_error"] * 1e6,
                "mos_instances": self.mos,
                "fitted_mos_instances": self.mos_fitted}

    def start(self, name, netlist, edges, tstop):
        run_dir = self.root / name
        run_dir.mkdir(exist_ok=True)
        loop.logic_build(run_dir, self.preset if netlist == self.netlist else self.preset_fitted)
        top = loop.top_with_hold(run_dir, self.tuning["bias"])
        deck = loop.top_deck(self.header, netlist, top, self.fcw, self.vdd, tstop, edges, SAVES,
                             ring_ic=netlist == self.netlist, bias=self.tuning["bias"])
        return loop.run_ngspice(run_dir, deck, "run", wait=False)

    def freq_job(self):
        """The whole deck in TRACK from the tuning's preset, FREQ_EDGES reference cycles."""
        tstop = loop.T_FREF0 + (FREQ_EDGES - 0.5) / loop.F_REF
        return self.start("freq", self.netlist, loop.fref_edges(FREQ_EDGES + 1, 0.0, self.t_v), tstop)

    def correct(self, job):
        """Move the transistor deck's preset to the code at which its own DCO runs at FCW f_R.

        The tuning deck carries the DCO's loads but not the rest of the IP, and the whole deck ran
        0.2 to 0.7% away from it at the same code (tt, ff_cold). The code is read from the DCO's
        edges in the loop's own conditions (window, logic, dither), so that the preset is right to
        a fraction of an LSB there."""
        loop.finish(job)
        rows = loop.read_monitor(job["run_dir"])
        wave_t, waves = loop.read_wave(job["run_dir"], len(SAVES))
        ckvd = waves[SAVES.index("v(xtop.CKVD)")]
        t = self.tuning
        code_ref = 128 + self.preset["yi"] / 65536
        code, rms = loop.deck_code(rows, wave_t, ckvd, self.vdd, t["dither_hz"] / t["lsb_hz"],
                                   t["lsb_hz"], t["target"])
        if not 8 <= code <= 247:
            raise SystemExit(f"runs: the whole deck needs fine code {code:.1f} at the preset band")
        self.freq_error = (code_ref - code) * t["lsb_hz"] / t["target"]
        self.preset["yi"] = int(round((code - 128) * 65536))
        self.fine_ref = code
        return {"deck_freq_error_ppm": self.freq_error * 1e6, "deck_code": code,
                "deck_fit_rms_cycles": rms}

    def phase_jobs(self, kinds):
        """Start the phase runs of the deck kinds asked for ("transistor", "fitted")."""
        tstop = loop.T_FREF0 + (PHASE_EDGES - 0.5) / loop.F_REF
        edges = loop.fref_edges(PHASE_EDGES + 1, 0.0, self.t_v)
        return {k: self.start(f"phase_{k}", self.net_of(k), edges, tstop) for k in kinds}

    def net_of(self, kind):
        return self.netlist if kind == "transistor" else self.fitted_net

    def phase_result(self, job):
        loop.finish(job)
        return loop.first_phase(loop.read_monitor(job["run_dir"]))

    def edges(self, residual, target_ui, n, step=False):
        delay = loop.fref_delay(residual, target_ui, self.t_v)
        return loop.fref_edges(n, delay, self.t_v, loop.STEP_EDGE if step else None,
                               0.5 if step else 0.0)

    def start_step(self, residual):
        tstop = loop.T_FREF0 + STEP_CYCLES / loop.F_REF
        return self.start("step", self.netlist, self.edges(residual, 0.0, STEP_CYCLES + 2, True), tstop)

    def start_lock(self, residual, kind="transistor"):
        tstop = loop.T_FREF0 + LOCK_DCO_CYCLES * self.t_v
        n = int(tstop * loop.F_REF) + 2
        name = "lock" if kind == "transistor" else "settle"
        return self.start(name, self.net_of(kind), self.edges(residual, 0.1, n), tstop)

    # ------------------------------------------------------------ evaluation

    def cost(self, job, log, prefix):
        tran = loop.analysis_seconds(log)
        t_run = float(re.findall(r"tran \S+ (\S+)", (job["run_dir"] / "run.sp").read_text())[0])
        return {f"{prefix}_s_per_cycle": tran / (t_run / self.t_v), f"{prefix}_minutes": tran / 60}

    def start_phase(self, rows, target, prefix):
        """The first valid phase error of a run against the one it asked for."""
        got = loop.first_phase(rows)
        err = (got - target + 0.5) % 1.0 - 0.5
        if abs(err) > START_TOLERANCE:
            raise RunMismatch(f"started at {got:.3f} UI, not {target:g} UI")
        return {f"{prefix}_start_ui": got}

    def spur(self, t, v_i, rows):
        import numpy as np
        t_end = rows[-1]["t"]
        window = t >= t_end - SPUR_CYCLES / loop.F_REF
        tc = loop.crossings(t[window], v_i[window], self.vdd / 2)
        if len(tc) < 4 * SPUR_CYCLES:
            raise SystemExit(f"runs: {len(tc)} output edges in the spur window")
        return loop.spur_dbc(np.asarray(tc))[0]

    def step_figures(self, job):
        _, log = loop.finish(job)
        rows = loop.read_monitor(job["run_dir"])
        t, (v_i, v_lock, i_sup, ckvd, ckr) = loop.read_wave(job["run_dir"], len(SAVES))
        figs = self.cost(job, log, "step")
        figs.update(self.start_phase(rows, 0.0, "step"))
        checked, count_errors, _ = loop.count_check(rows, t, ckvd, ckr, self.vdd)
        step_t = loop.T_FREF0 + loop.STEP_EDGE / loop.F_REF
        first = next(k for k, r in enumerate(rows) if r["t"] > step_t)
        sign_checked, sign_errors = loop.sign_check(rows, self.fine_ref, first, -1)
        if sign_checked == 0:
            raise SystemExit("runs: no cycle of the step run had a phase error to check the sign on")
        figs.update({"cycles_checked": checked, "count_errors": count_errors,
                     "sign_checked": sign_checked, "sign_errors": sign_errors,
                     "cycle_errors": count_errors + sign_errors,
                     "step_min_phase_ui": min(r["phi"] for r in rows[first:]),
                     "step_spur_dbc": self.spur(t, v_i, rows)})
        return figs, rows

    def lock_figures(self, job, prefix):
        import numpy as np
        _, log = loop.finish(job)
        rows = loop.read_monitor(job["run_dir"])
        figs = self.cost(job, log, prefix)
        figs.update(self.start_phase(rows, 0.1, prefix))
        t_lock = loop.lock_time(rows)
        if t_lock is None:
            print(f"note: {prefix} run: LOCK did not rise and hold to the end", file=sys.stderr)
            return figs, rows, None
        figs[f"{prefix}_lock_us"] = t_lock * 1e6
        if prefix == "lock":
            t, (v_i, v_lock, i_sup, ckvd, ckr) = loop.read_wave(job["run_dir"], len(SAVES))
            window = t >= t_lock
            tw, iw = t[window], i_sup[window]
            if tw[-1] - tw[0] < 5 / loop.F_REF:
                print("note: lock run: locked end shorter than 5 reference cycles, no power",
                      file=sys.stderr)
            else:
                figs["power_mw"] = -self.vdd * np.trapezoid(iw, tw) / (tw[-1] - tw[0]) * 1e3
            figs["lock_spur_dbc"] = self.spur(t, v_i, rows)
            figs.update(loop.r1_checks(rows, loop.n6_of_logic()))
        return figs, rows, t_lock
