# ------------------------------------------------------------------------------------------------
# loop.py  the loop bench's deck, its pauses and its measurements
# ------------------------------------------------------------------------------------------------
"""Decks, runs and measurements of the loop bench.

A run is the corner's whole ADPLL (blocks/adpll.spice, the logic as the RTL by d_cosim) in one
ngspice process. The band, the fine code and the LSB come from a short tuning deck of the DCO with
its loads; the whole deck then runs open-loop at that code (FINE and DITHER from the integrator,
SEL from the predictor), first with the TDC window forced open as outside TRACK, then in TRACK's
timing. ngspice pauses before the release edge, and the bench reads the deck's own frequency from
a ring node's edges (release.py): the integrator is loaded with the code that gives FCW f_R, and FREF's
later edges are delayed so that the phase error starts near zero. After a few cycles in lock,
ngspice pauses again and FREF's delay steps across a sixth boundary, and the run goes on until
the phase error has settled.
"""
import math
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
F_REF = 100e6
T_RST = 2e-9            # RST_N release
FRAC = 256              # phi_e fraction (sixths x 256)
LOG_NAME = "logic.log"  # written by benches/common/logic_cosim.v
LATENCY_ROWS = 2        # monitor rows from a phase error to the FINE it sets (its product is registered)
PHI_ROWS = 3            # monitor rows from a CKR edge to the row that shows its phase error
SIGN_THRESHOLD = 1 / 8  # UI: phase errors checked for the sign of FINE's move
LOCK_WINDOW = 1 / 16    # UI: the lock detector's window
LOCK_HOLD = 12          # reference cycles the phase error must hold inside it
T_BIAS_SETTLE = 300e-9  # the tuning's run to the bias's running mean (its filters: tau ~40 ns)
FINE_SPAN = 16          # codes over which the tuning takes the LSB
T_FINE = 40e-9          # the tuning's fine runs: 25 ns of edges after a 15 ns start, to ~0.03 MHz
T_FINE_FROM = 15e-9

# the run, in FREF edges (edge 0 at T_FREF0; CKR edge e is made by FREF edge e - 1)
T_FREF0 = 10e-9         # the ring starts at t = 0 from .ic, the bias held for its first 5 ns
PRESET_EDGE = 3         # CKR edge after which the registers are deposited (open loop)
GATE_EDGE = 4           # CKR edge from which the window runs in TRACK's timing
RELEASE_EDGE = 10       # CKR edge after which the integrator takes the release code
ALIGN_AFTER = 2         # CKR edges from the release to R_R's alignment (FREF has moved by then)
LOCK_FROM = 11          # first FREF edge in lock: moved, and at the release code
FORCED_CYCLES = (1, 3)  # FREF edges bounding the frequency read with the window forced
GATED_CYCLES = (4, 8)   # FREF edges bounding the frequency read in TRACK's timing (the tuning)
STEP_FREF = 14          # first FREF edge after the step
END_FREF = 43           # last FREF edge of the run
STEP_UI = 0.13          # FREF's delay step: over 1/8 UI, so it crosses a sixth boundary from mid-sixth
CKR_DELAY = 0.5e-9      # CKR's delay into the logic, as its clock tree would give it (R34)


def bias_nodes(netlist):
    """Every node of the bias block but its rails and enable, as the decks name them: the bias is
    started at its running mean on all of them, because its self-biased loop and filters settle
    over tens of ns if only the outputs are set."""
    text = re.sub(r"\n\+", " ", pathlib.Path(netlist).read_text())
    body = re.search(r"^\.subckt\s+bias\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SystemExit("loop: no bias subcircuit in the netlist")
    ports = body.group(1).split()
    if ports[:5] != ["VDD", "VSS", "EN", "VBN", "VBP"]:
        raise SystemExit(f"loop: the bias's ports are {ports}")
    nodes = []
    for line in body.group(2).splitlines():
        words = re.split(r"\s[$;]", " " + line)[0].split()
        if not words or words[0][0] not in "xXrRcC":
            continue
        instance = words[0][0] in "xX"
        words = [w for w in words[1:] if "=" not in w]
        for n in (words[:-1] if instance else words[:2]):
            if n not in nodes and n not in ("VDD", "VSS", "EN", "0"):
                nodes.append(n)
    return ["VBN", "VBP"] + [f"xbias.{n}" for n in nodes if n not in ("VBN", "VBP")]


# ---------------------------------------------------------------- deck parts

def logic_build(run_dir, params):
    """Compile the RTL and the d_cosim wrapper for Icarus into the run folder; params go to
    iverilog -P (wrapper's and the logic's parameters, by instance path)."""
    rtl = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    wrap = str(ROOT / "benches/common/logic_cosim.v")
    args = []
    for k, v in params.items():
        args += ["-P", f"logic_cosim.{k}={v}"]
    out = pathlib.Path(run_dir) / "logic.vvp"
    r = subprocess.run(["iverilog", "-g2012"] + args + ["-o", str(out)] + rtl + [wrap],
                       capture_output=True, text=True)
    if r.returncode != 0:
        sys.stderr.write(r.stdout + r.stderr)
        raise SystemExit("loop: the logic did not compile")
    return out


def dedupe_netlist(src, dst, replace=None):
    """Write the blocks' netlist with each subcircuit once, some replaced by stand-ins.

    Every cell netlist carries the xschem leaves it uses, so the joined netlist repeats some.
    ngspice 45 warns "redefinition of .subckt, ignored" and can then lose a later, different one,
    so the deck gets each once. A repeated name whose body differs is an error.
    """
    replace = replace or {}
    lines = pathlib.Path(src).read_text().splitlines(keepends=True)
    out, seen, i = [], {}, 0
    while i < len(lines):
        m = re.match(r"\s*\.subckt\s+(\S+)", lines[i], re.I)
        if not m:
            out.append(lines[i])
            i += 1
            continue
        j = i
        while j < len(lines) and not re.match(r"\s*\.ends", lines[j], re.I):
            j += 1
        body = "".join(lines[i:j + 1])
        name = m.group(1).lower()
        norm = re.sub(r"\.ends.*", ".ends", body, flags=re.I).strip()
        if name in seen:
            if seen[name] != norm:
                raise SystemExit(f"loop: subcircuit {name} is defined twice, differently")
        else:
            seen[name] = norm
            out.append(replace.get(name, body) + ("\n" if name in replace else ""))
        i = j + 1
    missing = set(replace) - set(seen)
    if missing:
        raise SystemExit(f"loop: no subcircuit {sorted(missing)} to replace")
    pathlib.Path(dst).write_text("".join(out))
    return dst


def mos_instances(netlist):
    """MOS instances of the top over the deck's subcircuits; an instance with m= counts once."""
    text = pathlib.Path(netlist).read_text() + (ROOT / "blocks/adpll.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    subs, cur = {}, None
    for line in text.splitlines():
        body = re.split(r"\s[$;]", " " + line)[0].strip()
        m = re.match(r"\.subckt\s+(\S+)", body, re.I)
        if m:
            cur = m.group(1).lower()
            subs[cur] = []
            continue
        if re.match(r"\.ends", body, re.I):
            cur = None
            continue
        if cur and body[:1] in ("x", "X"):
            words = []
            for w in body.split()[1:]:
                if "=" in w:
                    break
                words.append(w)
            if words:
                subs[cur].append(words[-1].lower())
    memo = {}

    def count(name):
        if name.startswith("sky130_fd_pr__") and "fet" in name:
            return 1
        if name not in subs:
            return 0
        if name not in memo:
            memo[name] = sum(count(c) for c in subs[name])
        return memo[name]
    if "adpll" not in subs:
        raise SystemExit("loop: no adpll subcircuit to count")
    return count("adpll")


def supply_text():
    return """* supplies through the package: 0.5 ohm + 1 nH a pin; VDD and VDDO share one return, the
* DCO's VDDA has its own
vsup vsup 0 {vdd}
rpv vsup vdd_p 0.5
lpv vdd_p VDD 1n
rpo vsup vddo_p 0.5
lpo vddo_p VDDO 1n
rpg VSS vss_p 0.5
lpg vss_p 0 1n
rpa vsup vdda_p 0.5
lpa vdda_p VDDA 1n
rga VSSA vssa_p 0.5
lga vssa_p 0 1n
"""


def fref_text(vdd, t_v, delay=0.0):
    """FREF: a 100 MHz pulse with 50 ps edges, 5 ns high, through 100 ohm (the pad buffer). The
    pauses move its delay, which moves every later edge."""
    return (f"vfref fref_s VSS pulse(0 {vdd} {pulse_delay(delay)} 50p 50p 4.95n 10n)\n"
            "rfref fref_s FREF 100\n")


def pulse_delay(delay):
    """The pulse's delay for a FREF delay: edge k rises through mid-swing at T_FREF0 + k/f_R + delay."""
    return f"{T_FREF0 + delay - 25e-12:.6e}"


def fref_time(k, delay):
    return T_FREF0 + k / F_REF + delay


def top_deck(header, netlist, top, fcw, vdd, plan, saves):
    """The whole deck, one run. At each pause ngspice writes the ring node so far and runs release.py,
    which writes the logic's release.txt and FREF's next delay (fref<n>.raw, one vector td); the
    delay is loaded into the FREF source, and the run resumes."""
    wd_tie = " ".join(["VSS"] * 16)
    rd_out = " ".join(f"RD{i}" for i in range(16))
    step = 1 / (fcw * F_REF) / 50
    tran = f"tran {step:.4g} {plan['tstop']:.6e} 0 {step:.4g}"
    control = []
    for n, t_pause in enumerate(plan["pauses"]):
        control += [f"stop when time > {t_pause:.6e}", tran if n == 0 else "resume", "delete all",
                    "rusage time", f"wrdata part{n}.txt v({ring_node(plan['kind'])})",
                    f"shell {sys.executable} {ROOT}/benches/loop/release.py {n}",
                    f"load fref{n}.raw", 'set fref_td = "$&td"', "setplot tran1",
                    f"alter @vfref[pulse] = [ 0 {vdd} $fref_td 50p 50p 4.95n 10n ]"]
    control += ["resume" if plan["pauses"] else tran, "rusage time",
                f"wrdata out.txt {' '.join(saves)}"]
    if plan["kind"] == "transistor":
        control.append(f"wrdata plates.txt {' '.join(PLATES)}")
    control = "\n".join(control)
    return f"""tramway-clock loop bench run (written by benches/loop/loop.py)
.include {header}
.include {netlist}
.include {top}
.param ckr_delay={plan['ckr_delay']:.4g}
.include {ROOT}/benches/common/logic.spice
{supply_text()}
{fref_text(vdd, 1 / (fcw * F_REF))}
vrst RST_N VSS pwl(0 0 {T_RST} 0 {T_RST + 50e-12} {{vdd}})
* register port idle: FCW is the register's reset value (the logic's FCW_RST)
xtop VDD VDDA VDDO VSS VSSA FREF RST_N VSS VSS VSS VSS VSS VSS {wd_tie}
+ ACK {rd_out} I Q IB QB LOCK REF_LOST adpll
cl_lost REF_LOST VSS 20f
* the logic's supply charge: its 1 mW budget (P/f_R a cycle) drawn while CKR is high
blogic VDD VSS i={{2*1e-3/vdd}}*max(0,min(1,v(xtop.CKR,VSS)/{{vdd}}))
* 100 fF output loads
cli I VSS 100f
clq Q VSS 100f
clib IB VSS 100f
clqb QB VSS 100f
{ic_text() if plan["kind"] == "transistor" else "* oscillator and divider are stand-ins: no state to set"}
{WATCH_IC}
{bias_ic(plan["bias"], "xtop.")}
* Device bypass stays off: with it on, the bias nodes crept with the time-step pattern and the ring
* ran 0.8 to 5% fast, more with finer steps. ngspice sets trtol to 1 once a deck has event-driven
* instances (the logic's bridges), which gave 2.4 times the time points of the same deck with its
* logic as constant sources; xtrtol keeps the analog deck's own truncation tolerance. ngspice's
* default sparse solver, not KLU: with the bias's poly resistors at ss_hot, KLU stopped on the first
* time step (timestep too small), and with a 1 Tohm shunt on every node it settled on a false point.
.options method=trap bypass=0 xtrtol=7
.control
set num_threads=1
save {' '.join(saves + (PLATES if plan["kind"] == "transistor" else []))}
{control}
.endc
.end
"""


# Every node that can hold charge is saved (R33): the inner node of each band unit behind its
# switch, on each ring node. The fine array's varactors and the bias's nodes are driven.
PLATES = [f"v(xtop.xdco.xb{bit}{node}.x)" for bit in range(5) for node in "abc"]


def plate_move(run_dir, band, t_early, t_late, span=40e-9):
    """The largest move of an off band unit's inner node (BAND bit high), mean over span from
    t_early against that from t_late, in mV, and the off nodes' lowest and highest voltage. An on
    unit's node follows its ring node, so only the off ones can hold a charge that moves."""
    import numpy as np
    path = pathlib.Path(run_dir) / "plates.txt"
    if not path.exists():
        raise SystemExit(f"loop: no band unit nodes in {path}")
    a = np.loadtxt(path, ndmin=2)
    if a.shape[1] != 2 * len(PLATES) or a.shape[0] < 10:
        raise SystemExit(f"loop: {path} has {a.shape} values, not {len(PLATES)} vectors")
    off = [k for k in range(len(PLATES)) if (band >> (k // 3)) & 1]
    if not off:
        return {"plate_move_mv": 0.0, "plate_min_v": 0.0, "plate_max_v": 0.0, "plates_off": 0}
    t = a[:, 0]
    early = (t >= t_early) & (t < t_early + span)
    late = (t >= t_late) & (t < t_late + span)
    if not early.any() or not late.any():
        raise SystemExit(f"loop: no samples in the plate windows of {path}")
    v = a[:, 1::2][:, off]
    move = np.abs(v[late].mean(axis=0) - v[early].mean(axis=0)).max()
    return {"plate_move_mv": float(move * 1e3), "plate_min_v": float(v.min()),
            "plate_max_v": float(v.max()), "plates_off": len(off)}


def write_delay(path, delay):
    """FREF's delay as an ASCII raw file of one vector, td, for ngspice's load."""
    pathlib.Path(path).write_text(
        "Title: fref delay\nDate: -\nPlotname: fref delay\nFlags: real\nNo. Variables: 1\n"
        f"No. Points: 1\nVariables:\n\t0\ttd\tnotype\nValues:\n 0\t{pulse_delay(delay)}\n")


# ref_watch's count and latch start cleared (a stage node is its bit inverted). Its dynamic stages
# have no DC point of their own, and without these the operating point failed at ss_hot and
# ff_cold (gmin and source stepping, then a transient operating point still running at 35 min).
WATCH_IC = (".ic " + " ".join(f"v(xtop.xrw.s{k})={{vdd}}" for k in range(7))
            + " v(xtop.xrw.bit6)=0 v(xtop.xrw.lost_n)={vdd} v(REF_LOST)=0")


def ic_text():
    return """* ring started in a state of its cycle; the divider's DC point is metastable (I = IB)
.ic v(xtop.xdco.A)=0 v(xtop.xdco.B)={vdd}
.ic v(xtop.I0)=0 v(xtop.IB0)={vdd} v(xtop.Q0)=0 v(xtop.QB0)={vdd}"""


def bias_hold(bias, prefix=""):
    """The bias started at the ring's running mean.

    From their DC point the ring's start kicks VBN and VBP through the tails' gate capacitance,
    and the self-biased loop then takes ~60-100 ns to settle, moving the frequency by up to a few
    percent. Every node of the bias starts at its running mean (.ic), and VBN and VBP are held
    there through the ring's start by a conductance of 0.1 S that decays from 2 ns with a 0.4 ns
    time constant (2e-10 S by 10 ns)."""
    if bias is None:
        return "* bias from its DC point"
    return f"""vholdn vbn_hold 0 {bias["VBN"]:.5f}
vholdp vbp_hold 0 {bias["VBP"]:.5f}
bholdn {prefix}VBN vbn_hold i=v({prefix}VBN,vbn_hold)*0.1*exp(-max(0,time-2e-9)/0.4e-9)
bholdp {prefix}VBP vbp_hold i=v({prefix}VBP,vbp_hold)*0.1*exp(-max(0,time-2e-9)/0.4e-9)"""


def bias_ic(bias, prefix=""):
    """bias: {node: running mean}, nodes as the tuning deck names them."""
    if bias is None:
        return "* bias from its DC point"
    return ".ic " + " ".join(f"v({prefix}{n})={v:.5f}" for n, v in bias.items())


def top_with_hold(run_dir, bias):
    """The bench's copy of blocks/adpll.spice with the bias hold inside it."""
    text = (ROOT / "blocks/adpll.spice").read_text()
    if bias is not None:
        text, n = re.subn(r"^\.ends adpll", "* bench fixture: bias hold at the start\n"
                          + bias_hold(bias) + "\n.ends adpll", text, flags=re.M | re.I)
        if n != 1:
            raise SystemExit("loop: no .ends adpll in blocks/adpll.spice")
    path = pathlib.Path(run_dir) / "adpll_bench.spice"
    path.write_text(text)
    return path




def tune_deck(header, netlist, vdd, codes, t_meas, bias=None):
    """The DCO with its real loads (bias, predictor, divider, output buffers, package), one
    transient a code, from the bias voltages given (the ring's running mean). The time step is
    the whole deck's, T_V/50 at 0.8 GHz: at ss_hot 20 ps and 19 ps stopped the 300 ns bias run at a
    FREF edge (timestep too small) and 25 ps ran."""
    def bits(value, n, name):
        return "\n".join(f"v{name.lower()}{k} {name}{k} VSS {{vdd*((floor({name.lower()}/{2 ** k}))"
                         f"-2*floor({name.lower()}/{2 ** (k + 1)}))}}" for k in range(n))
    runs = []
    probes = " ".join(f"v({n})" for n in bias_nodes(netlist))
    for i, (band, fine, dither) in enumerate(codes):
        runs.append(f"alterparam band={band}\nalterparam fine={fine}\nalterparam dither={dither}\n"
                    f"reset\ntran 25p {t_meas:.4g} 0 25p\nwrdata tune_{i}.txt v(CKV) {probes}\n"
                    "destroy all")
    control = "\n".join(runs)
    return f"""tramway-clock loop bench: DCO tuning with its loads (written by benches/loop/loop.py)
.include {header}
.include {netlist}
.param band=16 fine=128 dither=0
{supply_text()}
vfref fref_s VSS pulse(0 {{vdd}} 5n 50p 50p 4.95n 10n)
rfref fref_s FREF 100
xbias VDDA VSSA VDDA VBN VBP bias
xdco VDDA VSSA VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6
+ FINE7 DITHER P0 P1 P2 P3 P4 P5 CKV CKVB dco
{bits(0, 5, "BAND")}
{bits(0, 8, "FINE")}
vdither DITHER VSS {{vdd*dither}}
* predictor as in the top, SEL 0, window closed
xpred VDD VSS P0 P1 P2 P3 P4 P5 FREF VSS VSS VSS VSS BIN0 BIN1 BIN2 CKVP FREFD CKVD CKVBD predictor
xdiv VDD VSS CKV CKVB I0 Q0 IB0 QB0 div2
xobi VDDO VSS I0 I outbuf
xobq VDDO VSS Q0 Q outbuf
xobib VDDO VSS IB0 IB outbuf
xobqb VDDO VSS QB0 QB outbuf
cli I VSS 100f
clq Q VSS 100f
clib IB VSS 100f
clqb QB VSS 100f
cw_ckv CKV VSS 5f
cw_ckvb CKVB VSS 5f
xdec1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111
xdec2 VDDO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
xdec3 VDDA VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
.ic v(xdco.A)=0 v(xdco.B)={{vdd}}
.ic v(I0)=0 v(IB0)={{vdd}} v(Q0)=0 v(QB0)={{vdd}}
{bias_ic(bias)}
{bias_hold(bias)}
* the default sparse solver: KLU stops on the first time step at ss_hot (timestep too small)
.options method=trap
.control
set num_threads=1
{control}
.endc
.end
"""


# ---------------------------------------------------------------- running

def run_ngspice(run_dir, deck, name, wait=True):
    path = pathlib.Path(run_dir) / f"{name}.sp"
    path.write_text(deck)
    proc = subprocess.Popen(["ngspice", "-b", "-o", f"{name}.log", path.name], cwd=run_dir,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    job = dict(proc=proc, run_dir=pathlib.Path(run_dir), name=name, t0=time.time())
    return finish(job) if wait else job


def finish(job):
    _, err = job["proc"].communicate()
    wall = time.time() - job["t0"]
    log_path = job["run_dir"] / f"{job['name']}.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    # A pause in the first tran reports the error code of the operating point's first, failed
    # Newton attempt (before gmin stepping) in place of "pause requested"; the run goes on.
    log_checked = re.sub(r"condition met: stop[^\n]*\ndoAnalyses: Too many iterations without "
                         r"convergence", "condition met: stop", log)
    bad = (job["proc"].returncode != 0 or re.search(r"^\s*(Error|error)\b", log_checked, re.M)
           or "simulation(s) aborted" in log_checked
           or re.search(r"doAnalyses(?!: pause requested)", log_checked))
    if bad:
        sys.stderr.write(log[-4000:] + (err or "")[-2000:])
        raise SystemExit(f"loop: ngspice failed in {job['run_dir'].name}/{job['name']}")
    return wall, log


def analysis_seconds(log):
    m = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not m:
        raise SystemExit("loop: ngspice printed no analysis time (rusage)")
    return float(m[-1])


# ---------------------------------------------------------------- reading results

def check_logic_params(run_dir, params, name=LOG_NAME):
    """The logic's parameters as the compiled logic reports them (the monitor's '# logic' line)
    must be those the bench asked for: a parameter that iverilog did not take runs the loop on the
    RTL's defaults."""
    path = pathlib.Path(run_dir) / name
    line = next((l for l in path.read_text().splitlines() if l.startswith("# logic ")), None) \
        if path.exists() else None
    if line is None:
        raise SystemExit(f"loop: the monitor log {path} does not report the logic's parameters")
    words = line.split()[2:]
    got = dict(zip(words[0::2], words[1::2]))
    wrong = {k: (v, got.get(k)) for k, v in params.items() if got.get(k) != str(v)}
    if wrong:
        raise SystemExit(f"loop: the logic ran with other parameters than asked (asked, ran): {wrong}")


def read_monitor(run_dir, name=LOG_NAME):
    path = pathlib.Path(run_dir) / name
    if not path.exists():
        raise SystemExit(f"loop: the logic monitor wrote no {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split()
        # the bridges start unknown: an x or z row is skipped only before the first known one
        if not rows and any(c in w for w in f for c in "xzXZ"):
            continue
        try:
            rows.append(dict(t=float(f[0]) * 1e-12, state=int(f[1]), band=int(f[2]), fine=int(f[3]),
                             dither=int(f[4]), sel=int(f[5]), bin=int(f[6]), binl=int(f[7]),
                             code=int(f[8]), phi=int(f[9]) / FRAC / 6.0, lock=int(f[10]),
                             rv=int(f[11])))
        except (ValueError, IndexError):
            raise SystemExit(f"loop: unparsed monitor line in {path}: {line!r}")
    if not rows:
        raise SystemExit(f"loop: the monitor log {path} has no rows")
    return rows


def read_wave(run_dir, ncols):
    """wrdata writes x y pairs for each vector; time and the vectors."""
    import numpy as np
    path = pathlib.Path(run_dir) / "out.txt"
    if not path.exists():
        raise SystemExit(f"loop: no waveform {path}")
    a = np.loadtxt(path, ndmin=2)
    if a.shape[1] != 2 * ncols or a.shape[0] < 10:
        raise SystemExit(f"loop: waveform {path} has {a.shape} values, not {ncols} vectors")
    return a[:, 0], [a[:, 2 * k + 1] for k in range(ncols)]


def crossings(t, v, level):
    """Rising crossings of level, linearly interpolated."""
    import numpy as np
    s = v - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def frequency(t, v, level, t_from):
    """Mean frequency from the rising crossings after t_from (a straight-line fit)."""
    import numpy as np
    tc = crossings(t, v, level)
    tc = tc[tc >= t_from]
    if len(tc) < 4:
        raise SystemExit(f"loop: {len(tc)} DCO edges after {t_from * 1e9:g} ns: too few for a frequency")
    k = np.arange(len(tc))
    return 1 / np.polyfit(k, tc, 1)[0]


def rise_time(t, v, vdd, t_from):
    """Mean 10-90% rise time of the rising edges after t_from."""
    import numpy as np
    lo, hi = crossings(t, v, 0.1 * vdd), crossings(t, v, 0.9 * vdd)
    lo = lo[lo >= t_from]
    rises = [h - l for l in lo for h in hi[(hi > l)][:1]]
    if not rises:
        raise SystemExit("loop: no full CKV rising edge to time")
    return float(np.mean(rises))


# ---------------------------------------------------------------- the corner's preset

def tune(run_dir, header, netlist, fcw, vdd):
    """Band and fine code (with its fraction) for f = FCW f_R at this corner, loads included."""
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    target = fcw * F_REF
    t_meas, t_from = 16e-9, 6e-9

    bias = None

    def measure(codes, tag, t_run=t_meas, t_from=t_from):
        """One ngspice run through the codes (the TDC deck runs beside it)."""
        per_run = len(codes)
        import numpy as np
        jobs = []
        for k in range(0, len(codes), per_run):
            sub = run_dir / f"{tag}_{k}"
            sub.mkdir(exist_ok=True)
            jobs.append((sub, codes[k:k + per_run],
                         run_ngspice(sub, tune_deck(header, netlist, vdd, codes[k:k + per_run], t_run,
                                                    bias), "tune", wait=False)))
        out = []
        for sub, part, job in jobs:
            finish(job)
            for i, _ in enumerate(part):
                path = sub / f"tune_{i}.txt"
                if not path.exists():
                    raise SystemExit(f"loop: tuning run wrote no {path}")
                a = np.loadtxt(path, ndmin=2)
                out.append(frequency(a[:, 0], a[:, 1], vdd / 2, t_from))
        return out

    # the end bands at mid fine: the period is about linear in the switched capacitance, so in
    # the band code; then the band whose target code is nearest mid-range
    coarse = [0, 31]
    fc = measure([(b, 128, 0) for b in coarse], "coarse", t_run=28e-9)   # band 0 runs at ~0.38 GHz
    if not min(fc) <= target <= max(fc):
        raise SystemExit(f"loop: {target / 1e6:g} MHz is outside the bands at mid fine "
                         f"({fc[0] / 1e6:.1f} .. {fc[-1] / 1e6:.1f} MHz)")
    guess = 31 * (1 / target - 1 / fc[0]) / (1 / fc[1] - 1 / fc[0])

    # the bias's running mean near the target, for every later start
    import numpy as np
    b_guess = min(31, max(0, int(round(guess))))
    sub = run_dir / "bias"
    sub.mkdir(exist_ok=True)
    run_ngspice(sub, tune_deck(header, netlist, vdd, [(b_guess, 128, 0)], T_BIAS_SETTLE), "tune")
    a = np.loadtxt(sub / "tune_0.txt", ndmin=2)
    late = a[:, 0] >= T_BIAS_SETTLE - 60e-9
    bias = {n: float(np.mean(a[late, 2 * k + 3])) for k, n in enumerate(bias_nodes(netlist))}
    f_late = frequency(a[:, 0], a[:, 1], vdd / 2, T_BIAS_SETTLE - 60e-9)
    cands = sorted({min(31, max(0, int(round(guess)) + d)) for d in (-1, 0, 1)})
    codes = [(b, f, 0) for b in cands for f in (96, 160)]
    fm = measure(codes, "bands")
    best = None
    for k, b in enumerate(cands):
        f_lo, f_hi = fm[2 * k], fm[2 * k + 1]
        slope = (f_hi - f_lo) / 64
        if slope <= 0:
            raise SystemExit(f"loop: FINE up does not raise the frequency in band {b}")
        code = 96 + (target - f_lo) / slope
        if best is None or abs(code - 128) < abs(best[1] - 128):
            best = (b, code, slope)
    # the guess assumes the period linear in the band code; where the best target code is still
    # in the fine range's outer quarters, the next band toward mid-range is read too
    tried = set(cands)
    while not 64 <= best[1] <= 192:
        b = best[0] - 1 if best[1] < 64 else best[0] + 1
        if b in tried or not 0 <= b <= 31:
            break
        tried.add(b)
        f_lo, f_hi = measure([(b, 96, 0), (b, 160, 0)], f"band{b}")
        slope = (f_hi - f_lo) / 64
        if slope <= 0:
            raise SystemExit(f"loop: FINE up does not raise the frequency in band {b}")
        code = 96 + (target - f_lo) / slope
        if abs(code - 128) >= abs(best[1] - 128):
            break
        best = (b, code, slope)
    band, code, slope = best
    if not 16 <= code <= 240:
        raise SystemExit(f"loop: the target code {code:.1f} of band {band} is too near a rail")

    # the fine code to a fraction of an LSB: the LSB as the mean step over FINE_SPAN codes about
    # it (one step moves by up to half an LSB with the array's DNL), and DITHER's own weight
    c0 = int(math.floor(code))
    lo, hi = max(0, c0 - FINE_SPAN // 2), min(255, c0 + FINE_SPAN // 2)
    f0, f_lo, f_hi, fd, f_check = measure([(band, c0, 0), (band, lo, 0), (band, hi, 0), (band, c0, 1),
                                           (b_guess, 128, 0)], "fine", t_run=T_FINE, t_from=T_FINE_FROM)
    # the short runs start from the bias hold and read a little low against the settled ring;
    # the preset is for the settled ring, so they are scaled by the check code's ratio
    scale = f_late / f_check
    f0, f_lo, f_hi, fd = f0 * scale, f_lo * scale, f_hi * scale, fd * scale
    import numpy as np
    a = np.loadtxt(run_dir / "fine_0" / "tune_0.txt", ndmin=2)
    edge = rise_time(a[:, 0], a[:, 1], vdd, t_from)
    lsb = (f_hi - f_lo) / (hi - lo)
    if lsb <= 0:
        raise SystemExit(f"loop: FINE {lo} -> {hi} does not raise the frequency")
    frac = (target - f0) / lsb
    return dict(band=band, code=c0 + frac, fine=c0, frac=frac, lsb_hz=lsb, dither_hz=fd - f0, edge_s=edge,
                bias=bias, vbn=bias["VBN"], vbp=bias["VBP"], start_error=f_check / f_late - 1,
                f0=f0, yi=int(round((c0 + frac - 128) * 65536)), target=target,
                slope_hz=slope, coarse=list(zip(coarse, fc)))






def ring_node(kind):
    """The node whose rising edges time the DCO: a ring node of the transistor DCO, whose timing
    no phase buffer's load moves (a selected phase runs later than an idle one, and CKVD, made
    from P0 and P3 through the predictor, jumps by up to ~25 ps when SEL changes), and CKVD for
    the stand-in."""
    return "xtop.xdco.A" if kind == "transistor" else "xtop.CKVD"


def ring_edges(t, v, t_from=0.0):
    """Rising crossings of a ring node at the middle of its swing (the starved ring's nodes do not
    reach the rails), each counted only after the node has fallen to 30% of its swing since the
    last: a kick from the phase buffers near the middle otherwise reads as an extra edge."""
    import numpy as np
    w = v[t >= t_from]
    lo, hi = np.percentile(w, 2), np.percentile(w, 98)
    mid, low = (lo + hi) / 2, lo + 0.3 * (hi - lo)
    keep, last = [], 0
    for x in crossings(t, v, mid):
        k = int(np.searchsorted(t, x))
        if not keep or np.any(v[last:k] < low):
            keep.append(x)
            last = k
    return np.array(keep)


def deck_code(rows, edges, dither_lsb, lsb_hz, target, t_from, t_to):
    """The fine code (with its fraction) at which the deck's DCO runs at target, from t_from to
    t_to, and the fit's rms in DCO cycles.

    Every DCO edge in the window is counted against the time and the code in force,
    n(t) = a*t + lsb*integral(code dt), and a comes from a least-squares fit over all the edges.
    The phase errors are not used: they carry the TDC's and the predictor's own errors. A monitor
    row shows the code applied up to its CKR edge. The slope is the tuning's LSB."""
    import numpy as np
    t_row = np.array([r["t"] for r in rows])
    code = np.array([r["fine"] + dither_lsb * r["dither"] for r in rows])
    edges = edges[(edges >= max(t_from, t_row[0])) & (edges <= min(t_to, t_row[-1]))]
    if len(edges) < 16:
        raise SystemExit(f"loop: {len(edges)} DCO edges from {t_from * 1e9:.1f} to {t_to * 1e9:.1f} ns,"
                         " too few for a frequency")

    def code_integral(t1):
        total, t0 = 0.0, edges[0]
        for k in range(1, len(t_row)):
            lo, hi = max(t0, t_row[k - 1]), min(t1, t_row[k])
            if hi > lo:
                total += code[k] * (hi - lo)
        return total

    span = edges - edges[0]
    area = np.array([code_integral(x) for x in edges])
    count = np.arange(len(edges))
    (a,), *_ = np.linalg.lstsq(span[:, None], count - lsb_hz * area, rcond=None)
    rms = float(np.std(count - a * span - lsb_hz * area))
    return (target - a) / lsb_hz, rms


def ckr_times(rows, k_from, k_to):
    """Times of the CKR edges k_from and k_to (1-based, as the wrapper counts them)."""
    if len(rows) < k_to:
        raise SystemExit(f"loop: the monitor has {len(rows)} CKR edges, not {k_to}")
    return rows[k_from - 1]["t"], rows[k_to - 1]["t"]


def dco_phase(edges, times):
    """The DCO's phase in cycles at the given times, from its rising edges (linear between them)."""
    import numpy as np
    k = np.arange(len(edges))
    times = np.asarray(times)
    if times.min() < edges[0] or times.max() > edges[-1]:
        raise SystemExit("loop: a FREF edge outside the DCO edges on the waveform")
    return np.interp(times, edges, k)


def drift(edges, fref, fcw):
    """The DCO's phase against FREF's: the least-squares slope, in UI a reference cycle, of its
    phase at the FREF edges less FCW a cycle (positive: the DCO runs fast)."""
    import numpy as np
    theta = dco_phase(edges, fref) - fcw * np.arange(len(fref))
    return float(np.polyfit(np.arange(len(fref)), theta, 1)[0])


def phase_errors(rows, fref):
    """The logic's phase error of each FREF edge (UI), None where the monitor has none yet.

    The CKR edge that a FREF edge makes is the first monitor row after it, and its phase error
    is shown PHI_ROWS rows later."""
    import numpy as np
    t_row = np.array([r["t"] for r in rows])
    out = []
    for t in fref:
        i = int(np.searchsorted(t_row, t))
        out.append(rows[i + PHI_ROWS]["phi"] if i + PHI_ROWS < len(rows) else None)
    return out


def fref_phase(t, frefd, ckvp, vdd, t_fref, tdc, sel, code, t_v):
    """The phase error (UI) of one FREF edge as the loop model places it: lock mid-sixth 0 less
    the ring's phase at FREFD, that phase read from FREFD's rise against the rise of CKVP (the
    SEL phase that the TDC's line carries) and the sampler's boundary of the TDC deck, in the same
    frame (tdc: the model's TDC, tap_ps and offset_ps, and boundary_ps). It is continuous, where
    the logic's phase error is quantised by the taps.

    The TDC's code on that edge (code) must lie within one of the code that the deck's thresholds
    give for the delay read, or the edges are not the ones the TDC compared and the run fails."""
    import numpy as np
    th = (np.asarray(tdc["tap_ps"]) - tdc["offset_ps"] + tdc["boundary_ps"]) * 1e-12
    fr = crossings(t, frefd, vdd / 2)
    fr = fr[fr > t_fref]
    ck = crossings(t, ckvp, vdd / 2)
    if not len(fr) or not len(ck):
        raise SystemExit(f"loop: no FREFD or CKVP rise after the FREF edge at {t_fref * 1e9:.3f} ns")
    tf = fr[0]
    # the line's edge: the CKVP rise that puts FREFD's delay nearest the middle of the taps
    c = ck[np.argmin(np.abs(tf - ck - (th[0] + th[-1]) / 2))]
    y = tf - c
    if abs(y - (th[0] + th[-1]) / 2) > t_v / 2:
        raise SystemExit(f"loop: no CKVP rise within half a period of the TDC's taps at {tf * 1e9:.3f} ns")
    read = int(np.sum(th < y))
    if abs(read - code) > 1:
        raise SystemExit(f"loop: FREFD {y * 1e12:+.1f} ps after CKVP at {tf * 1e9:.3f} ns gives code "
                         f"{read} on the TDC deck's thresholds, the logic read {code}")
    theta = sel / 6 + (y - tdc["boundary_ps"] * 1e-12) / t_v
    phi = 1 / 12 - theta
    return float(phi - np.floor(phi + 0.5)), float(y), read


def pull_fit(theta, fcw, f_ref=F_REF):
    """The DCO's frequency in each reference cycle (from its phase in cycles at FREF's edges)
    against FREF's landing phase in the ring's cycle. A trend in time and two harmonics of the
    landing phase are fitted; the pull is the fit's largest slope against the phase (MHz a UI).
    Returns the figures and the curve (landing phase, frequency less the trend in MHz)."""
    import numpy as np
    theta = np.asarray(theta, dtype=float)
    freq = np.diff(theta) * f_ref
    land = (theta[:-1] + theta[1:]) / 2 % 1.0
    slide = theta[-1] - theta[0] - fcw * (len(theta) - 1)
    if abs(slide) < 0.8:
        raise SystemExit(f"loop: the landing phase slid {slide:+.2f} UI, too little for a pull curve")
    n = np.arange(len(freq)) / len(freq)
    cols = [np.ones_like(n), n]
    for h in (1, 2):
        cols += [np.cos(2 * np.pi * h * land), np.sin(2 * np.pi * h * land)]
    a = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(a, freq, rcond=None)
    grid = np.linspace(0, 1, 721)
    slope = sum(2 * np.pi * h * (-coef[2 * h] * np.sin(2 * np.pi * h * grid)
                                 + coef[2 * h + 1] * np.cos(2 * np.pi * h * grid)) for h in (1, 2))
    curve_fit = sum(coef[2 * h] * np.cos(2 * np.pi * h * grid) + coef[2 * h + 1] * np.sin(2 * np.pi * h * grid)
                    for h in (1, 2))
    figs = {"pull_slope_mhz_per_ui": float(np.max(np.abs(slope))) / 1e6,
            "pull_swing_mhz": float(np.ptp(curve_fit)) / 1e6,
            "pull_trend_mhz": float(coef[1]) / 1e6, "pull_mean_mhz": float(coef[0]) / 1e6,
            "pull_resid_mhz": float(np.std(freq - a @ coef)) / 1e6, "pull_slide_ui": float(slide),
            "pull_cycles": len(freq)}
    for h in (1, 2):
        figs[f"pull_cos{h}_mhz"] = float(coef[2 * h]) / 1e6
        figs[f"pull_sin{h}_mhz"] = float(coef[2 * h + 1]) / 1e6
    return figs, np.column_stack([land, (freq - coef[0] - coef[1] * n) / 1e6])


def lock_rise(rows):
    """The time of the LOCK rise that holds to the end of the run, or None."""
    if not rows or not rows[-1]["lock"]:
        return None
    k = len(rows) - 1
    while k > 0 and rows[k - 1]["lock"]:
        k -= 1
    return rows[k]["t"]


def settle_index(phis, start, window=LOCK_WINDOW):
    """The first index from start after which every phase error lies inside the window."""
    k = len(phis)
    while k > start and phis[k - 1] is not None and abs(phis[k - 1]) < window:
        k -= 1
    return k


# ---------------------------------------------------------------- checks of a run

def count_check(rows, t, ckvd, ckr, vdd, ckr_delay):
    """Reference cycles whose captured count differs from the CKVD edges on the waveform.

    The monitor's rv at CKR edge n is the count captured at CKR edge n-1, so
    rv[n+1] - rv[n] (mod 64) is the CKVD rising edges between CKR edges n-1 and n. The monitor
    times the edges at the logic, ckr_delay after the waveform's CKR."""
    import numpy as np
    t_ckr = crossings(t, ckr, vdd / 2)
    t_ckv = crossings(t, ckvd, vdd / 2)
    if len(t_ckr) < 3:
        raise SystemExit("loop: fewer than three CKR edges on the waveform")
    checked, errors, worst = 0, 0, []
    for n in range(1, len(rows) - 1):
        t_edge = rows[n]["t"] - ckr_delay
        k = int(np.argmin(abs(t_ckr - t_edge)))
        if abs(t_ckr[k] - t_edge) > 50e-12 or k == 0:
            continue
        if rows[n]["state"] != 5 or rows[n - 1]["state"] != 5:
            continue
        counted = int(np.sum((t_ckv > t_ckr[k - 1]) & (t_ckv <= t_ckr[k])))
        captured = (rows[n + 1]["rv"] - rows[n]["rv"]) % 64
        checked += 1
        if counted != captured:
            errors += 1
            worst.append((rows[n]["t"], counted, captured))
    return checked, errors, worst


def sign_check(rows, fine_ref, start_row, direction, threshold=SIGN_THRESHOLD):
    """Cycles from start_row on whose phase error is over threshold: the detector must read
    the error with the sign of the step applied (direction -1: FREF came later, so the DCO is
    ahead), and FINE + DITHER one latency later must lie on that side of the preset code (FINE
    up is frequency up). Returns cycles checked and cycles wrong."""
    checked, errors = 0, 0
    for n in range(start_row, len(rows) - LATENCY_ROWS):
        phi = rows[n]["phi"]
        if abs(phi) < threshold:
            continue
        later = rows[n + LATENCY_ROWS]
        move = later["fine"] + later["dither"] - fine_ref
        checked += 1
        if phi * direction <= 0 or move * direction <= 0:
            errors += 1
    return checked, errors


def spur_dbc(tc, f_ref=F_REF):
    """Reference spur from rising-crossing times: phase modulation at f_ref, as a sideband (dBc),
    after a cubic fit takes out the slow phase trend."""
    import numpy as np
    k = np.arange(len(tc))
    x = (k - k.mean()) / max(1, k.std())
    p = np.polyfit(x, tc, 3)
    period = np.polyfit(k, tc, 1)[0]
    dev = tc - np.polyval(p, x)
    phase = 2 * math.pi * dev / period
    w = np.hanning(len(phase))
    z = np.sum(phase * w * np.exp(-2j * math.pi * f_ref * tc)) / np.sum(w)
    beta = 2 * abs(z)
    return 20 * math.log10(max(beta / 2, 1e-12)), 1 / period








_PRINTED = set()


def print_figs(figs):
    for k, v in figs.items():
        if k not in _PRINTED:
            _PRINTED.add(k)
            print(f"{k} = {v:.6g}")
    sys.stdout.flush()
