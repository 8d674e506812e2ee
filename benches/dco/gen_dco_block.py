#!/usr/bin/env python3
"""Writes blocks/dco.spice from the sizing below (run from the project root:
python3 benches/dco/gen_dco_block.py). Options as JSON in argv[1] (development); argv[2] another output."""
import sys, json
P = dict(wn=5.6, wp=12.6, li=0.2, wnt=28, wpt=56, lt=1.0,
         wc=1.0, ws=0.42,              # band unit MIM side (um), switch width
         w0=0.42, clsb=0.084, tgn=0.6, tgp=1.2, c2n=0.6, c2p=1.4, c2l=0.3, sn=0.6, sp=1.2, kn=0.42, kp=0.42, kl=0.3,             # fine unit: base width, extra width of the wide device per LSB per node-share
         )
if len(sys.argv) > 1:
    P.update(json.loads(sys.argv[1]))
out = sys.argv[2] if len(sys.argv) > 2 else "blocks/dco.spice"
L = []
w = L.append
def dev(name, kind, d, g, src, b, W, Lg, why=""):
    m = "nfet" if kind == "n" else "pfet"
    geo = f"ad={W*0.29:.4g} as={W*0.29:.4g} pd={2*(W+0.29):.4g} ps={2*(W+0.29):.4g} nrd={0.29/W:.4g} nrs={0.29/W:.4g}"
    w(f"X{name} {d} {g} {src} {b} sky130_fd_pr__{m}_01v8 L={Lg} W={W:.4g} nf=1 {geo}" + (f" ; {why}" if why else ""))
def inv(name, a, y, wn, wp, Lg=0.15, why=""):
    dev(name + "p", "p", y, a, "VDD", "VDD", wp, Lg, why)
    dev(name + "n", "n", y, a, "VSS", "VSS", wn, Lg)
w("* dco: three-stage current-starved ring (its tails set the current, which holds r = 1.4; tail flicker unchecked),")
w("* 5-bit band bank (MIM units), 8-bit fine array + DITHER (NMOS varactors),")
w("* six matched phase buffers P0..P5 = A, B-bar, C, A-bar, B, C-bar, and CKV/CKVB from node A.")
w("* Leaves (xschem/*.sch): dco_stage, dco_band_unit, dco_fine_unit (LSB pair), dco_inv (code drivers); the"); w("* width-scaled fine varactors and the phase buffers are devices here (each with its size reason).")
w("* Wire loads until drawn: ring nodes and CKV 5 fF; other nets 2 fF + 0.5 fF per fan-out.")
w(".subckt dco VDD VSS VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 DITHER P0 P1 P2 P3 P4 P5 CKV CKVB")
w("* ring: stage k drives node X from the previous node; tails from VBN/VBP (>= 14 um^2 each, R7)")
st = f"wn={P['wn']} wp={P['wp']} li={P['li']} wnt={P['wnt']} wpt={P['wpt']} lt={P['lt']}"
w("xs1 VDD VSS VBN VBP C A dco_stage")
w("xs2 VDD VSS VBN VBP A B dco_stage")
w("xs3 VDD VSS VBN VBP B C dco_stage")
for n in "ABC":
    w(f"cw{n} {n} VSS 5f")
w("* band bank: BAND_k high = caps off = frequency up; per bit an inverter makes the switch gate")
for k in range(5):
    if P.get("varb"):
        sz = max(0.42, 0.42*2**k/4)
        w(f"xbi{k} VDD VSS BAND{k} bswb{k} dco_inv wn=0.42 wp=0.84 li=0.15")
        w(f"xbt{k} VDD VSS bswb{k} bsw{k} dco_inv wn={sz:.2f} wp={2*sz:.2f} li=0.15")
        w(f"cwbb{k} bswb{k} VSS 2.5f")
    else:
        w(f"xbi{k} VDD VSS BAND{k} bsw{k} dco_inv")
    w(f"cwb{k} bsw{k} VSS {2+0.5*(1 if P.get('spread') else 3)*2**k}f")
    if P.get("spread"):
        # 2^k units over the three nodes, continuing a rotation so every node ends with 10 or 11 units
        for u in range(2**k):
            n = "ABC"[(2**k - 1 + u) % 3]
            w(f"xb{k}{n}{u} {n} bsw{k} VSS dco_band_unit")
    for n in ("" if P.get("spread") else "ABC"):
        for u in range(0 if P.get("nobank") else 2**k):
            if P.get("mosb"):
                w(f"xb{k}{n}{u} {n} bsw{k} VSS dco_band_mos w={P['wv']} l={P['lv']} ws={P['ws']}")
            elif P.get("varb"):
                w(f"xb{k}{n}{u} {n} bsw{k} VSS dco_band_var w={P['wv']} l={P['lv']}")
            else:
                w(f"xb{k}{n}{u} {n} bsw{k} VSS dco_band_unit")
w("* fine array: FINE_k high = wide varactor's S/D high (depleted) and narrow one's low = less C = frequency up")
fine = [("FINE%d" % k, 2**k) for k in range(8)] + [("DITHER", 1)]
# bits 0-2 and DITHER: 1, 2, 4, 1 fixed LSB units (dco_fine_unit: 0.60/0.42 um pair, L 0.15);
# bits 3-7: single varactors, width from the effective dC per um (L 0.15 0.48 fF, 0.3 1.14, 0.6 2.61 at tt)
dcu = {0.15: 0.48, 0.3: 1.14, 0.6: 2.61}
units = {"FINE0": "A", "FINE1": "BC", "FINE2": "ABCA", "DITHER": "B"}
singles = {"FINE3": [("A", 8, 0.15)], "FINE4": [("B", 16, 0.3)], "FINE5": [("C", 32, 0.6)],
           "FINE6": [(n, 64/3, 0.3) for n in "ABC"], "FINE7": [(n, 128/3, 0.6) for n in "ABC"]}
corr = P.get("corr", {"FINE3": 1.0383, "FINE4": 1.0382, "FINE5": 1.0628, "FINE6": 0.966, "FINE7": 0.9864})  # fine bits 3-7 trimmed to the LSB units at tt, band 19
clsb = P["clsb"]
for i, (name, wt) in enumerate(fine):
    w(f"xfi{i} VDD VSS {name} fb{i} dco_inv")
    w(f"xft{i} VDD VSS fb{i} ft{i} dco_inv")
    nu = len(units.get(name, ""))
    w(f"cwfb{i} fb{i} VSS {2+0.5*(1+nu)}f")
    w(f"cwft{i} ft{i} VSS {2+0.5*max(nu, len(singles.get(name, [])))}f")
    if P.get("nofine"):
        continue
    for j, n in enumerate(units.get(name, "")):
        w(f"xf{i}{n}{j} {n} ft{i} fb{i} VSS dco_fine_unit")
    for n, sh, l in singles.get(name, []):
        wd = sh * clsb / dcu[l] * corr.get(name, 1.0)
        dev(f"MF{i}{n}", "n", f"ft{i}", n, f"ft{i}", "VSS", wd, l, f"{name} share on {n}: {sh:.3g} LSB")
outs = {"A": ("P0", "P3"), "B": ("P4", "P1"), "C": ("P2", "P5")}
if P.get("bufmode", 2) == 2:
    w("* phase buffers: per ring node two inverter paths with the same first stage (same threshold on the")
    w("* slow ring edge): true = 2 inversions with a heavy first fan-out, complement = 3 lighter inversions;")
    w("* the fan-outs are set so both take the same time. Node A's paths also drive the CKV/CKVB stages (x3);")
    w("* nodes B and C carry equal dummy loads so every ring node and every first stage sees the same load.")
for n in ("" if P.get("nobuf") or P.get("bufmode", 2) != 2 else "ABC"):
    t, c = outs[n]
    inv(f"Ma1{n}", n, f"a1{n}", 0.6, 1.4, why="first stage, true path (threshold = complement's)")
    inv(f"Mc1{n}", n, f"c1{n}", 0.6, 1.4, why="first stage, complement path")
    inv(f"Ma2{n}", f"a1{n}", t, 1.0, 2.4, why="drives the ~10 fF phase load")
    inv(f"Mc2{n}", f"c1{n}", f"c2{n}", P["c2n"], P["c2p"], P["c2l"], why="sets the complement path's delay equal to the true path's")
    inv(f"Mc3{n}", f"c2{n}", c, 1.0, 2.4, why="drives the ~10 fF phase load")
    if n == "A":
        inv("Mk2A", "a1A", "CKV", 3.0, 7.2, why="CKV: 3x the phase stage for 3x the load")
        inv("Mkb3A", "c2A", "CKVB", 3.0, 7.2, why="CKVB: 3x the phase stage for 3x the load")
    else:
        inv(f"Mdk{n}", f"a1{n}", f"dk{n}", 3.0, 7.2, why="dummy: node A's CKV load")
        inv(f"Mdkb{n}", f"c2{n}", f"dkb{n}", 3.0, 7.2, why="dummy: node A's CKVB load")
    w(f"cwa1{n} a1{n} VSS 3f")
    w(f"cwc1{n} c1{n} VSS 2.5f")
    w(f"cwc2{n} c2{n} VSS 3f")
for n in ("" if P.get("nobuf") or P.get("bufmode", 2) == 2 else "ABC"):
    t, c = outs[n]
    dev(f"Mtgn{n}", "n", f"t1{n}", "VDD", n, "VSS", P['tgn'], 0.15)
    dev(f"Mtgp{n}", "p", f"t1{n}", "VSS", n, "VDD", P['tgp'], 0.15)
    inv(f"Msi{n}", n, f"c1{n}", P['sn'], P['sp'])
    inv(f"Mkt{n}", f"t1{n}", f"c1{n}", P['kn'], P['kp'], P['kl'])
    inv(f"Mkc{n}", f"c1{n}", f"t1{n}", P['kn'], P['kp'], P['kl'])
    inv(f"Mt2{n}", f"t1{n}", f"t2{n}", 0.5, 1.2)
    inv(f"Mt3{n}", f"t2{n}", t, 1.0, 2.4)
    inv(f"Mc2{n}", f"c1{n}", f"c2{n}", 0.5, 1.2)
    inv(f"Mc3{n}", f"c2{n}", c, 1.0, 2.4)
    if n == "A":
        inv("Mk2A", "t1A", "k2A", 1.5, 3.6)
        inv("Mk3A", "k2A", "CKV", 3.0, 7.2)
        inv("Mkb2A", "c1A", "kb2A", 1.5, 3.6)
        inv("Mkb3A", "kb2A", "CKVB", 3.0, 7.2)
        w("cwk2A k2A VSS 2.5f")
        w("cwkb2A kb2A VSS 2.5f")
    else:
        inv(f"Mdt{n}", f"t1{n}", f"dt{n}", 1.5, 3.6)
        inv(f"Mdc{n}", f"c1{n}", f"dc{n}", 1.5, 3.6)
    for x in ("t1", "c1"):
        w(f"cw{x}{n} {x}{n} VSS 3.5f")
    for x in ("t2", "c2"):
        w(f"cw{x}{n} {x}{n} VSS 2.5f")
w("cwCKV CKV VSS 5f")
w("cwCKVB CKVB VSS 5f")
w(".ends dco")
open(out, "w").write("\n".join(L) + "\n")
