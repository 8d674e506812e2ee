#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# run.py  signoff's model bench at one corner and FCW
# ------------------------------------------------------------------------------------------------
"""Runs in $SIGNOFF_DIR with the corner's header and the blocks' netlists ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST): the blocks measured at the corner (benches/model/measure.py), then the loop
model with the real RTL from reset (lock, then the reference's phase modulated by tones, and at
FCW 8 the long noise run, the temperature and VDDA ramps and the band steps loaded with an error),
then the noise budget. At a crossing (SIGNOFF_TEMP off the corner's own) only the lock and the
tones run, on blocks measured without the noise and drift decks. The row
figures (lock_us, bw_mhz, peaking_db, jitter_ps, ramp_*) are the loop model's; every other figure
carries its step's prefix. Exits non-zero when a step fails.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
PYTHON = sys.executable
ROW_FIGURES = {"lock":   ["lock_us"],
               "tones":  ["bw_mhz", "peaking_db"],
               "jitter": ["jitter_ps", "jitter_frac_max_ps"],
               "ramp":   ["ramp_locked", "ramp_phase_ui", "ramp_bw_lo_mhz", "ramp_bw_hi_mhz"],
               "bandstep": []}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
NOMINAL_TEMP = {"tt": 27.0, "ss_hot": 125.0, "ff_cold": -40.0}


def step(name, argv, log_dir):
    """Run one step, keep its output in log_dir/<name>.log, and return its figures."""
    t0 = time.time()
    r = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
    (log_dir / f"{name}.log").write_text(r.stdout + r.stderr)
    figs = {}
    for line in r.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                print(f"note: {name}: unparsed figure line: {line}", file=sys.stderr)
                sys.exit(1)
        elif line.strip():
            print(f"note: {name}: {line}", file=sys.stderr)
    sys.stderr.write(r.stderr)
    if r.returncode != 0:
        print(f"model bench: {name} failed (exit {r.returncode}); see {log_dir / (name + '.log')}")
        sys.exit(1)
    figs[f"{name}_minutes" if name == "budget" else "minutes"] = (time.time() - t0) / 60
    return figs


def show(figs, prefix, rows=()):
    for k, v in figs.items():
        print(f"{k if k in rows else prefix + k} = {v:.6g}")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", choices=["tt", "ss_hot", "ff_cold"],
                    help="outside signoff: the corner (header from the kit, blocks from build/cells)")
    ap.add_argument("--fcw", type=int, choices=[6, 7, 8], default=8)
    ap.add_argument("--plot", help="draw the budget's phase noise by source into this PNG")
    a = ap.parse_args()
    env = dict(os.environ)
    if a.corner:
        sys.path.insert(0, str(ROOT / "benches/loop"))
        import main as loop_main
        out = ROOT / f"build/model_{a.corner}_fcw{a.fcw}"
        out.mkdir(parents=True, exist_ok=True)
        header, _ = loop_main.header(out, a.corner, a.fcw)
        env.update({"SIGNOFF_CORNER": a.corner, "SIGNOFF_FCW": str(a.fcw), "SIGNOFF_DIR": str(out),
                    "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(loop_main.netlist(out))})
    corner, fcw = env["SIGNOFF_CORNER"], int(float(env.get("SIGNOFF_FCW", "8")))
    # at a crossing (the corner's process with its temperature moved) only rows 2 are asked
    crossing = "SIGNOFF_TEMP" in env and abs(float(env["SIGNOFF_TEMP"]) - NOMINAL_TEMP[corner]) > 0.5
    seed = env.get("SIGNOFF_SEED") or "1"
    out = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # block measurements
    meas = out / "measure"
    figs = step("measure", [PYTHON, "benches/model/measure.py", "--header", env["SIGNOFF_HEADER"],
                            "--netlist", env["SIGNOFF_NETLIST"], "--corner", corner,
                            "--fcw", str(fcw), "--out", str(meas)] + (["--loop-only"] if crossing else []), out)
    show(figs, "meas_")
    params = meas / "params.json"

    # loop model with the real RTL
    modes = ["lock", "tones"] + (["jitter", "ramp", "bandstep"] if fcw == 8 and not crossing else [])
    model = {}
    for mode in modes:
        figs = step(mode, [PYTHON, "model/run_model.py", "--params", str(params), "--mode", mode,
                           "--out", str(out / f"model_{mode}"), "--seed", seed], out)
        show(figs, f"{mode}_", ROW_FIGURES[mode])
        model[mode] = figs

    # noise budget
    argv = [PYTHON, "model/budget.py", "--params", str(params),
            "--gains", str(out / "model_lock" / "gains.json")]
    if "jitter" in model:
        argv += ["--model-jitter", str(model["jitter"]["jitter_ps"])]
        if a.plot:
            argv += ["--plot", str(pathlib.Path(a.plot).resolve())]
    figs = step("budget", argv, out)
    show(figs, "")


if __name__ == "__main__":
    main()
