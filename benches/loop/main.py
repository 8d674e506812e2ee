#!/usr/bin/env python3
"""The main job: the whole transistor loop from reset at one corner, outside signoff.

Builds the corner's model header from the kit's combined library, the blocks' netlists from
build/cells (`make cells`), runs benches/loop/loop.py's deck in build/loop_<corner>_fcw<N>/, prints
the lock time and the other figures, and draws the lock transient (band, FINE and phase error
against time, from the logic's monitor log) into docs/plots/lock_transient_<corner>_fcw<N>.png.
"""
import argparse
import os
import pathlib
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import loop  # noqa: E402
from plot_lock import plot  # noqa: E402

CORNERS = {  # name: (process, vdd, temp, rescap)
    "tt": ("tt", 1.8, 27, "res_typical__cap_typical"),
    "ss_hot": ("ss", 1.71, 125, "res_high__cap_high"),
    "ff_cold": ("ff", 1.89, -40, "res_low__cap_low"),
}


def header(run_dir, corner, fcw):
    proc, vdd, temp, rescap = CORNERS[corner]
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    lines = [f"* {corner} fcw={fcw}: the kit's combined models, as the sign-off header builds them",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    res, cap = rescap.replace("res_", "").split("__cap_")
    res = {"typical": "nom"}.get(res, res)
    cap = {"typical": "nom"}.get(cap, cap)
    for f in [f"continuous/parameters_fet_{proc}.spice", f"continuous/parameters_res_{res}.spice",
              f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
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


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt", choices=CORNERS)
    ap.add_argument("--fcw", type=int, default=8, choices=[6, 7, 8])
    ap.add_argument("--tstop", type=float, default=9e-6, help="simulated time (s)")
    ap.add_argument("--no-slice", action="store_true", help="skip R8's 200 ns timing slice")
    a = ap.parse_args()
    run_dir = ROOT / f"build/loop_{a.corner}_fcw{a.fcw}"
    run_dir.mkdir(parents=True, exist_ok=True)
    hdr, vdd = header(run_dir, a.corner, a.fcw)
    net = netlist(run_dir)
    figs, rows, lock_t = loop.run_loop(run_dir, hdr, net, a.fcw, vdd, a.tstop, loop.n6_of_logic(),
                                       do_slice=not a.no_slice)
    png = ROOT / f"docs/plots/lock_transient_{a.corner}_fcw{a.fcw}.png"
    plot(rows, lock_t, png, f"whole transistor loop, {a.corner}, FCW {a.fcw}")
    print(f"lock transient: {png.relative_to(ROOT)}")
    if lock_t is None:
        print(f"no lock within {a.tstop * 1e6:g} us")
        sys.exit(1)
    print(f"lock time: {(lock_t - loop.T_RST) * 1e6:.3f} us from reset release")


if __name__ == "__main__":
    main()
