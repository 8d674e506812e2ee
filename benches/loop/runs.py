# ------------------------------------------------------------------------------------------------
# runs.py  the loop bench's corner: measurements, the run and its figures
# ------------------------------------------------------------------------------------------------
"""A corner's preset comes from the blocks measured at that corner: the tuning deck gives the
band, the fine code and the LSB (K_DCO), the TDC deck the step and the offset, and the logic is
compiled with N6, the offset and the gains for that K_DCO, as calibration would set them.

One run of the whole deck then gives every loop figure (loop.py has its form): the frequency with
the window forced and in TRACK's timing at a held code, the drift in lock before the step, the
settling after it, the count and sign of every cycle, the spur and the power over the held cycles.
"""
from concurrent.futures import ThreadPoolExecutor
import json
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import loop  # noqa: E402
import logic_power  # noqa: E402

ROOT = loop.ROOT
sys.path.insert(0, str(ROOT / "benches/model"))
import measure  # noqa: E402
# FREFD and CKVP place the ring's phase at the first edge in lock for the loop model's start
SAVES = ["v(I)", "v(LOCK)", "i(vsup)", "v(xtop.CKVD)", "v(xtop.CKR)", "v(RING)", "v(xtop.FREFD)",
         "v(xtop.CKVP)"]
ALPHA_N = 3590 / 2 ** 16   # the gains gain_cal sets (rtl/gain_cal.sv ALPHA_N, RHO_N): 1.5 MHz,
RHO_N = 787 / 2 ** 20      # zeta ~1, with the proportional path four CKR cycles from edge to FINE
DRIFT_LIMIT = 0.002                           # UI a reference cycle before the step
START_LIMIT = 1 / 16                          # UI: the run must start inside the lock window
PULL_OFFSET_HZ = 4e6                          # the pull run's offset from lock: one UI in 25 cycles
PULL_CYCLES = 48                              # last FREF edge of the pull run
PULL_FROM = loop.LOCK_FROM                    # first FREF edge of the pull run that is read
MODEL_FIRST = 3                               # the loop model's first edge after its deposit


def mismatch_pct(model, reference):
    """The rms difference of two phase-error sequences, each less its settled value (the mean of
    its last LOCK_HOLD edges), over the reference's own rms, in %."""
    import numpy as np
    m = model - model[-loop.LOCK_HOLD:].mean()
    r = reference - reference[-loop.LOCK_HOLD:].mean()
    return float(np.sqrt(np.mean((m - r) ** 2)) / np.sqrt(np.mean(r ** 2)) * 100)


class RunMismatch(Exception):
    """A run that is not the one asked for (its start or its preset), so its loop figures are not
    printed; the figures read before that are carried."""

    def __init__(self, why, figs):
        super().__init__(why)
        self.figs = figs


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
    def __init__(self, run_root, header, netlist, fcw, vdd, corner, ckr_delay=loop.CKR_DELAY):
        self.root = pathlib.Path(run_root)
        self.corner = corner
        self.ckr_delay = ckr_delay
        self.root.mkdir(parents=True, exist_ok=True)
        self.header, self.fcw, self.vdd = header, fcw, vdd
        self.t_v = 1 / (fcw * loop.F_REF)
        self.netlist = loop.dedupe_netlist(netlist, self.root / "cells_once.spice")
        with ThreadPoolExecutor(2) as pool:
            tdc = pool.submit(measure.measure_tdc, header, netlist, corner, fcw, self.root / "tdc")
            delays = pool.submit(measure.measure_delays, header, netlist, corner, fcw, self.root / "delays")
            self.tuning = loop.tune(self.root / "tune", header, self.netlist, fcw, vdd)
            self.delays = delays.result()
            self.tdc = tdc.result()
        self.mos = loop.mos_instances(self.netlist)
        self.fitted_net = loop.dedupe_netlist(
            netlist, self.root / "cells_fitted.spice",
            replace={"dco": fitted_dco(self.tuning), "counter": stand_in("counter"),
                     "div2": stand_in("div2")})

    def logic_params(self):
        """What calibration would set at this corner, from the blocks measured here."""
        k_dco = self.tuning["lsb_hz"]
        tdc = self.tdc["figs"]
        n6 = self.t_v / 6 / (tdc["tdc_step_ps"] * 1e-12)
        scale = loop.F_REF / (6 * k_dco)
        return {"FCW_RST": self.fcw,
                "INV_N6": int(round(256 / n6)),
                "TDC_OFS": int(round(tdc["tdc_ofs_taps"] * 256)),
                "ALPHA": int(round(ALPHA_N * scale * 256)),
                "RHO": int(round(RHO_N * scale * 4096))}

    def figures(self):
        t = self.tuning
        params = self.logic_params()
        return {"tune_band": t["band"], "tune_code": t["code"], "tune_lsb_mhz": t["lsb_hz"] / 1e6,
                "tune_dither_lsb": t["dither_hz"] / t["lsb_hz"], "tune_vbn": t["vbn"],
                "tune_vbp": t["vbp"], **self.tdc["figs"], "logic_inv_n6": params["INV_N6"],
                "logic_tdc_ofs": params["TDC_OFS"], "logic_alpha": params["ALPHA"],
                "logic_rho": params["RHO"], "mos_instances": self.mos,
                **{f"delay_{k}": v for k, v in self.delays.items()}}

    def plan(self, name, preset_offset_hz=0.0, end_fref=loop.END_FREF, step=True, start_ui=0.0,
             kind="transistor"):
        t = self.tuning
        pauses = [loop.fref_time(loop.RELEASE_EDGE - 1, 0.0) - 2e-9]
        if step:
            pauses.append(loop.fref_time(loop.STEP_FREF, 0.0) - 2e-9)
        return {"name": name, "fcw": self.fcw, "vdd": self.vdd, "t_v": self.t_v,
                "lsb_hz": t["lsb_hz"], "dither_lsb": t["dither_hz"] / t["lsb_hz"],
                "target": t["target"], "yi": t["yi"], "preset_offset_hz": preset_offset_hz,
                "bias": t["bias"], "pauses": pauses, "step": step, "end_fref": end_fref,
                "start_ui": start_ui, "kind": kind, "ckr_delay": self.ckr_delay,
                "tstop": loop.fref_time(end_fref, 0.0) + 2.5 * self.t_v + 2e-9}

    def pull_plan(self, offset_hz=PULL_OFFSET_HZ, cycles=PULL_CYCLES):
        """Codes held offset_hz above lock with no dither (an integer code), the window in TRACK's
        timing, FREF undisturbed: FREF's landing phase slides about one UI in PULL_CYCLES."""
        plan = self.plan("pull", end_fref=cycles, step=False)
        plan.update({"pull": True, "pull_offset_hz": offset_hz})
        return plan

    def start(self, plan):
        run_dir = self.root / plan["name"]
        run_dir.mkdir(exist_ok=True)
        for old in list(run_dir.glob("release*")) + list(run_dir.glob("fref*.raw")) + \
                list(run_dir.glob("part*.txt")) + [run_dir / "out.txt", run_dir / "plates.txt", run_dir / loop.LOG_NAME]:
            old.unlink(missing_ok=True)
        params = {"PRESET": 1, "PRESET_BAND": self.tuning["band"], "PRESET_YI": plan["yi"],
                  "PRESET_EDGE": loop.PRESET_EDGE, "GATE_EDGE": loop.GATE_EDGE,
                  "RELEASE_EDGE": loop.RELEASE_EDGE, "ALIGN_AFTER": loop.ALIGN_AFTER,
                  "HOLD_OPEN": int(bool(plan.get("pull")))}
        params.update(self.logic_params())
        loop.logic_build(run_dir, params)
        (run_dir / "plan.json").write_text(json.dumps(plan, indent=1))
        top = loop.top_with_hold(run_dir, self.tuning["bias"])
        netlist = self.netlist if plan["kind"] == "transistor" else self.fitted_net
        deck = loop.top_deck(self.header, netlist, top, self.fcw, self.vdd, plan, self.saves(plan))
        return loop.run_ngspice(run_dir, deck, "run", wait=False)

    def saves(self, plan):
        return [s.replace("RING", loop.ring_node(plan["kind"])) for s in SAVES]

    # ------------------------------------------------------------ evaluation

    def cost(self, log, plan, prefix):
        """Analysis time of the tuning part (to the first pause) and of the whole run."""
        times = [float(x) for x in re.findall(r"Total analysis time \(seconds\)\s*=\s*(\S+)", log)]
        if len(times) != len(plan["pauses"]) + 1:
            raise SystemExit(f"runs: {len(times)} analysis times in the log of {plan['name']}")
        cycles = plan["tstop"] / self.t_v
        tune_cycles = plan["pauses"][0] / self.t_v
        return {f"{prefix}dco_cycles": cycles, f"{prefix}tune_dco_cycles": tune_cycles,
                f"{prefix}tune_minutes": times[0] / 60, f"{prefix}minutes": times[-1] / 60,
                f"{prefix}s_per_cycle": times[-1] / cycles}

    def evaluate(self, job, plan, prefix=""):
        """The run's figures; RunMismatch where it did not start in lock."""
        import numpy as np
        _, log = loop.finish(job)
        run_dir = job["run_dir"]
        loop.check_logic_params(run_dir, self.logic_params())
        rows = loop.read_monitor(run_dir)
        t, (v_i, v_lock, i_sup, ckvd, ckr, ring, _, _) = loop.read_wave(run_dir, len(SAVES))
        rel = json.loads((run_dir / "release0.json").read_text())
        figs = self.cost(log, plan, prefix)
        figs.update({prefix + k: rel[k] for k in ("window_shift_mhz", "gated_drift_mhz",
                                                  "release_code", "fref_delay_ps")})
        if plan["kind"] == "transistor":
            moved = loop.plate_move(run_dir, self.tuning["band"], loop.fref_time(loop.LOCK_FROM, 0.0),
                                    plan["tstop"] - 40e-9)
            figs.update({prefix + k: v for k, v in moved.items()})

        # FREF's edges as the run placed them
        delay0 = rel["fref_delay_ps"] * 1e-12
        step_delay = loop.STEP_UI * self.t_v if plan["step"] else 0.0
        fref = []
        for k in range(plan["end_fref"] + 1):
            d = 0.0 if k < loop.RELEASE_EDGE - 1 else delay0
            if plan["step"] and k >= loop.STEP_FREF:
                d += step_delay
            fref.append(loop.fref_time(k, d))
        edges = loop.ring_edges(t, ring, fref[0])
        phis = loop.phase_errors(rows, fref)

        # in lock before the step: the drift on the waveform and the phase errors, from the
        # first edge at the release code and its alignment
        k_pre = loop.STEP_FREF if plan["step"] else plan["end_fref"] + 1
        figs[prefix + "drift_ui"] = loop.drift(edges, fref[loop.LOCK_FROM:k_pre], self.fcw)
        start = [p for p in phis[loop.LOCK_FROM + 1:k_pre] if p is not None]
        if not start:
            raise SystemExit(f"runs: no phase error in lock before the step in {plan['name']}")
        figs[prefix + "start_ui"] = max(start, key=abs)
        if not plan["step"]:
            return figs, rows, None
        if abs(figs[prefix + "start_ui"]) >= START_LIMIT:
            raise RunMismatch(f"the phase error reached {figs[prefix + 'start_ui']:+.3f} UI in lock "
                              "before the step", figs)
        if abs(figs[prefix + "drift_ui"]) > DRIFT_LIMIT:
            print(f"note: {plan['name']}: the preset drifts {figs[prefix + 'drift_ui']:+.4f} UI a cycle "
                  f"in lock, over the {DRIFT_LIMIT} of the row loop_drift", file=sys.stderr)

        # the step and the settling
        k_end = max(k for k, p in enumerate(phis) if p is not None)
        k_lock = loop.settle_index(phis[:k_end + 1], loop.STEP_FREF)
        figs["step_min_phase_ui"] = min(p for p in phis[loop.STEP_FREF:k_end + 1])
        figs["held_cycles"] = k_end + 1 - k_lock
        t_step = fref[loop.STEP_FREF]
        lock_figs = {}
        if figs["held_cycles"] >= loop.LOCK_HOLD:
            lock_figs["lock_us"] = (fref[k_lock] - t_step) * 1e6
        else:
            print(f"note: {plan['name']}: the phase error holds 1/16 UI for {figs['held_cycles']} "
                  f"cycles at the end, fewer than {loop.LOCK_HOLD}", file=sys.stderr)

        # every cycle from the release: the count, and the sign after the step
        first = next(k for k, r in enumerate(rows) if r["t"] > fref[loop.LOCK_FROM])
        checked, count_errors, _ = loop.count_check(rows[first:], t, ckvd, ckr, self.vdd, plan["ckr_delay"])
        step_row = next(k for k, r in enumerate(rows) if r["t"] > t_step)
        # where no cycle after the step reaches SIGN_THRESHOLD (a step landing the error just inside
        # it), the cycles outside the lock window are checked instead
        threshold = loop.SIGN_THRESHOLD
        sign_checked, sign_errors = loop.sign_check(rows, rel["release_code"], step_row, -1)
        if sign_checked == 0:
            threshold = loop.LOCK_WINDOW
            sign_checked, sign_errors = loop.sign_check(rows, rel["release_code"], step_row, -1, threshold)
        figs["sign_threshold_ui"] = threshold
        if sign_checked == 0:
            raise SystemExit("runs: no cycle after the step had a phase error to check the sign on")
        figs.update({"cycles_checked": checked, "count_errors": count_errors,
                     "sign_checked": sign_checked, "sign_errors": sign_errors,
                     "cycle_errors": count_errors + sign_errors})

        # the held cycles: spur and power
        if "lock_us" in lock_figs:
            t0, t1 = fref[k_lock], fref[k_end]
            window = (t >= t0) & (t <= t1)
            tc = loop.crossings(t[window], v_i[window], self.vdd / 2)
            lock_figs["spur_dbc"] = loop.spur_dbc(np.asarray(tc))[0]
            tw, iw = t[window], i_sup[window]
            span = tw[-1] - tw[0]
            supply_mw = -self.vdd * np.trapezoid(iw, tw) / span * 1e3
            # The deck's logic stand-in (blogic: 2 mW while CKR is high) loads the shared supply
            # but is not the logic's power, so it is taken out here; the logic's share is OpenSTA's
            # report_power on its synthesised netlist with this run's toggle rates (R35), at tt,
            # where the row is judged.
            stand_in_mw = 2.0 * np.trapezoid(np.clip(ckr[window] / self.vdd, 0, 1), tw) / span
            lock_figs["analog_power_mw"] = supply_mw - stand_in_mw
            if self.corner == "tt":
                logic = logic_power.measure(run_dir / loop.LOG_NAME, run_dir / "logic_power",
                                            from_ps=t0 * 1e12, to_ps=t1 * 1e12)
                figs.update(logic)
                lock_figs["power_mw"] = lock_figs["analog_power_mw"] + logic["logic_power_mw"]
        figs.update(lock_figs)
        return figs, rows, phis

    # ------------------------------------------------------------ the model's step

    def model_params(self, run_dir, drift_ui):
        """The loop model's plant from this corner's tuning and TDC deck: the lock band's fine line
        through the release code, the DITHER unit, the TDC (each tap as the top drives it, from the
        model bench's TDC deck), the model bench's delay decks, the pull curve of `make pull`. The band
        is held by the override in both runs, so only the lock band is given."""
        t = self.tuning
        rel = json.loads((run_dir / "release0.json").read_text())
        f_lock = self.fcw * loop.F_REF
        code = rel["release_code"]
        fine_hz = [f_lock + t["lsb_hz"] * (c - code) for c in (0, 255)]
        band_hz = [None] * 32
        band_hz[t["band"]] = f_lock + t["lsb_hz"] * (128 - code)
        pull = json.loads((ROOT / f"model/pull_{self.corner}.json").read_text())
        params = {"corner": self.corner, "fcw": self.fcw, "source": "schematic", "f_ref_hz": loop.F_REF,
                  "dco": {"band_hz": band_hz, "fine_bands": [t["band"]], "fine_codes": [0, 255],
                          "fine_hz": [fine_hz], "dither_lsb": t["dither_hz"] / t["lsb_hz"],
                          "k_exp": 2.0},
                  "tdc": self.tdc["params"],
                  "delays": self.delays, "noise": None,
                  "pull": {"cos_mhz": pull["cos_mhz"], "sin_mhz": pull["sin_mhz"]}}
        preset = {"band": t["band"], "yi": rel["release_yi"], "start_ui": 0.0,
                  "offset_hz": drift_ui * loop.F_REF, "step_ui": loop.STEP_UI,
                  "step_edge": MODEL_FIRST + loop.STEP_FREF - loop.LOCK_FROM,
                  "edges": MODEL_FIRST + loop.END_FREF - loop.LOCK_FROM + 1,
                  "logic": {k: v for k, v in self.logic_params().items()
                            if k in ("INV_N6", "TDC_OFS", "ALPHA", "RHO")}}
        return params, preset

    def agreement(self, run_dir, figs, phis):
        """step_mismatch_pct: the loop model started as the run is (its preset, the ring's phase
        at its first edge in lock and its drift as a frequency offset) and given the same step. The
        phase is read from FREFD and CKVP against the TDC deck's sampler boundary (loop.fref_phase):
        the logic's own phase error is quantised by the taps (a tap is 0.019 UI at ss_hot), and at
        that edge the monitor shows 0, which is no reading of its code. Both phase-error
        sequences, less their settled values (the mean of the last LOCK_HOLD edges), are compared
        from the first edge in lock to the end: the rms of the difference over the transistors'
        own rms."""
        import numpy as np
        params, preset = self.model_params(run_dir, figs["drift_ui"])
        k_end = max(k for k, p in enumerate(phis) if p is not None)
        tr = np.array([phis[k] for k in range(loop.LOCK_FROM, k_end + 1)], dtype=float)
        rows = loop.read_monitor(run_dir)
        t, waves = loop.read_wave(run_dir, len(SAVES))
        frefd, ckvp = waves[SAVES.index("v(xtop.FREFD)")], waves[SAVES.index("v(xtop.CKVP)")]
        rel = json.loads((run_dir / "release0.json").read_text())
        t_fref = loop.fref_time(loop.LOCK_FROM, rel["fref_delay_ps"] * 1e-12)
        i = next(k for k, r in enumerate(rows) if r["t"] > t_fref)
        tdc = dict(self.tdc["params"], boundary_ps=self.tdc["figs"]["tdc_boundary_ps"])
        start, y, read = loop.fref_phase(t, frefd, ckvp, self.vdd, t_fref, tdc, rows[i - 1]["sel"],
                                         rows[i]["code"], self.t_v)
        preset["start_ui"] = start
        md = self.model_step(run_dir / "model_step", params, preset, len(tr))
        np.savetxt(run_dir / "model_step" / "compare.txt",
                   np.column_stack([np.arange(loop.LOCK_FROM, k_end + 1), tr, md]),
                   header="FREF edge, phase error: transistors, model (UI)")

        # the second review's case 5: the same model at twice the bandwidth (alpha x2, rho x4)
        # must fall outside the agreement limit against the model itself
        wide = dict(preset, logic=dict(preset["logic"], ALPHA=2 * preset["logic"]["ALPHA"],
                                       RHO=4 * preset["logic"]["RHO"]))
        md_wide = self.model_step(run_dir / "model_step_wide", params, wide, len(tr))
        return {"step_mismatch_pct": mismatch_pct(md, tr), "case5_mismatch_pct": mismatch_pct(md_wide, md),
                "model_step_min_ui": float(md.min()), "model_step_end_ui": float(md[-1]),
                "model_start_ui": start, "model_start_frefd_ps": y * 1e12, "model_start_code": read}

    def model_step(self, folder, params, preset, edges):
        """The loop model's step run in folder: its phase errors from its first edge after the deposit."""
        import numpy as np
        folder.mkdir(exist_ok=True)
        (folder / "params.json").write_text(json.dumps(params, indent=1))
        (folder / "preset.json").write_text(json.dumps(preset, indent=1))
        r = subprocess.run([sys.executable, str(ROOT / "model/run_model.py"), "--params",
                            str(folder / "params.json"), "--mode", "step", "--preset",
                            str(folder / "preset.json"), "--out", str(folder)],
                           capture_output=True, text=True)
        (folder / "run_model.log").write_text(r.stdout + r.stderr)
        if r.returncode != 0:
            raise SystemExit(f"runs: the loop model's step run failed; see {folder / 'run_model.log'}")
        model = np.loadtxt(folder / "phi.txt", ndmin=2)
        by_edge = dict(zip(model[:, 0].astype(int), model[:, 1]))
        return np.array([by_edge[MODEL_FIRST + k] for k in range(edges)])

    def evaluate_pull(self, job, plan):
        """The pull run's figures (loop.pull_fit) from the ring's phase at FREF's edges."""
        import numpy as np
        _, log = loop.finish(job)
        t, (v_i, v_lock, i_sup, ckvd, ckr, ring, _, _) = loop.read_wave(job["run_dir"], len(SAVES))
        edges = loop.ring_edges(t, ring, loop.fref_time(0, 0.0))
        ks = np.arange(PULL_FROM, plan["end_fref"] + 1)
        fref = np.array([loop.fref_time(k, 0.0) for k in ks])
        figs, curve = loop.pull_fit(loop.dco_phase(edges, fref), self.fcw)
        return figs, curve
