#!/usr/bin/env python3
# ======================================================================================================================
# run.py: model bench: block runs, fit, Icarus model, transistor gain
# ======================================================================================================================
"""The model bench, a signoff command bench (signoff/kedra.toml, [[bench]] model). At the corner it is run at
(SIGNOFF_CORNER, SIGNOFF_VDD, ...) it works in $SIGNOFF_DIR and:

1. block runs, small ngspice decks that include $SIGNOFF_HEADER (models, corner) and $SIGNOFF_NETLIST (the blocks;
   kedra_core extracted once drawn):
   - frozen:  kedra_open in the frozen set-up of benches/common/frozen.inc (choppers in PH1), op and four AC runs:
              A differential input, B current into O1, C current into GP, D voltage in series with FB. From them:
              A1, Gm (gm_N, gm_P), GP/GN (KAPPA), the stage-1 pole, GN's parasitic (C_PAR), amp2's f_u, zero and
              poles in place, A_RRL of rrl_ota and its output pole, the systematic offsets;
   - amp2:    amp2 with the bias block and an ideal CM keeper: its DC transfer curve (a DC sweep) and input
              capacitance; and the design's unit capacitors (cap_cmim of C_S/C_F and of C_INT, sizes from
              ip/kedra_core.spice) at the corner;
   - csw:     the RRL's switched rhigh (devices copied from ip/kedra_core.spice), at VGN's and VBP's levels from the
              frozen op: the charge per RRLP pulse per volt, C_SW (R_eff = 1/(2 f_CH C_SW));
2. writes the fit, kedra_fit.svh, and runs model/kedra.sv with rtl/kedra_timing.sv in Icarus (model/tb_kedra.sv):
   the 2 kHz gain record (as benches/gain.sp) and the 54 Hz full-scale THD record (2048 points, 27 periods);
3. runs the transistors' chopped closed-loop gain (benches/gain.sp's circuit and stimulus, the timed sources of
   benches/common/supply_clocks.inc), in the background while 1 and 2 run (two processes at most).

Prints gain_err_db = |model - transistors| at the 2 kHz tone (dB), thd_db (the model, 54 Hz, full scale: 0.4 V peak
differential at the output, 4 mV at the input), model_gain_db, tr_gain_db and the fitted parameters as
`name = number`. Exits non-zero if any simulation or parse fails.
"""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import measure as m  # noqa: E402

MeasureError = m.MeasureError

# ---- constants -------------------------------------------------------------------------------------------------------
F_CH      = 40e3       # Hz: chopping frequency
F_GAIN    = 2e3        # Hz: gain tone, f_CH/20
F_RRL_LO  = 200.0      # Hz: where A_RRL is read (far under the OTA's output pole, far over the frozen keepers' 1 Hz)
N_TAB     = 129        # points of amp2's DC-curve table (uniform in output)
DV_SW     = 0.02       # V: difference across the switched resistor in the C_SW run (+- for the injection's cancel)
C_GATE_SW = 20e-12     # F: the gate side in the C_SW run, GN's scale (1 pF read 3 % low: its own step during the
                       # pulse; 10, 20 and 50 pF agree within 0.3 %)
SETTLE_P  = 100        # chopping periods before the THD record (the RRL settles within 60)
DT_THD    = 200.0      # ns: the model's step in the THD run (the gain at 2 kHz moves by 1e-4 dB from 100 ns; the
                       # THD record is 0.5 s, so the step sets the run time)
F_A2_MAX  = 3e5        # Hz: top of amp2's fit: the main loop's crossover and the chopping edges' first harmonics;
                       # above it amp2's third-order terms are not fitted by one zero and two poles (4 % to 22 %)


# ---- corner and run folder -------------------------------------------------------------------------------------------
def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasureError(f"{name} is not set: run this script as signoff's command bench (signoff sim ... model)")
    return v


class Run:
    """The corner's settings and the run folder."""

    def __init__(self):
        self.dir = env("SIGNOFF_DIR")
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.corner = env("SIGNOFF_CORNER")
        self.vdd = float(env("SIGNOFF_VDD"))
        for p in (self.header, self.netlist):
            if not os.path.exists(p):
                raise MeasureError(f"{p}: missing")

    def path(self, name):
        return os.path.join(self.dir, name)


# ---- ngspice ---------------------------------------------------------------------------------------------------------
ERROR_LINES = re.compile(r"^(error|.*simulation interrupted|.*timestep too small|fatal)", re.I | re.M)


def deck_head(run, title):
    return (f"* {title}\n"
            f".include \"{run.header}\"\n"
            f".include \"{run.netlist}\"\n")


def spice_start(run, name, text):
    """Writes NAME.sp in the run folder and starts ngspice on it (output NAME.log, messages NAME.err: one file for
    both let ngspice's unbuffered messages land inside a buffered `name = value` line); returns the process."""
    deck = run.path(name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    log = open(run.path(name + ".log"), "w")
    err = open(run.path(name + ".err"), "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=run.dir, stdout=log, stderr=err)


def spice_finish(run, name, proc, true_op=False):
    """Waits for ngspice; fails on a non-zero exit, an error line or (true_op) a transient-op fallback."""
    rc = proc.wait()
    text = open(run.path(name + ".log"), errors="replace").read()
    both = text + "\n" + open(run.path(name + ".err"), errors="replace").read()
    if rc != 0:
        raise MeasureError(f"{name}: ngspice exited with {rc} (see {name}.log and {name}.err)")
    bad = ERROR_LINES.search(both)
    if bad:
        raise MeasureError(f"{name}: ngspice reported '{bad.group(0).strip()}' (see {name}.log and {name}.err)")
    if true_op:
        m.c.check_true_op(both)
    return text


def spice(run, name, text, true_op=False):
    return spice_finish(run, name, spice_start(run, name, text), true_op)


def echoed(text, names, where):
    """Values that a deck echoed as `name = number`; fails if one is missing or not a number."""
    out = {}
    for n in names:
        hit = re.findall(rf"^{re.escape(n)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if not hit:
            raise MeasureError(f"{where}: no line '{n} = ...'")
        try:
            out[n] = float(hit[-1])
        except ValueError as e:
            raise MeasureError(f"{where}: '{n} = {hit[-1]}' is not a number") from e
        if not math.isfinite(out[n]):
            raise MeasureError(f"{where}: {n} is {out[n]}")
    return out


# ---- the design's values from ip/kedra_core.spice --------------------------------------------------------------------
def core_lines():
    text = open(os.path.join(ROOT, "ip", "kedra_core.spice")).read()
    lines = {}
    for ln in text.splitlines():
        f = ln.split("$")[0].split()
        if f and f[0].upper().startswith("X"):
            lines[f[0].upper()] = f
    return lines


def core_param(f, key, default=None):
    for tok in f:
        if tok.lower().startswith(key + "="):
            return tok.split("=", 1)[1]
    if default is None:
        raise MeasureError(f"ip/kedra_core.spice: {f[0]} has no {key}=")
    return default


def design_caps():
    """(units of C_S, units of C_F, units of C_INT, C_S/C_F unit size, C_INT unit size) from ip/kedra_core.spice."""
    ln = core_lines()
    for k in ("XCSP", "XCSN", "XCFP", "XCFN", "XCIP", "XCIN"):
        if k not in ln:
            raise MeasureError(f"ip/kedra_core.spice: no {k}")
    cs, cf, ci = ln["XCSP"], ln["XCFP"], ln["XCIP"]
    size_s = (core_param(cs, "w"), core_param(cs, "l"))
    size_i = (core_param(ci, "w"), core_param(ci, "l"))
    if (core_param(cf, "w"), core_param(cf, "l")) != size_s:
        raise MeasureError("ip/kedra_core.spice: C_S and C_F are not one unit")
    return (int(core_param(cs, "m", "1")), int(core_param(cf, "m", "1")), int(core_param(ci, "m", "1")),
            size_s, size_i)


def switch_subckt(name, nets):
    """A subcircuit of one switched rhigh (its four switches and the resistor) copied from ip/kedra_core.spice;
    nets maps the core's net names to the subcircuit's A (RRL side), M1, M2 (the resistor's ends), B (gate side)."""
    ln = core_lines()
    body = []
    for inst, f in ln.items():
        if any(n in f[1:5] for n in nets if n not in ("RRLP", "RRLPB", "VDD", "VSS")) and (
                inst.startswith("XSG") or inst.startswith("XRG")):
            mapped = [nets.get(t.upper(), t) for t in f[1:]]
            body.append(" ".join([f[0]] + mapped))
    if len(body) != 5:
        raise MeasureError(f"ip/kedra_core.spice: {len(body)} devices for the switched resistor {name}, not 5")
    return f".subckt {name} A B RRLP RRLPB VDD VSS\n" + "\n".join(body) + "\n.ends\n"


# ---- block decks -----------------------------------------------------------------------------------------------------
AC_VECS = ["g", "p", "o", "a", "y", "r", "q", "x", "fb"]


def frozen_deck(run):
    ac_lets = "\n".join(f"let {v}_re = real({v})\nlet {v}_im = imag({v})" for v in AC_VECS)
    ac_cols = " ".join(f"{v}_re {v}_im" for v in AC_VECS)
    diffs = """let g = v(gnp)-v(gnn)
let p = v(gpp)-v(gpn)
let o = v(o1p)-v(o1n)
let a = v(xopen.a2q)-v(xopen.a2n)
let y = v(outp)-v(outn)
let r = v(rrp)-v(rrn)
let q = v(rpp)-v(rpn)
let x = v(inp)-v(inn)
let fb = v(fbp)-v(fbn)"""
    return deck_head(run, "kedra model bench: frozen block runs (op and AC, choppers in PH1)") + f"""\
.include "{ROOT}/ip/kedra.spice"
.include "{ROOT}/benches/common/frozen.inc"
* the boost driven from the output, as in kedra
VBOP bop outp 0
VBON bon outn 0
* the input, each side a source (AC: run A)
VINP inp 0 DC {{vdd/2}} AC 0
VINN inn 0 DC {{vdd/2}} AC 0
* the main loop closed from OUT to FB through series sources (AC: run D)
VMDP outp xp 0
VZP fbp xp DC 0 AC 0
VMDN outn xn 0
VZN fbn xn DC 0 AC 0
VC1 cmc1 cmc1s 0
VC2 cmc2 cmc2s 0
* currents into O1 (run B) and into GP (run C)
IO1P 0 o1p DC 0 AC 0
IO1N 0 o1n DC 0 AC 0
IGPP 0 gpp DC 0 AC 0
IGPN 0 gpn DC 0 AC 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{diffs}
echo "op_vgn = $&v(vgn)"
echo "op_vbp = $&v(vbp)"
echo "op_o = $&o"
echo "op_g = $&g"
echo "op_p = $&p"
echo "op_r = $&r"
echo "op_y = $&y"
* run A: differential input, 50 points a decade from 2 Hz (2 kHz and 200 Hz are points of the sweep)
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 50 2 20meg
{diffs}
{ac_lets}
wrdata ac_a.txt {ac_cols}
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
* run B: 1 A differential into O1
alter @io1p[acmag] = 0.5
alter @io1n[acmag] = 0.5
alter @io1n[acphase] = 180
ac lin 1 2k 2k
{diffs}
{ac_lets}
wrdata ac_b.txt {ac_cols}
alter @io1p[acmag] = 0
alter @io1n[acmag] = 0
* run C: 1 A differential into GP
alter @igpp[acmag] = 0.5
alter @igpn[acmag] = 0.5
alter @igpn[acphase] = 180
ac lin 1 2k 2k
{diffs}
{ac_lets}
wrdata ac_c.txt {ac_cols}
alter @igpp[acmag] = 0
alter @igpn[acmag] = 0
* run D: 1 V differential in series with FB
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
alter @vzn[acphase] = 180
ac lin 1 2k 2k
{diffs}
{ac_lets}
wrdata ac_d.txt {ac_cols}
.endc
.end
"""


def amp2_deck(run):
    _, _, _, size_s, size_i = design_caps()
    return deck_head(run, "kedra model bench: amp2's DC curve and input capacitance; the design's unit capacitors") \
        + f"""\
* amp2 with the bias block (200 nA into IBIAS) and an ideal CM keeper on CMC (as frozen.inc's): the input on the
* VCM common mode (O1's, which CMFB1 holds there), the output's CM at VCM
VDD vdd 0 {{vdd}}
IIB vdd ibias 200n
VPRE pre 0 0
XB vdd 0 ibias pre nb pb pbt vbp vgn vcm 0 bias
VID vd 0 DC 0
EIP ipq vcm vd 0 0.5
EIN inq vcm vd 0 -0.5
VMP ipq inp DC 0 AC 0
VMN inq inn DC 0 AC 0
XA vdd 0 inp inn outp outn cmc nb pb 0 amp2
BK cmc 0 V = v(nb) + 0.2*tanh(50*((v(outp)+v(outn))/2 - v(vcm)))
CLP outp 0 2p
CLN outn 0 2p
* the design's unit capacitors at the corner, by their current at 10 kHz (in the frozen deck they stopped its op from
* converging at ff_1v32_70c)
VCU cu 0 DC 0 AC 1
XCU cu 0 cap_cmim w={size_s[0]} l={size_s[1]}
VCI ci 0 DC 0 AC 1
XCI ci 0 cap_cmim w={size_i[0]} l={size_i[1]}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vid -1.5m 1.5m 1u
let vo = v(outp)-v(outn)
let vi = v(vd)
wrdata amp2_dc.txt vi vo
meas dc vx0 when vo=0
echo "vx0 = $&vx0"
alter vid dc = $&vx0
alter @vmp[acmag] = 0.5
alter @vmn[acmag] = 0.5
alter @vmn[acphase] = 180
ac lin 1 10k 10k
* VMP raises ipq over inp by 0.5 V: inp moves by -0.5 V, and I(VMP) is the current into INP
let cin = -imag(i(vmp))/(2*pi*10e3*0.5)
let c_unit = -imag(i(vcu))/(2*pi*10e3)
let c_int_unit = -imag(i(vci))/(2*pi*10e3)
echo "cin = $&cin"
echo "c_unit = $&c_unit"
echo "c_int_unit = $&c_int_unit"
.endc
.end
"""


def csw_deck(run, vgn, vbp):
    sub_n = switch_subckt("swn", {"RRP": "A", "RGNPA": "M1", "RGNPB": "M2", "GNP": "B"})
    sub_p = switch_subckt("swp", {"RPP": "A", "RGPPA": "M1", "RGPPB": "M2", "GPP": "B"})
    # four 24.4 ns pulses (2 ns edges, 22.4 ns flat: the RRLP of benches/common/timed_clocks.inc), T/2 apart
    pulses = " ".join(f"{t0}u 0 {t0 + 0.002:.4f}u {{vdd}} {t0 + 0.0244:.4f}u {{vdd}} {t0 + 0.0264:.4f}u 0"
                      for t0 in (2.0, 14.5, 27.0, 39.5))
    sides = ""
    for k, (vc, sub, sg) in enumerate(((vgn, "swn", 1), (vgn, "swn", -1), (vbp, "swp", 1), (vbp, "swp", -1)), 1):
        sides += (f"VA{k} a{k} 0 {vc + sg * DV_SW / 2:.6f}\n"
                  f"VB{k} h{k} 0 {vc - sg * DV_SW / 2:.6f}\n"
                  f"RB{k} h{k} b{k} 1e12\n"
                  f"CB{k} b{k} 0 {C_GATE_SW:g}\n"
                  f"X{k} a{k} b{k} rrlp rrlpb vdd 0 {sub}\n")
    meas = "".join(f"meas tran b{k}{w} find v(b{k}) at={t}\n" for k in range(1, 5) for w, t in (("a", "39.4u"),
                                                                                                 ("b", "41.5u")))
    return deck_head(run, "kedra model bench: charge per RRLP pulse of the switched rhigh") + f"""\
{sub_n}{sub_p}VDD vdd 0 {{vdd}}
VP rrlp 0 PWL(0 0 {pulses})
BPB rrlpb 0 V = {{vdd}} - v(rrlp)
* each switched resistor from a fixed RRL side to a gate side of {C_GATE_SW:g} F (held at its start by 1 Tohm, 20 s), DV
* apart, both ways (the difference cancels the switches' injection): the gate side's step at the fourth pulse is the
* charge that pulse moved. Integrating the current of an ideal gate-side source instead read 25.2 to 26.8 fF with the
* solver's settings and once stalled at tt (doc/failures/model-csw-current-integral.md); this reads 25.96 fF at tt,
* the same at reltol 1e-5 and 1e-6
{sides}.options reltol=1e-5 vntol=1e-10
.control
set num_threads=1
tran 0.1n 45u 0 10n
{meas}let csw_n = {C_GATE_SW:g}*((b1b-b1a) - (b2b-b2a))/((v(a1)[0]-b1a) - (v(a2)[0]-b2a))
let csw_p = {C_GATE_SW:g}*((b3b-b3a) - (b4b-b4a))/((v(a3)[0]-b3a) - (v(a4)[0]-b4a))
echo "csw_n = $&csw_n"
echo "csw_p = $&csw_p"
.endc
.end
"""


def gain_deck(run):
    title = "kedra model bench: the transistors' chopped closed-loop gain (benches/gain.sp's circuit)"
    return deck_head(run, title) + f"""\
.param trel=0  $ the clocks from the start of the supply's ramp (the gain bench's logic is released 1.5 us in)
.include "{ROOT}/benches/common/supply_clocks.inc"
.include "{ROOT}/ip/kedra.spice"
.param vincm={{vdd/2}}
VINP srcp 0 DC {{vincm}} SIN({{vincm}} 0.5m 2k)
VINN srcn 0 DC {{vincm}} SIN({{vincm}} -0.5m 2k)
XDUT vdd 0 inp inn outp outn ibias ph1 ph2 rrlp pre fs vdd 0 kedra  $ BST high: the boost on (the product's mode)
CLP outp 0 2p
CLN outn 0 2p
* trap at reltol 1e-3 (gear before): at tt 204 s against 245 s a model run, gain_err_db 0.0082 against 0.0002;
* chgtol 1e-13, as the gain bench's (its gain moved by 0.0004 dB with it)
.options method=trap reltol=1e-3 chgtol=1e-13
.control
set num_threads=1
save v(outp) v(outn)
tran 100n 2.5m 0 0.5u uic
linearize v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata tr_wave.txt v(outp) v(outn)
.endc
.end
"""


# ---- fit -------------------------------------------------------------------------------------------------------------
def ac_table(run, name):
    w = m.c.read_table(run.path(name), ["frequency"] + [f"{v}_re" for v in AC_VECS])
    out = {"f": w["frequency"]}
    for v in AC_VECS:
        out[v] = w[f"{v}_re"] + 1j * w[f"{v}_im"]
    return out


def at(tab, f0, key):
    """Value of a swept vector at f0 (a point of the sweep within 0.1 %)."""
    i = int(np.argmin(np.abs(tab["f"] - f0)))
    if abs(tab["f"][i] / f0 - 1) > 1e-3:
        raise MeasureError(f"no AC point at {f0} Hz")
    return complex(tab[key][i])


def corner_freq(freq, h, f_ref):
    """First frequency above f_ref where |h| has fallen by 3 dB from its value at f_ref (log interpolation)."""
    i0 = int(np.argmin(np.abs(freq - f_ref)))
    ref = abs(h[i0]) / math.sqrt(2.0)
    for i in range(i0, len(freq) - 1):
        a, b = abs(h[i]), abs(h[i + 1])
        if a >= ref > b:
            x = (a - ref) / (a - b)
            return float(freq[i] * (freq[i + 1] / freq[i]) ** x)
    raise MeasureError(f"|H| does not fall 3 dB under its {f_ref:g} Hz value in the sweep")


def unity_freq(freq, h):
    for i in range(len(freq) - 1):
        a, b = abs(h[i]), abs(h[i + 1])
        if a >= 1.0 > b:
            x = math.log(a) / math.log(a / b)
            return float(freq[i] * (freq[i + 1] / freq[i]) ** x), i, x
    raise MeasureError("amp2's gain does not cross unity in the sweep")


def pchip_slopes(x, y):
    """Monotone (Fritsch-Carlson) end and interior slopes of y(x) on the given points."""
    h = np.diff(x)
    d = np.diff(y) / h
    s = np.zeros_like(y)
    for i in range(1, len(y) - 1):
        if d[i - 1] * d[i] > 0:
            w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
            s[i] = (w1 + w2) / (w1 / d[i - 1] + w2 / d[i])
    s[0], s[-1] = d[0], d[-1]
    return s


def dc_table(vi, vo):
    """amp2's DC curve inverted: the input that holds each output, on N_TAB outputs evenly spaced over the sweep's
    range, and the monotone slopes d(vin)/d(vout) at them."""
    if len(vi) < 100 or not np.all(np.diff(vi) > 0):
        raise MeasureError("amp2's DC sweep is short or not in order")
    if not np.all(np.diff(vo) > 0):
        raise MeasureError("amp2's DC curve is not monotonic over the sweep")
    s = pchip_slopes(vi, vo)  # d(vout)/d(vin) at the sweep's points
    grid = np.linspace(vo[0], vo[-1], N_TAB)
    tab_vi = np.interp(grid, vo, vi)
    tab_s = 1.0 / np.interp(grid, vo, s)  # d(vin)/d(vout)
    return grid, tab_vi, tab_s


def amp2_model(f, fu, a0, tz2, fp2, fp3):
    """The model's amp2 transfer: a Miller integrator with DC gain a0, a zero and two poles."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    w_u = 2 * math.pi * fu
    return w_u / (s + w_u / a0) * (1 + s * tz2) / ((1 + s / (2 * math.pi * fp2)) * (1 + s / (2 * math.pi * fp3)))


def amp2_fit(freq, a2h, a0):
    """amp2's f_u, zero (time constant, either sign) and two real poles from its transfer in place, least squares of
    the relative error over 1 kHz to F_A2_MAX: for each pair of poles on a grid, f_u and the zero are linear; then f_u
    is scaled so that |A2| at 2 kHz is the measured one (the gain tone's loop gain)."""
    sel = (freq >= 1e3) & (freq <= F_A2_MAX)
    s, h = 2j * math.pi * freq[sel], a2h[sel]
    grid = np.logspace(math.log10(3e4), 7.5, 60)
    w_u = 2 * math.pi * 3e4
    best = None
    for _ in range(2):
        best = None
        for i, fp2 in enumerate(grid):
            for fp3 in grid[i:]:
                lhs = h * (s + w_u / a0) * (1 + s / (2 * math.pi * fp2)) * (1 + s / (2 * math.pi * fp3))
                wgt = 1 / np.abs(lhs)
                mat = np.column_stack([np.ones_like(s), s]) * wgt[:, None]
                mr = np.vstack([mat.real, mat.imag])
                br = np.concatenate([(lhs * wgt).real, (lhs * wgt).imag])
                sol = np.linalg.lstsq(mr, br, rcond=None)[0]
                res = float(np.sum((mr @ sol - br) ** 2))
                if best is None or res < best[0]:
                    best = (res, sol[0], sol[1] / sol[0], fp2, fp3)
        w_u = best[1]
    _, w_u, tz2, fp2, fp3 = best
    fu = w_u / (2 * math.pi)
    i2k = int(np.argmin(np.abs(freq - F_GAIN)))
    for _ in range(3):
        fu *= abs(a2h[i2k]) / abs(amp2_model(freq[i2k], fu, a0, tz2, fp2, fp3))
    err = np.abs(amp2_model(freq[sel], fu, a0, tz2, fp2, fp3) / h - 1)
    if not fu > 0 or float(np.max(err)) > 0.1:
        raise MeasureError(f"amp2's transfer is not fitted within 10 % over 1 kHz to {F_A2_MAX:g} Hz "
                           f"(worst {np.max(err):.3f})")
    return fu, tz2, fp2, fp3


OP_NAMES = ["op_vgn", "op_vbp", "op_o", "op_g", "op_p", "op_r", "op_y"]


def fit(run):
    """Block runs and the fit; returns (parameters for kedra_fit.svh, amp2's table, informative figures)."""
    t_start = time.time()
    text = spice(run, "frozen", frozen_deck(run), true_op=True)
    op = echoed(text, OP_NAMES, "frozen.log")
    spice(run, "amp2", amp2_deck(run))
    spice(run, "csw", csw_deck(run, op["op_vgn"], op["op_vbp"]))
    params, table, info = fit_blocks(run)
    info["time_blocks_s"] = time.time() - t_start
    return params, table, info


def log_of(run, name):
    path = run.path(name + ".log")
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    return open(path, errors="replace").read()


def fit_blocks(run):
    """The fit from the block runs' records in the run folder."""
    ns, nf, ni, _, _ = design_caps()
    op = echoed(log_of(run, "frozen"), OP_NAMES, "frozen.log")
    A = ac_table(run, "ac_a.txt")
    B = ac_table(run, "ac_b.txt")
    C = ac_table(run, "ac_c.txt")
    D = ac_table(run, "ac_d.txt")
    # amp2 block: DC curve and input capacitance; the design's capacitors at the corner
    a2op = echoed(log_of(run, "amp2"), ["cin", "vx0", "c_unit", "c_int_unit"], "amp2.log")
    c_s, c_f, c_int = ns * a2op["c_unit"], nf * a2op["c_unit"], ni * a2op["c_int_unit"]
    # network: GN's total from run D (x = 0, y = -(FBP - FBN) in PH1), C_S in place from run A
    gA, pA, oA, aA, yA, xA, fA = (at(A, F_GAIN, k) for k in ("g", "p", "o", "a", "y", "x", "fb"))
    c_tot = (-c_f * at(D, F_GAIN, "fb") / at(D, F_GAIN, "g")).real
    c_par = c_tot - c_s - c_f
    kappa = (pA / gA).real
    cs_meas = ((gA * c_tot + c_f * fA) / xA).real
    # stage 1: o = -Z (gm_N g + gm_P p) [+ Z I in run B]; runs A and C give Z gm_N and Z gm_P, run B gives Z
    gC, pC, oC = (at(C, F_GAIN, k) for k in ("g", "p", "o"))
    gB, pB, oB = (at(B, F_GAIN, k) for k in ("g", "p", "o"))
    zgn, zgp = np.linalg.solve(np.array([[gA, pA], [gC, pC]]), np.array([-oA, -oC]))
    z_o = oB + zgn * gB + zgp * pB
    gm_n, gm_p = (zgn / z_o).real, (zgp / z_o).real
    gm = gm_n + kappa * gm_p
    a1 = abs(oA / gA)
    r_o = a1 / gm
    f_p1 = corner_freq(A["f"], A["o"] / A["g"], F_GAIN)
    # amp2 in place: A2 = OUT/(amp2's input), its unity-gain crossing
    a2h = A["y"] / A["a"]
    fu_cross, _, _ = unity_freq(A["f"], a2h)
    # RRL OTA
    a_rrl_n = (at(A, F_RRL_LO, "r") / at(A, F_RRL_LO, "o")).real
    a_rrl_p = (at(A, F_RRL_LO, "q") / at(A, F_RRL_LO, "o")).real
    f_rrl_n = corner_freq(A["f"], A["r"] / A["o"], F_RRL_LO)
    f_rrl_p = corner_freq(A["f"], A["q"] / A["o"], F_RRL_LO)
    # systematic offsets from the op (differential values)
    vos1 = -(op["op_o"] * gm / a1 + gm_n * op["op_g"] + gm_p * op["op_p"]) / gm
    vos_rrl = op["op_r"] / a_rrl_n - op["op_o"]
    w2 = m.c.read_table(run.path("amp2_dc.txt"), ["vi", "vo"])
    grid, tab_vi, tab_s = dc_table(w2["vi"], w2["vo"])
    a0 = 1.0 / float(np.interp(0.0, grid, tab_s))
    c_in = a2op["cin"]
    c_o1 = 1.0 / (2 * math.pi * f_p1 * r_o) - c_in
    # amp2's dynamics in place (f_u, zero, two poles), its DC gain from the block's DC curve
    fu, tz2, fp2, fp3 = amp2_fit(A["f"], a2h, a0)
    # switched resistor
    sw = echoed(log_of(run, "csw"), ["csw_n", "csw_p"], "csw.log")
    if not (sw["csw_n"] > 0 and sw["csw_p"] > 0):
        raise MeasureError(f"C_SW not positive: {sw}")
    params = {
        "VDD": run.vdd, "C_S": c_s, "C_F": c_f, "C_INT": c_int, "C_PAR": c_par, "KAPPA": kappa,
        "GM": gm, "GM_P": gm_p, "A1": a1, "C_O1": c_o1, "C_IN": c_in, "VOS1": vos1,
        "FU": fu, "TZ2": tz2, "FP2": fp2, "FP3": fp3, "A_RRL_N": a_rrl_n, "A_RRL_P": a_rrl_p,
        "F_RRL_N": f_rrl_n, "F_RRL_P": f_rrl_p, "VOS_RRL": vos_rrl, "C_SW_N": sw["csw_n"], "C_SW_P": sw["csw_p"],
    }
    table = (grid, tab_vi, tab_s)
    s_rrl = 1 + a1 * a_rrl_n
    info = {
        "c_s_pf": c_s * 1e12, "c_f_ff": c_f * 1e15, "c_int_pf": c_int * 1e12, "c_par_pf": c_par * 1e12,
        "c_par_gn_pf": (c_par - c_int * (1 - kappa)) * 1e12, "cs_cf_in_place": cs_meas / c_f, "kappa": kappa,
        "gm_us": gm * 1e6, "gm_n_us": gm_n * 1e6, "gm_p_us": gm_p * 1e6, "a1": a1, "r_o_mohm": r_o / 1e6,
        "z_o_mohm": abs(z_o) / 1e6, "f_p1_khz": f_p1 / 1e3, "c_o1_pf": c_o1 * 1e12, "c_in_pf": c_in * 1e12,
        "vos1_uv": vos1 * 1e6, "fu_khz": fu / 1e3, "fu_cross_khz": fu_cross / 1e3,
        "tz2_ns": tz2 * 1e9, "fp2_khz": fp2 / 1e3, "fp3_khz": fp3 / 1e3,
        "a0_amp2": a0, "vos2_uv": a2op["vx0"] * 1e6, "a_rrl_n": a_rrl_n, "a_rrl_p": a_rrl_p,
        "f_rrl_n_khz": f_rrl_n / 1e3, "f_rrl_p_khz": f_rrl_p / 1e3, "vos_rrl_uv": vos_rrl * 1e6,
        "c_sw_n_ff": sw["csw_n"] * 1e15, "c_sw_p_ff": sw["csw_p"] * 1e15,
        "r_eff_n_mohm": 1 / (2 * F_CH * sw["csw_n"]) / 1e6, "r_eff_p_mohm": 1 / (2 * F_CH * sw["csw_p"]) / 1e6,
        "rrl_s": s_rrl, "rrl_ks_static": rrl_ks(params),
        "loop_gain_2k": c_f / c_tot * a1 * abs(at(A, F_GAIN, "y") / at(A, F_GAIN, "a")),
    }
    return params, table, info


def rrl_ks(p):
    """The RRL's correction per pulse, k S, of the model's equations: 1 - the eigenvalue of the pulse map of
    (Q_GN, Q_GP) whose mode moves O1 (the main loop sees only the chopped part, so it stays out). The other mode,
    GN and GP moved against each other so that O1 does not see it, decays only by C_SW/C a pulse."""
    c_tot = p["C_S"] + p["C_F"] + p["C_PAR"]
    c_gp = p["C_INT"] / p["KAPPA"]
    r_o = p["A1"] / p["GM"]

    def pulse(q):
        g = (q[0] + p["KAPPA"] * q[1]) / c_tot
        gp = p["KAPPA"] * g + q[1] / c_gp
        o1 = -r_o * (p["GM"] * g + p["GM_P"] * q[1] / c_gp)
        return np.array([q[0] + p["C_SW_N"] * (p["A_RRL_N"] * o1 - g),
                         q[1] + p["C_SW_P"] * (p["A_RRL_P"] * o1 - gp)])

    jac = np.column_stack([pulse(np.array([1e-15, 0.0])) / 1e-15, pulse(np.array([0.0, 1e-15])) / 1e-15])
    lam = min(abs(np.linalg.eigvals(jac)))
    return float(1.0 - lam)


def write_fit(run, params, table):
    grid, tab_vi, tab_s = table
    lines = [f"// kedra_fit.svh: the model's parameters at {run.corner}, written by model/run.py from its block runs",
             "// (assignments in kedra_model's initial block, after the defaults)"]
    for k, v in params.items():
        lines.append(f"    {k:<8} = {v:.9e};")
    lines.append(f"    TAB_N    = {len(grid)};")
    lines.append(f"    TAB_VO0  = {grid[0]:.9e};")
    lines.append(f"    TAB_DVO  = {grid[1] - grid[0]:.9e};")
    for i in range(len(grid)):
        lines.append(f"    TAB_VI[{i}] = {tab_vi[i]:.9e}; TAB_SL[{i}] = {tab_s[i]:.9e};")
    with open(run.path("kedra_fit.svh"), "w") as f:
        f.write("\n".join(lines) + "\n")


# ---- the model in Icarus ---------------------------------------------------------------------------------------------
SOURCES = [os.path.join(HERE, "tb_kedra.sv"), os.path.join(HERE, "kedra.sv"),
           os.path.join(ROOT, "rtl", "kedra_timing.sv")]


def model_compile(work, fit_dir):
    """Compiles the model bench into work/model.vvp, with the fit in fit_dir (None: the file's defaults)."""
    cmd = ["iverilog", "-g2012", "-o", os.path.join(work, "model.vvp")]
    if fit_dir:
        cmd += ["-DKEDRA_FIT", "-I", fit_dir]
    r = subprocess.run(cmd + SOURCES, cwd=work, capture_output=True, text=True)
    if r.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{r.stdout}{r.stderr}")


def model_run(work, out, **args):
    """Runs the compiled model bench; fails unless it ends with its 'done' line and wrote out."""
    plus = [f"+{k}={v}" for k, v in args.items()] + [f"+out={out}"]
    r = subprocess.run(["vvp", "-n", os.path.join(work, "model.vvp")] + plus, cwd=work, capture_output=True,
                       text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(work, os.path.basename(out) + ".log"), "w") as f:
        f.write(log)
    if r.returncode != 0 or "tb_kedra: done" not in log or not os.path.exists(os.path.join(work, out)):
        raise MeasureError(f"the model run {args} failed:\n{log[-2000:]}")


def model_gain(work):
    model_run(work, "model_gain.txt", mode="gain", amp=m.V_GAIN, freq=F_GAIN)
    t, v = m.read_wave(os.path.join(work, "model_gain.txt"), "time", ["vod"])
    return m.gain_db(t, v)


def model_thd(work, amp=m.FS_IN, npts=m.N_FFT, ncyc=m.M_CYC, name="model_thd.txt"):
    model_run(work, name, mode="thd", amp=amp, freq=m.F_THD, npts=npts, ncyc=ncyc, settle=SETTLE_P,
              kedra_dt_ns=DT_THD)
    x = m.read_thd_record(os.path.join(work, name), npts)
    return m.thd_db(x, ncyc, m.N_HARM, npts), m.tone_amp(x, ncyc, npts)


# ---- main ------------------------------------------------------------------------------------------------------------
def main():
    run = Run()
    t0 = time.time()
    # the transistors' gain run, in the background while the blocks and the model run
    tr = spice_start(run, "tr_gain", gain_deck(run))
    try:
        params, table, info = fit(run)
        write_fit(run, params, table)
        t1 = time.time()
        model_compile(run.dir, run.dir)
        g_model = model_gain(run.dir)
        thd, amp_out = model_thd(run.dir)
        info["time_model_s"] = time.time() - t1
    except BaseException:
        tr.kill()
        raise
    spice_finish(run, "tr_gain", tr)
    t, v = m.read_wave(run.path("tr_wave.txt"), "time", ["v(outp)", "v(outn)"])
    g_tr = m.gain_db(t, v)
    for k, v in info.items():
        m.c.emit(k, v)
    m.c.emit("thd_out_peak_v", amp_out)
    m.c.emit("model_gain_db", g_model, "{:.4f}")
    m.c.emit("tr_gain_db", g_tr, "{:.4f}")
    m.c.emit("time_total_s", time.time() - t0, "{:.0f}")
    m.c.emit("thd_db", thd, "{:.2f}")
    m.c.emit("gain_err_db", m.gain_err_db(g_model, g_tr), "{:.4f}")


if __name__ == "__main__":
    m.c.main_guard(main)
