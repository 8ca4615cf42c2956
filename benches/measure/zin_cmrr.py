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
before resampling (DR21). The charge of each half chopping period, qin's difference between the half period's ends
(which lie in the dead times, where no edge is), is its mean current exactly; the 2 kHz component of those 80 means
is the input current's, once the means' sinc(pi f T/2) is divided out, and the pins' voltage is read the same way.
INP takes half of the differential current.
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


def half_period_means(t, integral, first=FIRST, last=LAST):
    """(mid-times, means) of the quantity whose running integral is `integral`, over each half chopping period of
    periods first..last: the integral's difference between the half period's ends over T/2."""
    edges = (first - 1) * c.T_CH + 0.5 * c.T_CH * np.arange(2 * (last - first + 1) + 1)
    c.window(t, integral, edges[0], edges[-1])
    q = np.interp(edges, t, integral)
    return 0.5 * (edges[:-1] + edges[1:]), np.diff(q) / (0.5 * c.T_CH)


def tone_of_means(tk, xk, f):
    """Peak amplitude at f of a waveform given by its means over equal half chopping periods centred on tk (a whole
    number of periods of f): the DFT of the means, over sinc(pi f T/2), the means' own attenuation."""
    n = len(xk)
    span = n * 0.5 * c.T_CH
    if n < 2 or abs(span * f - round(span * f)) > 1e-6 or round(span * f) < 1:
        raise c.MeasureError(f"{n} half periods are not a whole number of periods of {f} Hz")
    x = math.pi * f * 0.5 * c.T_CH
    return float(2.0 * abs(np.sum(xk * np.exp(-2j * math.pi * f * tk))) / n / (math.sin(x) / x))


def zin_ohm(t, qin, fin, f=F_DM):
    """Differential input impedance at f from the running integrals of the differential current (qin) and of the
    pins' differential voltage (fin): |V| over the current into INP, half of the differential current."""
    tk, ik = half_period_means(t, qin)
    _, vk = half_period_means(t, fin)
    i_in = 0.5 * tone_of_means(tk, ik, f)
    if i_in <= 0:
        raise c.MeasureError("no input current at the tone")
    return tone_of_means(tk, vk, f) / i_in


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
    return {"gain_db": 20 * math.log10(a_dm), "zin_mohm": zin_ohm(t, qin, fin) / 1e6,
            "cmrr_db": 20 * math.log10(a_dm / a_cm), "a_cm_db": 20 * math.log10(a_cm),
            "cmrr_floor_limited": 1.0 if limited else 0.0}


def main():
    w = c.read_table(os.path.join(c.run_dir(), "wave.txt"), ["time", "v(outp)", "v(outn)", "qin", "fin"])
    f = figures(w["time"], w["v(outp)"], w["v(outn)"], w["qin"], w["fin"])
    c.emit("gain_db", f["gain_db"], "{:.4f}")
    for k in ("zin_mohm", "cmrr_db", "a_cm_db"):
        c.emit(k, f[k], "{:.4g}")
    c.emit("cmrr_floor_limited", f["cmrr_floor_limited"], "{:.0f}")


if __name__ == "__main__":
    c.main_guard(main)
