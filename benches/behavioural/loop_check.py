#!/usr/bin/env python3
"""loop_check: figures of the behavioural loop from the logic monitor's log (logic.log).

Log columns (benches/common/logic_cosim.v), one line per CKR rising edge k:
  time_ps state band fine dither sel bin binl code phi_e lock rv
sel, bin, binl, code are those of FREF edge k; rv is what the logic reads at CKR k; phi_e is the
logic's registered phase error (sixths of T_V, 8 fraction bits; 1 UI = 1536).

Modes (review R1..R3, architecture.md; figures printed as `name = number`):
  lock  LOG                     lock time and the code window
  r1    LOG FCW [CYCLES]        locked cycles: SEL constant, code in OFS + N6/4..3N6/4, |phi_e| < 1/16 UI
  r2    LOG FCW FSET TSET       open-loop slide: each cycle's step of R_V + eps - c = N + df/f_R
                                within 2 TDC steps (from phi_e, and from the raw block outputs)
  r3    LOG...                  one log a start: starts, locked, lock-time spread, max |FINE-128|
N6 (TDC taps a sixth) is the stand-in's true one, T_V/6 / TSTEP; OFS = TOFS/TSTEP taps is the TDC's
offset (a FREF on the SEL edge reads OFS taps), so FREF sits (code + 1/2 - OFS)/N6 of a sixth after
the SEL edge; TSTEP_PS, TOFS_PS and FREF_HZ may be set in the environment (18.2 ps, 85 ps, 100 MHz:
blocks/tdc.spice at tt, as the TDC stand-in).
"""
import os
import re
import sys

UI = 1536                      # phi_e units in one UI
TSTEP = float(os.environ.get("TSTEP_PS", "18.2")) * 1e-12
OFS = float(os.environ.get("TOFS_PS", "85")) * 1e-12 / TSTEP     # TDC offset, taps
FREF = float(os.environ.get("FREF_HZ", "100e6"))
CINT = {0: 1, 1: 1, 2: 1, 3: 1, 4: 2, 5: 2}   # CKV rising edges between FREF and CKR by BINL


def read(path):
    """Monitor rows; a row holding x or z (CKR rising from its DC point before reset, with the
    logic's registers still unknown) is left out and counted (x_rows) while no row has been read;
    an x or z row after that, or any other unparsed row, stops the check."""
    rows, xrows = [], 0
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            if re.search(r"[xXzZ]", line):
                if rows:
                    sys.exit(f"loop_check: x or z in the monitor log after it had started: {line.strip()!r}")
                xrows += 1
                continue
            v = [int(x) for x in line.split()]
            rows.append(dict(zip("t state band fine dither sel bin binl code phi lock rv".split(), v)))
    print(f"x_rows = {xrows}")
    return rows


def lock_index(rows):
    for i, r in enumerate(rows):
        if r["lock"]:
            return i
    return None


def n6_true(fcw, f=None):
    f = f if f else fcw * FREF
    return (1.0 / (6.0 * f)) / TSTEP


def out(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def mode_lock(rows):
    i = lock_index(rows)
    out("lock_us", rows[i]["t"] * 1e-6 if i is not None else -1)
    out("cycles_logged", len(rows))


def mode_r1(rows, fcw, want):
    i = lock_index(rows)
    if i is None:
        out("r1_cycles", 0)
        return
    lk = rows[i:i + want]
    n6 = n6_true(fcw)
    lo, hi = n6 / 4 + OFS, 3 * n6 / 4 + OFS        # FREF in the middle half of the sixth
    sel_changes = sum(1 for a, b in zip(lk, lk[1:]) if a["sel"] != b["sel"])
    code_out = sum(1 for r in lk if not lo <= r["code"] <= hi)
    phie_out = sum(1 for r in lk if abs(r["phi"]) >= UI // 16)
    phis = [r["phi"] / UI for r in lk]
    rms = (sum(p * p for p in phis) / len(phis)) ** 0.5
    out("r1_lock_us", rows[i]["t"] * 1e-6)
    out("r1_cycles", len(lk))
    out("r1_sel_changes", sel_changes)
    out("r1_code_out", code_out)
    out("r1_phie_out", phie_out)
    out("r1_n6", n6)
    out("r1_code_lo", lo)
    out("r1_code_hi", hi)
    out("r1_code_min", min(r["code"] for r in lk))
    out("r1_code_max", max(r["code"] for r in lk))
    out("r1_phie_rms_ui", rms)
    out("r1_phie_max_ui", max(abs(p) for p in phis))


def wrap64(x):
    return (x + 32.0) % 64.0 - 32.0


def mode_r2(rows, fcw, fset, tset_s, cycles=1000):
    # cycles from 3 edges after the DCO was set (its phase then slides at df/f_R a cycle)
    t0 = tset_s * 1e12
    k0 = next((k for k, r in enumerate(rows) if r["t"] > t0), None)
    if k0 is None:
        out("r2_cycles", 0)
        return
    k0 += 3
    seg = rows[k0:k0 + cycles + 2]
    n6 = n6_true(fcw, fset)
    tol = 2.0 / (6.0 * n6)                       # two TDC steps, UI
    want = fcw + (fset - fcw * FREF) / FREF      # N + df/f_R, UI a cycle
    # (a) the logic: R_V + eps - c = R_R - phi_e, R_R steps by N a cycle
    bad = 0
    worst = 0.0
    n = 0
    for a, b in zip(seg, seg[1:]):
        step = fcw - (b["phi"] - a["phi"]) / UI
        err = abs(wrap64(step - want))
        worst = max(worst, err)
        bad += err > tol
        n += 1
    # (b) the blocks: eps and c of edge k with the R_V captured at CKR k (read at CKR k+1)
    ph = []
    for a, b in zip(seg, seg[1:]):
        s = a["sel"] + (a["code"] + 0.5 - OFS) / n6    # sixths from the P0 edge before P_SEL's
        eps = (s % 6.0) / 6.0
        binl_frac = (a["binl"] + 0.5) / 6.0
        # eps referred to the P0 edge that BINL counts from (review case 3)
        k = min((-1, 0, 1), key=lambda j: abs(eps + j - binl_frac))
        ph.append((b["rv"] - CINT[a["binl"]] + eps + k, s % 1.0))
    bad_raw = 0
    worst_raw = 0.0
    near = 0
    near_bad = 0
    tv6 = 1.0 / (6.0 * fset)
    for (p0, _), (p1, s1) in zip(ph, ph[1:]):
        err = abs(wrap64(p1 - p0 - want))
        worst_raw = max(worst_raw, err)
        bad_raw += err > tol
        # FREF within 20 ps of a ring edge (fraction of a sixth from the TDC code)
        dist = min(s1, 1.0 - s1) * tv6
        if dist <= 20e-12:
            near += 1
            near_bad += err > tol
    out("r2_cycles", n)
    out("r2_bad", bad)
    out("r2_worst_ui", worst)
    out("r2_tol_ui", tol)
    out("r2_bad_raw", bad_raw)
    out("r2_worst_raw_ui", worst_raw)
    out("r2_near_edge", near)
    out("r2_near_edge_bad_raw", near_bad)


def mode_r3(paths):
    starts = len(paths)
    locks = []
    fmax = 0
    fexc = 0
    for p in paths:
        rows = read(p)
        i = lock_index(rows)
        closed = [r for r in rows if r["state"] >= 4]
        if closed:
            fmax = max(fmax, max(abs(r["fine"] - 128) for r in closed))
            # excursion about the code the loop settles to (last logged FINE)
            fexc = max(fexc, max(abs(r["fine"] - closed[-1]["fine"]) for r in closed))
        if i is not None:
            locks.append(rows[i]["t"] * 1e-6)
        print(f"# {p}: lock_us {rows[i]['t'] * 1e-6 if i is not None else -1:.4f}")
    out("r3_starts", starts)
    out("r3_locked", len(locks))
    out("r3_lock_min_us", min(locks) if locks else -1)
    out("r3_lock_max_us", max(locks) if locks else -1)
    out("r3_lock_spread_us", (max(locks) - min(locks)) if locks else -1)
    out("r3_fine_dev_max", fmax)
    out("r3_fine_excursion_max", fexc)


def main(argv):
    mode = argv[1]
    if mode == "lock":
        mode_lock(read(argv[2]))
    elif mode == "r1":
        mode_r1(read(argv[2]), int(argv[3]), int(argv[4]) if len(argv) > 4 else 10000)
    elif mode == "r2":
        mode_r2(read(argv[2]), int(argv[3]), float(argv[4]), float(argv[5]))
    elif mode == "r3":
        mode_r3(argv[2:])
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
