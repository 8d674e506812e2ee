#!/usr/bin/env python3
"""Writes benches/dco/dco.sp (the dco sign-off bench). Run from anywhere: python3 benches/dco/gen_dco_bench.py
The deck is plain ngspice: two transients, codes stepped by PWL on every digital input so the bias settles
once per run (the bias takes ~100 ns to settle under the ring's load, far longer than a code step)."""
import os
here = os.path.dirname(os.path.abspath(__file__))
RAMP = 0.1  # ns, input edge
# ---- run 1: band table (FINE 0 and 255 for every band) after a settle at BAND 16 FINE 128
SETTLE1, SEG1, MEAS1 = 100.0, 20.0, 8.0
seg1 = [(0.0, 16, 128)]
t = SETTLE1
for b in range(32):
    for f in (0, 255):
        seg1.append((t, b, f)); t += SEG1
T1 = t
# ---- run 2: at the bands for 800, 700, 600 MHz (chosen from run 1): DNL codes 120..136, K_DCO from 112/144
SETTLE2, SEGD, MEASD = 100.0, 30.0, 24.0
seg2 = [(0.0, "b8", 128)]
t = SETTLE2
dnl_codes = list(range(120, 137))
for c in dnl_codes:
    seg2.append((t, "b8", c)); t += SEGD
kd = []
for bn, first in (("b8", 25.0), ("b7", 40.0), ("b6", 40.0)):
    for i, c in enumerate((112, 144)):
        dur = first if i == 0 else 25.0
        seg2.append((t, bn, c)); kd.append((t + dur - 12.0, t + dur)); t += dur
T2 = t

def bit(v, k): return (v >> k) & 1
def pwl_static(segs, pick):
    pts = []
    for i, (ts, b, f) in enumerate(segs):
        v = pick(b, f)
        if i == 0: pts.append(f"0 {v}")
        else: pts.append(f"{ts:g}n {pts_last[0]} {ts + RAMP:g}n {v}")
        pts_last = [v]
    return " ".join(pts)

srcs = [(f"vb{k}", f"BAND{k}", ("b", k)) for k in range(5)] + [(f"vf{k}", f"FINE{k}", ("f", k)) for k in range(8)]
L = []
w = L.append
w("* dco bench: band x fine sweep of the ring DCO (blocks/dco.spice) with its bias (blocks/bias.spice)")
w("* prints fmin_ghz fmax_ghz overlap_mhz fref_ghz ratio kdco_mhz_b<band> lsb_mhz dnl_lsb band_step_max_mhz")
w("* fine_range_mhz band_for_800/700/600, and the DCO's supply current and power at the 800 MHz band.")
w("* Written by benches/dco/gen_dco_bench.py; edit that and regenerate.")
w(".include ../../blocks/bias.spice")
w(".include ../../blocks/dco.spice")
w("vddb VDDB 0 {vdd}")
w("vddd VDD 0 {vdd}")
w("ven EN 0 {vdd}")
w("xbias VDDB 0 EN VBN VBP bias")
w("xdco VDD 0 VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 DITHER P0 P1 P2 P3 P4 P5 CKV CKVB dco")
w("* loads: each phase drives a mux input and a sampler flop (~10 fF); CKV/CKVB ~30 fF")
for p in range(6):
    w(f"cl{p} P{p} 0 10f")
w("clk CKV 0 30f")
w("clkb CKVB 0 30f")
w("vdi DITHER 0 0")
for name, node, (kind, k) in srcs:
    pick = (lambda b, f, k=k: f"{{vdd*{bit(b, k)}}}") if kind == "b" else (lambda b, f, k=k: f"{{vdd*{bit(f, k)}}}")
    w(f"{name} {node} 0 pwl {pwl_static(seg1, pick)}")
w(".ic v(xdco.A)=0 v(xdco.B)={vdd}")
w(".options method=trap")
w(f".tran 20p {T1:g}n")
w(".control")
w("set num_threads=1")
w("run")
w("meas tran vdv find v(VDD) at=1n")
w("let vh = vdv/2")
# frequency in a window: first rise after ts, a period estimate, then the last whole period before te
def fwin(var, ts, te):
    return [f"meas tran {var}a when v(xdco.A)=$&vh rise=1 td={ts:g}n",
            f"meas tran {var}b when v(xdco.A)=$&vh rise=2 td={ts:g}n",
            f"let {var}n = floor(({te:g}n - {var}a)/({var}b - {var}a))",
            f"meas tran {var}c when v(xdco.A)=$&vh rise=$&{var}n td={ts:g}n",
            f"let {var} = ({var}n - 1)/({var}c - {var}a)"]
L += fwin("fref", SETTLE1 - 20, SETTLE1)
w("let f0 = vector(32)")
w("let f255 = vector(32)")
for i, (ts, b, f) in enumerate(seg1[1:]):
    te = ts + SEG1
    L += fwin("fw", te - MEAS1, te)
    w(f"let {'f0' if f == 0 else 'f255'}[{b}] = fw")
# analysis in the control language
w("""let ratio = f255[31]/f0[0]
let fref_ghz = fref/1e9
let lo = 0.6e9
let hi = 0.8e9
let fmin = 1e12
let fmax = 0
let ovl = 1e12
let stepmax = 0
let frange = 1e12
let prev = -1
let b = 0
repeat 32
  if f255[b] >= lo
    if f0[b] <= hi
      if f0[b] < fmin
        let fmin = f0[b]
      end
      if f255[b] > fmax
        let fmax = f255[b]
      end
      if f255[b] - f0[b] < frange
        let frange = f255[b] - f0[b]
      end
      if prev >= 0
        if f255[prev] - f0[b] < ovl
          let ovl = f255[prev] - f0[b]
        end
        if f0[b] - f0[prev] > stepmax
          let stepmax = f0[b] - f0[prev]
        end
      end
      let prev = b
    end
  end
  let b = b + 1
end
* band for a target: the band whose range holds it nearest its middle (else the nearest range)
let tg = vector(3)
let tg[0] = 0.6e9
let tg[1] = 0.7e9
let tg[2] = 0.8e9
let bf = vector(3)
let j = 0
repeat 3
  let best = 1e12
  let b = 0
  repeat 32
    let mid = (f0[b] + f255[b])/2
    let half = (f255[b] - f0[b])/2
    let d = abs(tg[j] - mid)
    if d > half
      let d = d + 1e9
    end
    if d < best
      let best = d
      let bf[j] = b
    end
    let b = b + 1
  end
  let j = j + 1
end
let b6 = bf[0]
let b7 = bf[1]
let b8 = bf[2]
let lsb8 = (f255[b8] - f0[b8])/255
let fmin_ghz = fmin/1e9
let fmax_ghz = fmax/1e9
let overlap_mhz = ovl/1e6
let band_step_max_mhz = stepmax/1e6
let fine_range_mhz = frange/1e6
let band_for_600 = b6
let band_for_700 = b7
let band_for_800 = b8
let lsb_mhz = lsb8/1e6
print fmin_ghz fmax_ghz overlap_mhz fref_ghz ratio band_step_max_mhz fine_range_mhz band_for_600 band_for_700 band_for_800 lsb_mhz""")
w("let b = 0")
w("repeat 32\n  let fa = f0[b]/1e6\n  let fb = f255[b]/1e6\n  echo band_table $&b $&fa $&fb\n  let b = b + 1\nend")
w("set sb6 = $&b6")
w("set sb7 = $&b7")
w("set sb8 = $&b8")
# run 2: alter the PWLs with the chosen bands
w("* ---- run 2 at the chosen bands")
for k in range(5):
    for bn in ("b6", "b7", "b8"):
        w(f"let {bn}_{k} = vdv*(floor({bn}/{2**k}) - 2*floor({bn}/{2**(k+1)}))")
for name, node, (kind, k) in srcs:
    pts = []
    for i, (ts, bn, f) in enumerate(seg2):
        v = f"$&{bn}_{k}" if kind == "b" else f"{bit(f, k) * 1.0:g}"
        if kind == "f":
            v = "$&vdv" if bit(f, k) else "0"
        if i == 0: pts.append(f"0 {v}")
        else: pts.append(f"{ts:g}n {last} {ts + RAMP:g}n {v}")
        last = v
    w(f"alter @{name}[pwl] = [ {' '.join(pts)} ]")
w(f"tran 20p {T2:g}n")
w("meas tran vdv find v(VDD) at=1n")
w("let vh = vdv/2")
L += fwin("fp", SETTLE2 - 20, SETTLE2)
w(f"meas tran iddd avg i(vddd) from={SETTLE2 - 20:g}n to={SETTLE2:g}n")
w(f"meas tran iddb avg i(vddb) from={SETTLE2 - 20:g}n to={SETTLE2:g}n")
w("let dco_f_ghz = fp/1e9")
w("let dco_i_ma = -iddd*1e3")
w("let dco_p_mw = -iddd*vdv*1e3")
w("let bias_p_mw = -iddb*vdv*1e3")
w(f"let fd = vector({len(dnl_codes)})")
for i, c in enumerate(dnl_codes):
    ts = SETTLE2 + i * SEGD
    L += fwin("fq", ts + SEGD - MEASD, ts + SEGD)
    w(f"let fd[{i}] = fq")
n = len(dnl_codes) - 1
w(f"let lsbl = (fd[{n}] - fd[0])/{n}")
w("let dnl_lsb = 0")
w("let i = 0")
w(f"repeat {n}\n  let dd = abs((fd[i+1] - fd[i])/lsbl - 1)\n  if dd > dnl_lsb\n    let dnl_lsb = dd\n  end\n  let i = i + 1\nend")
for j, bn in enumerate(("b8", "b7", "b6")):
    (a0, a1), (c0, c1) = kd[2 * j], kd[2 * j + 1]
    L += fwin("fk1", a0, a1)
    L += fwin("fk2", c0, c1)
    w(f"let kd{bn} = (fk2 - fk1)/32/1e6")
    w(f"echo kdco_mhz_b$s{bn} = $&kd{bn}")
w("print dnl_lsb dco_f_ghz dco_i_ma dco_p_mw bias_p_mw")
w(".endc")
w(".end")
open(os.path.join(here, "dco.sp"), "w").write("dco bench: band x fine sweep (see the comments below)\n" + "\n".join(L) + "\n")
print(f"run 1 {T1:g} ns, run 2 {T2:g} ns")
