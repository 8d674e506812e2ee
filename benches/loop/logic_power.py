#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# logic_power.py  the logic's power from a loop run's monitor log
# ------------------------------------------------------------------------------------------------
"""Runs flow/power.sh (the netlist of `make timing`, OpenSTA at the tt library, CKR at f_R) on a
run's logic.log and returns its figures; the loop bench adds logic_power_mw to the transistors'
supply power. Any failure raises SystemExit, never a zero."""
import argparse
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "flow/power.sh"
TIMEOUT_S = 600          # about ten times the run's own wall time on a loaded machine
PARTS = ("logic_clock_pins_mw", "logic_internal_mw", "logic_switching_mw", "logic_port_nets_mw",
         "logic_leakage_mw")
REQUIRED = ("logic_power_mw", *PARTS, "logic_clock_net_mw", "logic_gates_mw", "logic_flops",
            "logic_cells", "logic_area_um2", "logic_ckr_mhz")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)$")


def fail(why):
    raise SystemExit(f"logic_power: {why}")


def parse(text):
    """The figures of power.sh's output. Every line must be a note or a figure, every required
    figure must be there and positive, and the parts must add up to the total."""
    figs = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("note: "):
            continue
        m = FIGURE.match(line.strip())
        if not m:
            fail(f"unparsed line in the power script's output: {line.strip()}")
        figs[m.group(1)] = float(m.group(2))
    missing = [name for name in REQUIRED if name not in figs]
    if missing:
        fail(f"the power script printed no {', '.join(missing)}")
    for name in REQUIRED:
        if name != "logic_leakage_mw" and not (math.isfinite(figs[name]) and figs[name] > 0):
            fail(f"{name} = {figs[name]} is no power")
    parts = sum(figs[name] for name in PARTS)
    if abs(parts - figs["logic_power_mw"]) > 1e-3 * len(PARTS):
        fail(f"the parts ({parts:.4f} mW) do not add up to logic_power_mw ({figs['logic_power_mw']} mW)")
    return figs


def measure(log, out_dir, from_ps=None, to_ps=None, timeout_s=TIMEOUT_S):
    """Figures of the logic's power with the toggle rates of the TRACK rows of log (within
    from_ps..to_ps, the run's time in ps, where given); run folder out_dir."""
    log = pathlib.Path(log)
    if not log.is_file():
        fail(f"no monitor log at {log}")
    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    cmd = ["bash", str(SCRIPT)]
    if from_ps is not None:
        cmd += ["--from-ps", f"{from_ps:.0f}"]
    if to_ps is not None:
        cmd += ["--to-ps", f"{to_ps:.0f}"]
    cmd += [str(log.resolve()), str(out_dir.resolve())]

    # Yosys and OpenSTA run under the script, so the whole group is stopped on a timeout.
    proc = subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            start_new_session=True)
    try:
        out, err = proc.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        proc.communicate()
        fail(f"the power script ran past {timeout_s} s")
    (out_dir / "power.out").write_text(out + err)
    if proc.returncode != 0:
        fail(f"the power script failed (exit {proc.returncode}): {err.strip()[-400:]}")
    return parse(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("log", help="a loop run's logic.log")
    ap.add_argument("out", nargs="?", default=str(ROOT / "build/power"), help="run folder")
    ap.add_argument("--from-ps", type=float)
    ap.add_argument("--to-ps", type=float)
    a = ap.parse_args()
    figs = measure(a.log, a.out, a.from_ps, a.to_ps)
    for name, value in figs.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    sys.exit(main())
