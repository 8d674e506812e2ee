#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# main.py  the whole transistor lock run, outside signoff
# ------------------------------------------------------------------------------------------------
"""The loop bench's runs outside signoff: the README's main job (`make loop`, the tt run of the
bench, each reference cycle's phase error, FINE and SEL printed as it goes, and the transient drawn
into doc/plots), and the longer runs whose results are recorded in doc/: the pull run, the long
run to the lock detector's LOCK, and the settling run with fitted stand-ins. Header from the
kit's combined library, blocks from build/cells (`make cells`); run folder
build/loop_<corner>_fcw<N>_<run>_<kind>/, or --out, which then takes the plot too.
"""
import argparse
import os
import pathlib
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import loop  # noqa: E402
import runs  # noqa: E402
from plot_lock import plot  # noqa: E402

CORNERS = {  # name: (process, vdd, temp, res, cap)
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "ss_hot": ("ss", 1.71, 125, "high", "high"),
    "ff_cold": ("ff", 1.89, -40, "low", "low"),
}


def header(run_dir, corner, fcw):
    proc, vdd, temp, res, cap = CORNERS[corner]
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    rescap = f"res_{res}__cap_{cap}"
    lines = [f"* {corner} fcw={fcw}: the kit's combined models",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    res_file = {"typical": "nom"}.get(res, res)
    cap_file = {"typical": "nom"}.get(cap, cap)
    for f in [f"continuous/parameters_fet_{proc}.spice", f"continuous/parameters_res_{res_file}.spice",
              f"continuous/parameters_cap_{cap_file}.spice", "continuous/models_global.spice",
              "continuous/models_fet.spice", "continuous/models_bjt.spice",
              "continuous/models_diodes.spice", "continuous/models_resistors.spice",
              "continuous/models_capacitors.spice", f"corners/{proc}.spice",
              f"corners/{proc}/specialized_cells.spice", f"rescap/{rescap}.spice",
              f"rescap/{rescap}__lin.spice"]:
        lines.append(f".include {kit / f}")
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}", f".param fcw={fcw}"]
    path = run_dir / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, vdd


def netlist(run_dir):
    cells = sorted(pathlib.Path(os.environ.get("LOOP_CELLS", ROOT / "build/cells")).glob("*.spice"))
    if not cells:
        raise SystemExit("main: no build/cells/*.spice: run `make cells` first")
    path = run_dir / "netlist.spice"
    path.write_text("".join(c.read_text() + "\n" for c in cells))
    return path


LONG_FREF = 100   # FREF edges of the long run: about 800 DCO cycles after its release
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def seconds(text):
    """A time as SPICE writes it (0.8n, 800p, 8e-10)."""
    scale = UNITS.get(text[-1:].lower(), 1.0)
    try:
        value = float(text[:-1] if scale != 1.0 else text) * scale
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is no time")
    if not 1e-12 <= value <= 5e-9:
        raise argparse.ArgumentTypeError(f"{text} is outside 1 ps .. 5 ns")
    return value


def follow(job, rows_total):
    """Print each reference cycle's phase error, FINE and SEL from the monitor log as the run goes."""
    log = job["run_dir"] / loop.LOG_NAME
    shown = 0
    while job["proc"].poll() is None:
        time.sleep(20)
        if not log.exists():
            continue
        lines = [l for l in log.read_text().splitlines() if l and not l.startswith("#")]
        for line in lines[shown:]:
            f = line.split()
            if len(f) < 12:
                continue
            print(f"CKR {shown + 1:3d} of ~{rows_total}  t {float(f[0]) * 1e-3:7.2f} ns  phase error "
                  f"{int(f[9]) / 1536:+.3f} UI  FINE {f[3]:>3}  DITHER {f[4]}  SEL {f[5]}", flush=True)
            shown += 1


def write_pull(corner, fcw, figs):
    """The pull curve as the DCO model reads it: model/pull_<corner>.json (committed, generated)."""
    import json
    import subprocess
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "blocks", "xschem"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    data = {"generated_by": "make pull (benches/loop/main.py --run pull); do not edit",
            "source": "schematic", "corner": corner, "fcw": fcw,
            "commit": commit + ("+blocks modified" if dirty else ""),
            "form": "df(phi) = sum over h of cos_h cos(2 pi h phi) + sin_h sin(2 pi h phi), MHz; "
                    "phi = the DCO's phase in UI at the FREF edge, modulo 1",
            "cos_mhz": [figs["pull_cos1_mhz"], figs["pull_cos2_mhz"]],
            "sin_mhz": [figs["pull_sin1_mhz"], figs["pull_sin2_mhz"]],
            "slope_mhz_per_ui": figs["pull_slope_mhz_per_ui"], "resid_mhz": figs["pull_resid_mhz"]}
    out = ROOT / f"model/pull_{corner}.json"
    out.parent.mkdir(exist_ok=True)
    out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"pull curve: {out.relative_to(ROOT)}")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt", choices=CORNERS)
    ap.add_argument("--fcw", type=int, default=8, choices=[6, 7, 8])
    ap.add_argument("--run", default="step", choices=["step", "planted", "pull", "long"],
                    help="step: the bench's run; planted: its start with the preset 0.5 MHz off; "
                         "pull: codes held 4 MHz off lock, FREF sliding one UI; long: 800 DCO "
                         "cycles from a 0.1 UI phase error, to the lock detector's LOCK")
    ap.add_argument("--kind", default="transistor", choices=["transistor", "fitted"],
                    help="fitted: oscillator, counter and divider as stand-ins fitted to the "
                         "corner's tuning (the settling run)")
    ap.add_argument("--ckr-delay", type=seconds, default=loop.CKR_DELAY,
                    help="CKR's delay into the logic, as its clock tree gives it (1p .. 5n; default "
                         f"{loop.CKR_DELAY * 1e9:g}n)")
    ap.add_argument("--out", type=pathlib.Path,
                    help="run folder, which also takes the plot (a development run: doc/plots is left alone)")
    a = ap.parse_args()
    run_dir = a.out.resolve() if a.out else ROOT / f"build/loop_{a.corner}_fcw{a.fcw}_{a.run}_{a.kind}"
    plots = run_dir if a.out else ROOT / "doc/plots"
    run_dir.mkdir(parents=True, exist_ok=True)
    hdr, vdd = header(run_dir, a.corner, a.fcw)
    c = runs.Corner(run_dir, hdr, netlist(run_dir), a.fcw, vdd, a.corner, a.ckr_delay)
    loop.print_figs({"ckr_delay_ns": a.ckr_delay * 1e9})
    loop.print_figs(c.figures())
    if a.run == "pull":
        plan = c.pull_plan()
        job = c.start(plan)
        figs, curve = c.evaluate_pull(job, plan)
        loop.print_figs(figs)
        import numpy as np
        np.savetxt(run_dir / "pull_curve.txt", curve, header="landing phase (UI), frequency less trend (MHz)")
        write_pull(a.corner, a.fcw, figs)
        return
    if a.run == "step":
        plan = c.plan("run", kind=a.kind)
    elif a.run == "long":
        plan = c.plan("long", end_fref=LONG_FREF, step=False, start_ui=0.1, kind=a.kind)
    else:
        plan = c.plan("planted", 0.5e6, loop.RELEASE_EDGE + 5, step=False, kind=a.kind)
    job = c.start(plan)
    follow(job, plan["end_fref"] + 4)
    if a.run == "long":
        figs, rows, _ = c.evaluate(job, plan)
        loop.print_figs(figs)
        t_lock = loop.lock_rise(rows)
        png = plots / f"lock_long_{a.corner}_fcw{a.fcw}.png"
        plot(rows, t_lock, png, f"whole loop ({a.kind}), {a.corner}, FCW {a.fcw}, from 0.1 UI")
        if t_lock is None:
            print("LOCK did not rise and hold to the end of the run")
            sys.exit(1)
        loop.print_figs({"long_lock_us": (t_lock - loop.fref_time(loop.RELEASE_EDGE - 1, 0)) * 1e6})
        return
    try:
        figs, rows, phis = c.evaluate(job, plan)
    except runs.RunMismatch as e:
        loop.print_figs(e.figs)
        print(f"the run is not the one asked for: {e}")
        sys.exit(1)
    if a.run == "step":
        figs.update(c.agreement(job["run_dir"], figs, phis))
    loop.print_figs(figs)
    if a.run == "step":
        name = "lock_transient" if a.kind == "transistor" else "settling"
        png = plots / f"{name}_{a.corner}_fcw{a.fcw}.png"
        t_lock = None if "lock_us" not in figs else figs["lock_us"] * 1e-6 + \
            loop.fref_time(loop.STEP_FREF, 0.0)
        plot(rows, t_lock, png, f"whole transistor loop, {a.corner}, FCW {a.fcw}: "
             f"{loop.STEP_UI:g} UI step at {loop.fref_time(loop.STEP_FREF, 0) * 1e9:.0f} ns")
        print(f"lock transient: {png}")
        if "lock_us" not in figs:
            print("the phase error did not settle inside 1/16 UI for the last 12 cycles")
            sys.exit(1)


if __name__ == "__main__":
    main()
