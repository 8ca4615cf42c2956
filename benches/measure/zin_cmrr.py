#!/usr/bin/env python3
# ======================================================================================================================
# zin_cmrr.py: gain, input impedance and CMRR from one chopped run (electrode and zin_low benches)
# ======================================================================================================================
"""electrode and zin_low benches: gain_db, zin_mohm and cmrr_db over periods 61 to 100 (wave.txt of
benches/electrode.sp or benches/zin_low.sp).

gain_db: the differential output at 2 kHz over the 1 mV peak at the source (ahead of the source resistance).
zin_mohm: the pins' differential voltage at 2 kHz over the current into INP at 2 kHz. The chopper's input current is
a train of charge spikes (time constant R_source x C_S, 10 ns to 0.7 us) that a resampled record steps over, so the
deck integrates the differential current (qin) and the pins' differential voltage (fin) on ngspice's own time points
before resampling (DR21); the 2 kHz component of the current is taken from its integral (by parts: the integral's
change over the window and its own DFT), so each spike counts by its charge and at its time, and the pins' voltage
is read the same way.
INP takes half of the differential current; the deck integrates the sources' branch currents, i(vinp) - i(vinn), which
flow out of the circuit into each source's + terminal, so the current into INP is minus half of it. Printed beside
the magnitude: the impedance as a parallel R and C at 2 kHz (zin_rpar_mohm, zin_cpar_pf; a negative R is a negative
input resistance). With the boost on, the residual current's in-phase part (R) is what the returned charge leaves,
and its quadrature part (C) mostly what the output's lag behind the input leaves at 2 kHz.
cmrr_db: A_dm (2 kHz) over A_cm (the differential output at 1 kHz over the 10 mV common-mode tone). A common-mode
response under three times the DFT floor (the mean of empty bins at 5, 7 and 9 kHz) is taken at three times the
floor, so the printed CMRR is then a lower bound (cmrr_floor_limited = 1).
"""
import math
import os

import numpy as np

import common as c

F_DM = 2e3          # differential tone, Hz (f_CH/20)
F_CM = 1e3          # common-mode tone, Hz
VDM_PEAK = 1e-3     # differential input at the source, V peak
VCM_PEAK = 10e-3    # common-mode input, V peak
EMPTY = (5e3, 7e3, 9e3)   # bins that hold neither tone, their harmonics nor their intermodulation up to third order
FIRST, LAST = 61, 100     # the figures' chopping periods (1-based)


def tone_of_integral(t, integral, f, t0=(FIRST - 1) * c.T_CH, t1=LAST * c.T_CH):
    """Complex peak amplitude at f (x = Re(A exp(j 2 pi f t))) of a waveform x given by its running integral q over
    [t0, t1], a whole number of periods of f: A = (2/W) int x exp(-jwt) dt, by parts
    (2/W) [(q(t1) - q(t0)) exp(-jw t0) + jw int q exp(-jwt) dt], so that every spike of x counts by its charge
    wherever it falls between two of the record's points (q is continuous; the trapezoid on q's 100 ns points
    places a step within 50 ns)."""
    span = t1 - t0
    if abs(span * f - round(span * f)) > 1e-6 or round(span * f) < 1:
        raise c.MeasureError(f"window {t0}..{t1} s is not a whole number of periods of {f} Hz")
    tw, qw = c.window(t, integral, t0, t1)
    w = 2 * math.pi * f
    q0, q1 = np.interp([t0, t1], t, integral)
    return complex(2.0 / span * ((q1 - q0) * np.exp(-1j * w * t0)
                                 + 1j * w * np.trapezoid(qw * np.exp(-1j * w * tw), tw)))


def zin_complex(t, qin, fin, f=F_DM):
    """Differential input impedance at f, complex, from the running integrals of the sources' differential branch
    current (qin) and of the pins' differential voltage (fin): V over the current into INP, minus half of qin's."""
    i_in = -0.5 * tone_of_integral(t, qin, f)
    if abs(i_in) <= 0:
        raise c.MeasureError("no input current at the tone")
    return tone_of_integral(t, fin, f) / i_in


def zin_ohm(t, qin, fin, f=F_DM):
    """|Z| of zin_complex."""
    return abs(zin_complex(t, qin, fin, f))


def figures(t, outp, outn, qin, fin):
    t0, t1 = (FIRST - 1) * c.T_CH, LAST * c.T_CH
    vod = outp - outn
    a_dm = c.tone(t, vod, F_DM, t0, t1) / VDM_PEAK
    out_cm = c.tone(t, vod, F_CM, t0, t1)
    floor = sum(c.tone(t, vod, f, t0, t1) for f in EMPTY) / len(EMPTY)
    limited = out_cm < 3 * floor
    a_cm = max(out_cm, 3 * floor) / VCM_PEAK
    if a_dm <= 0 or a_cm <= 0:
        raise c.MeasureError("no output at a tone")
    z = zin_complex(t, qin, fin)
    y = 1 / z
    return {"gain_db": 20 * math.log10(a_dm), "zin_mohm": abs(z) / 1e6,
            "zin_rpar_mohm": (1 / y.real) / 1e6 if y.real != 0 else math.inf,
            "zin_cpar_pf": y.imag / (2 * math.pi * F_DM) * 1e12,
            "cmrr_db": 20 * math.log10(a_dm / a_cm), "a_cm_db": 20 * math.log10(a_cm),
            "cmrr_floor_limited": 1.0 if limited else 0.0}


def main():
    w = c.read_table(os.path.join(c.run_dir(), "wave.txt"), ["time", "v(outp)", "v(outn)", "qin", "fin"])
    f = figures(w["time"], w["v(outp)"], w["v(outn)"], w["qin"], w["fin"])
    c.emit("gain_db", f["gain_db"], "{:.4f}")
    for k in ("zin_mohm", "zin_rpar_mohm", "zin_cpar_pf", "cmrr_db", "a_cm_db"):
        c.emit(k, f[k], "{:.4g}")
    c.emit("cmrr_floor_limited", f["cmrr_floor_limited"], "{:.0f}")


if __name__ == "__main__":
    c.main_guard(main)
