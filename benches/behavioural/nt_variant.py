#!/usr/bin/env python3
"""nt_variant: the NT-dependent deck files for another TDC length (SPICE ports cannot follow a
parameter). Usage: nt_variant.py NT KIND OUT, KIND one of
  logic  benches/common/logic.spice for NT taps (NT <= 48; bits above NT-1 tied low)
  tdc    the TDC stand-in (benches/behavioural/tdc.spice) with NT taps
  loop   benches/behavioural/loop.sp with THERM0..THERM<NT-1> on the TDC and the logic
The committed logic.spice and tdc.spice are this script's output for NT = 32.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))


def wrap(items, first, width=96):
    lines, cur = [], first
    for it in items:
        if len(cur) + len(it) + 1 > width:
            lines.append(cur)
            cur = "+"
        cur += " " + it
    lines.append(cur)
    return "\n".join(lines)


def logic(nt):
    wd = [f"WD{i}" for i in range(15, -1, -1)]
    ins = (["CKR", "RST_N", "REF_LOST", "REQ", "WE"] + [f"A{i}" for i in range(3, -1, -1)]
           + [f"RV{i}" for i in range(5, -1, -1)]
           + [f"BIN{i}" for i in range(2, -1, -1)] + [f"BINL{i}" for i in range(2, -1, -1)]
           + wd + [f"THERM{i}" for i in range(nt - 1, -1, -1)])
    d = lambda n: "d_" + n.lower()
    dins = [d(x) for x in ins]
    th = lambda i: f"d_therm{i}" if i < nt else "d_low"
    cos_in = dins[:37] + [th(i) for i in range(31, -1, -1)] + [th(i) for i in range(47, 31, -1)]
    outs = ([f"BAND{i}" for i in range(4, -1, -1)] + [f"FINE{i}" for i in range(7, -1, -1)] + ["DITHER"]
            + [f"SEL{i}" for i in range(2, -1, -1)] + ["FORCE"] + [f"WIN{i}" for i in range(2, -1, -1)]
            + ["LOCK", "RCLR"])
    outs2 = ["ACK"] + [f"RD{i}" for i in range(15, -1, -1)]
    ports = (["CKR", "RST_N", "REF_LOST", "REQ", "WE"] + [f"A{i}" for i in range(4)]
             + [f"WD{i}" for i in range(16)] + [f"RV{i}" for i in range(6)]
             + [f"BIN{i}" for i in range(3)] + [f"BINL{i}" for i in range(3)] + [f"THERM{i}" for i in range(nt)]
             + [f"BAND{i}" for i in range(5)] + [f"FINE{i}" for i in range(8)]
             + ["DITHER", "SEL0", "SEL1", "SEL2", "FORCE", "WIN0", "WIN1", "WIN2", "LOCK", "RCLR", "ACK"]
             + [f"RD{i}" for i in range(16)] + ["VDD", "VSS"])
    low = ("* bits of dthh above THERM<NT-1> are tied low\nalow d_low logic_low\n"
           ".model logic_low d_pulldown load=1e-15\n") if nt < 48 else ""
    return f"""* logic: the loop's logic (rtl/adpll_logic.sv) run by ngspice's d_cosim through Icarus Verilog.
* Analog ports at 0/VDD levels; inputs read at VDD/2 by adc_bridge, outputs driven by dac_bridge with
* 30 ps edges (a logic output pin driving a short wire). VDD and VSS are for the swap-in only: the
* bridges are referenced to ground and {{vdd}} (the deck's supply parameter). The deck also sets
* ckr_delay, CKR's delay into the logic.
* The Verilog is compiled into logic.vvp in the folder that ngspice runs in:
*   iverilog -g2012 -P logic_cosim.NT={nt} -o logic.vvp rtl/*.sv benches/common/logic_cosim.v
* NT = {nt} TDC taps. SPICE ports cannot follow a parameter: for another NT (<= 48),
* benches/behavioural/nt_variant.py NT logic OUT writes this file (run_loop.sh does, given NT).
* d_cosim takes the Verilog ports in order, each vector MSB first (benches/common/logic_cosim.v):
* din (21 bits), dwd = WD15..0, dthl = THERM31..0, dthh = THERM47..32; outputs dout (23 bits),
* drd = ACK, RD15..0.
{wrap(ports, ".subckt logic")}
* input bridges: threshold VDD/2, 1 ps delay (the XSPICE default of 1 ns would shift them)
{wrap(["["] + ins[1:] + ["]", "["] + dins[1:] + ["]", "logic_adc"], "ain")}
.model logic_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
* CKR reaches the logic's flops ckr_delay late, as through the logic's clock tree, while RV and
* the other inputs arrive at once: the capture of RV must not depend on the tree's delay.
ackr [ CKR ] [ d_ckr ] logic_ckr
.model logic_ckr adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={{ckr_delay}}
+ fall_delay={{ckr_delay}}
{low}* the RTL: din, dwd, dthl, dthh in; dout, drd out
{wrap(["["] + cos_in + ["]", "["] + [d(x) for x in outs + outs2] + ["]", "logic_vlog"], "acosim")}
.model logic_vlog d_cosim simulation="ivlng" sim_args=["logic.vvp"]
* output bridges: 30 ps edges, as a logic cell's output into a short wire
{wrap(["["] + [d(x) for x in outs + outs2] + ["]", "["] + outs + outs2 + ["]", "logic_dac"], "aout")}
.model logic_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=30p t_fall=30p
+ input_load=1e-15
.ends logic
"""


def tdc(nt):
    L = [f"""* tdc (stand-in): a line of {nt} buffers of tstep from CKVP, each tap sampled by a flop clocked by
* FREFD delayed by tofs: THERM[i] = 1 when CKVP's rising edge has passed tap i at that instant,
* i.e. (i+1)*tstep <= t(FREFD) + tofs - t(CKVP) < (i+1)*tstep + T_V/2, so a FREFD on the CKVP edge
* reads tofs/tstep taps. tstep 18.2 ps and tofs 85 ps are blocks/tdc.spice at tt (tdc bench: step;
* code 0 -> 1 at a CKVP-to-FREFD delay of -85 ps, FREFD's longer way to the flops), the values
* the logic's defaults (INV_N6, TDC_OFS) assume. Same name and ports as blocks/tdc.spice
* (NT = {nt}; nt_variant.py writes another NT). Both inputs go through equal bridges; flops: 10 ps
* clock-to-Q. The line's events cost little: no analog time points.""",
         wrap(["VDD", "VSS", "CKVP", "FREFD"] + [f"THERM{i}" for i in range(nt)], ".subckt tdc"),
         "+ tstep=18.2e-12 tofs=85e-12",
         "ain [CKVP FREFD] [dckvp dfrefd] tdc_adc",
         ".model tdc_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
         "* FREFD's way to the flops: tofs longer than CKVP's way to the line",
         "afd dfrefd dfrefs tdc_fdl",
         ".model tdc_fdl d_buffer rise_delay={tofs} fall_delay={tofs}",
         "* delay line"]
    prev = "dckvp"
    for i in range(nt):
        L.append(f"ad{i} {prev} t{i} tdc_buf")
        prev = f"t{i}"
    L.append(".model tdc_buf d_buffer rise_delay={tstep} fall_delay={tstep}")
    L.append("* sense flops")
    for i in range(nt):
        L.append(f"as{i} t{i} dfrefs NULL NULL q{i} q{i}n tdc_dff")
    L.append(".model tdc_dff d_dff clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 "
             "rise_delay=1e-12 fall_delay=1e-12")
    L.append(wrap(["["] + [f"q{i}" for i in range(nt)] + ["]", "["] + [f"THERM{i}" for i in range(nt)]
                  + ["]", "tdc_dac"], "aout"))
    L.append(".model tdc_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p")
    L.append(".ends tdc")
    return "\n".join(L) + "\n"


def loop(nt):
    text = open(os.path.join(HERE, "loop.sp")).read()
    lines = text.split("\n")
    outl = []
    i = 0
    while i < len(lines):
        ln = lines[i]
        if re.match(r"^x(tdc|logic) ", ln):
            card = ln
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                card += " " + lines[i][1:].strip()
            toks = card.split()
            th = [t for t in toks if re.fullmatch(r"THERM\d+", t)]
            j = toks.index(th[0])
            toks = toks[:j] + [f"THERM{k}" for k in range(nt)] + toks[j + len(th):]
            outl.append(wrap(toks[1:], toks[0]))
        else:
            outl.append(ln)
        i += 1
    return "\n".join(outl)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[2] not in ("logic", "tdc", "loop"):
        sys.exit(__doc__)
    nt = int(sys.argv[1])
    assert 1 <= nt <= 48
    with open(sys.argv[3], "w") as f:
        f.write({"logic": logic, "tdc": tdc, "loop": loop}[sys.argv[2]](nt))
