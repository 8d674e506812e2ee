#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# main.py  the whole transistor lock run, outside signoff
# ------------------------------------------------------------------------------------------------
"""The README's main job: the corner's whole transistor loop started in TRACK from the corner's
preset with a 0.1 UI phase error, for exactly 800 DCO cycles. Prints its progress from the logic's
monitor log as it runs, then the figures, and draws the lock transient into
doc/plots/lock_transient_<corner>_fcw<N>.png. Header from the kit's combined library, blocks from
build/cells (`make cells`); run folder build/loop_<corner>_fcw<N>/.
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
    cells = sorted((ROOT / "build/cells").glob("*.spice"))
    if not cells:
        raise SystemExit("main: no build/cells/*.spice: run `make cells` first")
    path = run_dir / "netlist.spice"
    path.write_text("".join(c.read_text() + "\n" for c in cells))
    return path


def follow(job, total_cycles, t_v):
    """Print the monitor log's progress while the run goes on."""
    log = job["run_dir"] / loop.LOG_NAME
    shown = 0
    while job["proc"].poll() is None:
        time.sleep(20)
        if not log.exists():
            continue
        lines = [l for l in log.read_text().splitlines() if l and not l.startswith("#")]
        for line in lines[shown:]:
            f = line.split()
            if len(f) < 11:
                continue
            t = float(f[0]) * 1e-12
            print(f"cycle {t / t_v:6.0f} of {total_cycles}  phase error {int(f[9]) / 1536:+.3f} UI"
                  f"  FINE {f[3]}  LOCK {f[10]}", flush=True)
        shown = len(lines)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt", choices=CORNERS)
    ap.add_argument("--fcw", type=int, default=8, choices=[6, 7, 8])
    ap.add_argument("--kind", default="transistor", choices=["transistor", "fitted"],
                    help="fitted: the settling run, oscillator, counter and divider as fitted stand-ins")
    a = ap.parse_args()
    run_dir = ROOT / f"build/loop_{a.corner}_fcw{a.fcw}"
    run_dir.mkdir(parents=True, exist_ok=True)
    hdr, vdd = header(run_dir, a.corner, a.fcw)
    c = runs.Corner(run_dir, hdr, netlist(run_dir), a.fcw, vdd)
    loop.print_figs(c.figures())
    if a.kind == "transistor":
        loop.print_figs(c.correct(c.freq_job()))
    residual = c.phase_result(c.phase_jobs([a.kind])[a.kind])
    loop.print_figs({"phase_run_ui": residual})
    job = c.start_lock(residual, a.kind)
    follow(job, runs.LOCK_DCO_CYCLES, c.t_v)
    prefix = "lock" if a.kind == "transistor" else "settle"
    figs, rows, t_lock = c.lock_figures(job, prefix)
    loop.print_figs(figs)
    name = "lock_transient" if a.kind == "transistor" else "settling"
    png = ROOT / f"doc/plots/{name}_{a.corner}_fcw{a.fcw}.png"
    what = "whole transistor loop" if a.kind == "transistor" else "settling run (fitted oscillator)"
    plot(rows, t_lock, png, f"{what} from the {a.corner} preset, FCW {a.fcw}")
    print(f"lock transient: {png.relative_to(ROOT)}")
    if t_lock is None:
        print("LOCK did not rise and hold to the end of the run")
        sys.exit(1)
    print(f"lock time: {t_lock * 1e6:.3f} us from the start of the run")


if __name__ == "__main__":
    main()
