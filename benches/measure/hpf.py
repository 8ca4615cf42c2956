#!/usr/bin/env python3
# ======================================================================================================================
# hpf.py: the servo's high-pass corner, from a switched run of its element and a frozen AC run with its stand-in
# ======================================================================================================================
"""The hpf bench, a signoff command bench (signoff/kedra.toml, [[bench]] hpf). At the corner it is run at
(SIGNOFF_CORNER, SIGNOFF_VDD; $SIGNOFF_HEADER and $SIGNOFF_NETLIST give the models and the cells, kedra_core
extracted) it works in $SIGNOFF_DIR:

1. sw_lo, sw_hi, fs_lo, fs_hi: the servo's switched element alone (dsl_sw of ip/dsl.spice: input chopper, the two
   duty-cycled transconductors with their steering and output chopper, the fast-settle resistors), biased by the
   bias cell, driven by the outputs' level VCM +- vd/2 (vd = +-10 mV), its outputs N_P and N_N on capacitors started
   at VCM (the integrators' virtual grounds; the switches' injection moves their common mode by about 15 mV in a run,
   the differential signal is hundreds of uV; at ff_1v32_70c the off switches' leakage moves it by 50 mV; the
   run fails past 100 mV). The clocks are the benches' (PH1, PH2 with 5 ns
   edges and 200 ns apart, RRLP 24.4 ns at T/4 and 3T/4). Normal mode (FS low): 20 periods; fast settle (FS high):
   4 periods. The charge moved onto N_P - N_N over whole periods, the difference of the +vd and -vd runs (the
   switches' injection cancels in it), gives the element's conductance g = (I_P - I_N)/(2 vd): g_eff (normal) and
   g_fs. Their stand-in is a resistor from each output to its N of R = 1/(2 g).
2. ac: kedra_open in the frozen set-up of benches/common/frozen.inc (choppers in PH1, the servo's stand-in R_SD
   from each output to its N), the servo's loop broken between its outputs dsp/dsn and C_D's plates dp/dn by a
   differential source (the drive is the OTAs' low output impedance, the load C_D: voltage injection alone).
   T = -(dsp-dsn)/(dp-dn). R_SD is set from step 1 (alter) for the normal run, then to the FS value.
   - hpf_corner_hz: T is an integrator's, T = f_hp/(j f), so the closed loop's -3 dB corner is f |T(f)|, read
     where the frozen deck's T is an integrator's: from 15 to 60 Hz (f |T| flat within 2 % from 20 to 80 Hz at tt and
     from 20 to 50 Hz at ss; above, the OTAs' finite gain and their output impedance against C_D's load bend it, 17 %
     down at 150 Hz at ss; under 1 Hz is the frozen deck's DC keepers' range). Its median is the figure; the run fails
     if f |T| spreads by more than 10 % there, or if T's phase there is not -90 degrees within 30 (a servo of the
     wrong sign has the same |T|).
   - fs_corner_hz: the FS loop crosses |T| = 1 near 3 kHz, inside the frozen deck's valid range: the crossing.
Prints g_eff_ps, rsd_gohm, g_fs_ns, rfs_mohm, hpf_corner_hz, hpf_spread, fs_corner_hz, fs_tau_periods (1/(2 pi f)
over T_CH) and the op's check. Exits non-zero if any simulation or parse fails."""
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import common as c  # noqa: E402

VD = 10e-3            # V: the element's differential input (the gm is linear within 1 % at 10 mV)
C_HOLD_LO = 0.25e-12  # F: N's hold capacitor in the normal runs (20 periods: about 200 uV of signal; at ff_1v32_70c the
                      # switches' leakage moved 0.125 pF by 63 mV in common mode)
C_HOLD_FS = 100e-12   # F: in the FS runs (4 periods: about 1 mV of signal, N within 1 mV of VCM)
P_LO, P_FS = 20, 4    # periods of the normal and FS runs (whole periods from t0)
T0 = 2 * c.T_CH       # s: the runs are read from here (two periods to start)
BAND = (15.0, 60.0)   # Hz: where f |T| is read
ERROR_LINES = re.compile(r"^(error|.*simulation interrupted|.*timestep too small|fatal)", re.I | re.M)


def env(name):
    v = os.environ.get(name)
    if not v:
        raise c.MeasureError(f"{name} is not set: run this script as signoff's command bench (signoff sim ... hpf)")
    return v


def spice(d, name, text, true_op=False):
    """Writes NAME.sp in d, runs ngspice on it (NAME.log, NAME.err) and fails on an error line or a non-zero exit."""
    deck = os.path.join(d, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    with open(os.path.join(d, name + ".log"), "w") as log, open(os.path.join(d, name + ".err"), "w") as err:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=d, stdout=log, stderr=err).returncode
    text = open(os.path.join(d, name + ".log"), errors="replace").read()
    both = text + "\n" + open(os.path.join(d, name + ".err"), errors="replace").read()
    if rc != 0:
        raise c.MeasureError(f"{name}: ngspice exited with {rc} (see {name}.log, {name}.err)")
    bad = ERROR_LINES.search(both)
    if bad:
        raise c.MeasureError(f"{name}: ngspice reported '{bad.group(0).strip()}' (see {name}.log)")
    if true_op:
        c.check_true_op(both)
    return text


def echoed(text, name, where):
    hit = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if not hit:
        raise c.MeasureError(f"{where}: no line '{name} = ...'")
    v = float(hit[-1])
    if not math.isfinite(v):
        raise c.MeasureError(f"{where}: {name} is {v}")
    return v


def head(title, header, netlist):
    return f"* {title}\n.include \"{header}\"\n.include \"{netlist}\"\n"


def sw_deck(header, netlist, vd, fs, periods, c_hold, nodesets=None):
    """The switched element alone: N_P and N_N on c_hold from VCM; echoes dvd, the change of N_P - N_N over the
    periods from T0. Without nodesets, an op deck at ngspice's default tolerances (its `print all` gives them): at
    the transient's tolerances (reltol 1e-5, abstol 1e-13, the signal is tens of uV) Newton, gmin and source stepping
    all failed from zero, and the transient op left N near 0 V: the transient starts from the loose op's voltages (uic)."""
    t1 = T0 + periods * c.T_CH
    op_only = nodesets is None
    fsv = "{vdd}" if fs else "0"
    return head("hpf bench: the servo's switched element alone (dsl_sw)", header, netlist) + f"""\
VDD vdd 0 {{vdd}}
IIB vdd ibias 200n
VPRE pre 0 0
* NB from the bias cell (the transconductors' tails are NB slices); VCM an ideal vdd/2 (the element's reference)
XB vdd 0 ibias pre nb pb pbt vbp vgn vcmb bias
VCM vcm 0 {{vdd/2}}
* the outputs' level: VCM +- vd/2
VOP outp 0 {{vdd/2 + {vd / 2:.6g}}}
VON outn 0 {{vdd/2 - {vd / 2:.6g}}}
.nodeset v(nb)=0.3 v(np)={{vdd/2}} v(nn)={{vdd/2}}
* the integrators' virtual grounds: hold capacitors started at VCM (1 Tohm: 0.5 s with 0.5 pF, far over the run)
CHP np 0 {c_hold:g}
CHN nn 0 {c_hold:g}
RHP np vcm 1e12
RHN nn vcm 1e12
* the benches' clocks (benches/common/timed_clocks.inc), 0/vdd, with their complements
VPH1 ph1 0 PWL(0 0 0.1u 0 0.105u {{vdd}} 12.395u {{vdd}} 12.4u 0 25u 0) r=0
VPH2 ph2 0 PWL(0 0 12.6u 0 12.605u {{vdd}} 24.895u {{vdd}} 24.9u 0 25u 0) r=0
VRLP rrlp 0 PWL(0 0 6.25u 0 6.252u {{vdd}} 6.2744u {{vdd}} 6.2764u 0 18.75u 0 18.752u {{vdd}} 18.7744u {{vdd}} 18.7764u 0 25u 0) r=0
VFS fs 0 {fsv}
BPH1B ph1b 0 V = {{vdd}} - v(ph1)
BPH2B ph2b 0 V = {{vdd}} - v(ph2)
BRLPB rrlpb 0 V = {{vdd}} - v(rrlp)
BFSB fsb 0 V = {{vdd}} - v(fs)
XS vdd 0 outp outn np nn ph1 ph2 ph1b ph2b rrlp rrlpb fs fsb nb vcm dsl_sw
* 1e14 ohm from every node (ngspice rshunt): the switched element has nodes between open switches, and its op did not
* converge without it; 6 fA at VCM moves a hold capacitor by uV over a run, alike in the +vd and -vd runs
.options rshunt=1e14{"" if op_only else " reltol=1e-5 vntol=1e-10 abstol=1e-13 chgtol=1e-18"}
{nodesets or ""}
.control
set num_threads=1
{"op" if op_only else ""}
{"print all" if op_only else ""}
{"quit" if op_only else ""}
tran 1n {t1 * 1e6 + 0.1:.4f}u 0 20n uic
meas tran a0 find v(np) at={T0:.6g}
meas tran b0 find v(nn) at={T0:.6g}
meas tran a1 find v(np) at={t1:.6g}
meas tran b1 find v(nn) at={t1:.6g}
meas tran vcmx find v(vcm) at={t1:.6g}
let dvd = (a1-b1)-(a0-b0)
let ncm = (a1+b1)/2-vcmx

echo "dvd = $&dvd"
echo "ncm = $&ncm"
.endc
.end
"""


def ac_deck(header, netlist, r_lo, r_fs):
    return head("hpf bench: the servo's loop gain, frozen AC with the switched run's stand-in", header, netlist) + f"""\
.include "{ROOT}/ip/kedra.spice"
.include "{ROOT}/benches/common/frozen.inc"
* the boost driven from the output, as in kedra; the main loop closed; the inputs held at vdd/2
VBOP bop outp 0
VBON bon outn 0
VFBP fbp outp 0
VFBN fbn outn 0
VC1 cmc1 cmc1s 0
VC2 cmc2 cmc2s 0
VINP inp 0 {{vdd/2}}
VINN inn 0 {{vdd/2}}
* the servo's loop broken between its drive (dsp/dsn) and C_D (dp/dn)
VBRP dp dsp DC 0 AC 0.5
VBRN dn dsn DC 0 AC -0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "op_hp = $&v(xdsl.hp)"
echo "op_hn = $&v(xdsl.hn)"
echo "op_outp = $&v(outp)"
alter rsdp = {r_lo:.6g}
alter rsdn = {r_lo:.6g}
ac dec 40 5 4k
let t = -(v(dsp)-v(dsn))/(v(dp)-v(dn))
let t_re = real(t)
let t_im = imag(t)
wrdata t_lo.txt t_re t_im
alter rsdp = {r_fs:.6g}
alter rsdn = {r_fs:.6g}
ac dec 40 100 40k
let t = -(v(dsp)-v(dsn))/(v(dp)-v(dn))
let t_re = real(t)
let t_im = imag(t)
wrdata t_fs.txt t_re t_im
.endc
.end
"""


def nodesets(op_text):
    """`.ic` lines from an op's `print all` (node = value lines; branch currents left out): the transient starts
    from the loose op with `uic` (nodesets from it still left the strict op failing) and is read from T0 on."""
    vals = re.findall(r"^([A-Za-z0-9_.#]+)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", op_text, re.M | re.I)
    nodes = [(n, v) for n, v in vals if "#" not in n and n.lower() not in ("temp", "tnom", "np", "nn")]
    if len(nodes) < 20:
        raise c.MeasureError(f"the element's op printed {len(nodes)} node voltages")
    # N_P and N_N start at VCM, the integrators' virtual ground (with FS high the op puts them at the outputs' level
    # through R_FS, which a hold capacitor would then keep there)
    return "\n".join([f".ic v({n})={v}" for n, v in nodes] + [".ic v(np)={vdd/2} v(nn)={vdd/2}"])


def read_t(path):
    """(frequency, |T|, phase of T in degrees) from a wrdata file of T's real and imaginary parts."""
    w = c.read_table(path, ["frequency", "t_re", "t_im"])
    t = w["t_re"] + 1j * w["t_im"]
    return w["frequency"], np.abs(t), np.degrees(np.angle(t))


def corner_lo(f, mag, band=BAND, phase=None):
    """(median of f |T| over the band, its spread max/min - 1): the integrator's corner. With phase (degrees), the
    loop must be a negative-feedback integrator there: T = f_hp/(j f), -90 degrees within 30 (a servo whose sign is
    wrong, for example its chopper's phases swapped, reads +90 with the same |T|)."""
    m = (f >= band[0]) & (f <= band[1])
    if m.sum() < 3:
        raise c.MeasureError(f"{m.sum()} points of T in {band} Hz")
    if phase is not None:
        bad = np.abs(((phase[m] + 90 + 180) % 360) - 180) > 30
        if bad.any():
            raise c.MeasureError(f"T's phase over {band} Hz is {phase[m][bad][0]:.1f} deg, not -90 within 30: "
                                 "the servo's loop is not a negative-feedback integrator")
    ft = f[m] * mag[m]
    return float(np.median(ft)), float(ft.max() / ft.min() - 1)


def crossing(f, mag):
    """The first frequency where |T| falls through 1 (log interpolation); fails if there is none."""
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(k) == 0:
        raise c.MeasureError(f"|T| does not cross 1 between {f[0]:.4g} and {f[-1]:.4g} Hz")
    i = k[0]
    a, b = math.log(mag[i]), math.log(mag[i + 1])
    return math.exp(math.log(f[i]) + (0 - a) / (b - a) * (math.log(f[i + 1]) - math.log(f[i])))


def conductance(dvd_hi, dvd_lo, c_hold, periods):
    """g = (I_P - I_N)/(2 vd) from the two runs' changes of N_P - N_N (+vd, -vd)."""
    g = c_hold * (dvd_hi - dvd_lo) / (4 * VD * periods * c.T_CH)
    if not g > 0:
        raise c.MeasureError(f"the element's conductance is {g:.4g} S (a servo with the wrong sign, or none)")
    return g


def main():
    d = env("SIGNOFF_DIR")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    for p in (header, netlist):
        if not os.path.exists(p):
            raise c.MeasureError(f"{p}: missing")
    dv = {}
    for name, vd, fs, per, ch in (("sw_hi", VD, False, P_LO, C_HOLD_LO), ("sw_lo", -VD, False, P_LO, C_HOLD_LO),
                                  ("fs_hi", VD, True, P_FS, C_HOLD_FS), ("fs_lo", -VD, True, P_FS, C_HOLD_FS)):
        # the element's op only starts its transient (read from the third period on, N set to VCM): ngspice's
        # transient op, which it fell back to at ss_1v08_0c, serves as well (the element holds no latch)
        op = spice(d, name + "_op", sw_deck(header, netlist, vd, fs, per, ch))
        text = spice(d, name, sw_deck(header, netlist, vd, fs, per, ch, nodesets(op)))
        dv[name] = echoed(text, "dvd", name)
        ncm = echoed(text, "ncm", name)
        if abs(ncm) > 100e-3:
            raise c.MeasureError(f"{name}: N's common mode moved {ncm * 1e3:.3g} mV from VCM (not a virtual ground)")
    # I_P - I_N flows into N_P - N_N: a positive vd raises N_P - N_N (the integrators then lower H_P - H_N)
    g_lo = conductance(dv["sw_hi"], dv["sw_lo"], C_HOLD_LO, P_LO)
    g_fs = conductance(dv["fs_hi"], dv["fs_lo"], C_HOLD_FS, P_FS)
    r_lo, r_fs = 1 / (2 * g_lo), 1 / (2 * g_fs)
    text = spice(d, "ac", ac_deck(header, netlist, r_lo, r_fs), true_op=True)
    for k in ("op_hp", "op_hn", "op_outp"):
        echoed(text, k, "ac")
    f, mag, ph = read_t(os.path.join(d, "t_lo.txt"))
    hpf, spread = corner_lo(f, mag, phase=ph)
    if spread > 0.10:
        raise c.MeasureError(f"f |T| spreads by {spread:.1%} over {BAND} Hz: not an integrator's loop gain")
    ffs, mfs, _ = read_t(os.path.join(d, "t_fs.txt"))
    fsc = crossing(ffs, mfs)
    c.emit("g_eff_ps", g_lo * 1e12, "{:.4g}")
    c.emit("rsd_gohm", r_lo * 1e-9, "{:.4g}")
    c.emit("g_fs_ns", g_fs * 1e9, "{:.4g}")
    c.emit("rfs_mohm", r_fs * 1e-6, "{:.4g}")
    c.emit("hpf_corner_hz", hpf, "{:.4g}")
    c.emit("hpf_spread", spread, "{:.3g}")
    c.emit("fs_corner_hz", fsc, "{:.5g}")
    c.emit("fs_tau_periods", 1 / (2 * math.pi * fsc) / c.T_CH, "{:.4g}")


if __name__ == "__main__":
    c.main_guard(main)
