#!/usr/bin/env python3
# ======================================================================================================================
# gain.py: closed-loop gain at f_CH/20 and the chopping-edge spikes, from the gain bench
# ======================================================================================================================
"""gain bench: from OUTP-OUTN and PH1 (wave.txt) over periods 61 to 100 of the timing logic's clock:
  gain_db          20 log10(out/in) at f_CH/20
  spike_peak_frac  the largest spike after a chopping edge over the tone's amplitude (DR26): the tone and the mean
                   are fitted out of the output, and each half chopping period's residual is taken against a straight
                   line fitted over its second half (where the output has settled: the ripple's slope)
  spike_peak_mv    that spike in mV at the bench's 1 mV input (spikes scale with the signal)
  spike_width_us   the time from PH1's edge to the last point where a spike exceeds a tenth of its own peak: the
                   median over the edges whose spike is at least half the largest (a small spike's tenth sinks into
                   what the straight line leaves of the ripple)
The window is the last 40 periods before the record's end (the logic's first period starts at 1.589 us, so the
periods are the logic's and the edges are read from PH1, not assumed)."""
import math
import os

import numpy as np

import common as c

VIN_PEAK = 1e-3  # differential input, V peak


def gain_db(t, vod, vin_peak=VIN_PEAK):
    amp = c.tone(t, vod, c.F_TONE, 60 * c.T_CH, 100 * c.T_CH)
    if amp <= 0:
        raise c.MeasureError("no output at the tone")
    return 20 * math.log10(amp / vin_peak)


def edges(t, ph1):
    """Times of PH1's crossings of its mid level (both directions), linearly interpolated."""
    mid = 0.5 * (np.min(ph1) + np.max(ph1))
    s = ph1 > mid
    k = np.nonzero(s[1:] != s[:-1])[0]
    return t[k] + (mid - ph1[k]) * (t[k + 1] - t[k]) / (ph1[k + 1] - ph1[k])


def tone_fit(t, v, f):
    """(mean, amplitude, residual) of a least-squares fit of a mean and a sine at f to v(t)."""
    w = 2 * math.pi * f
    basis = np.column_stack([np.ones_like(t), np.sin(w * t), np.cos(w * t)])
    coef, *_ = np.linalg.lstsq(basis, v, rcond=None)
    return float(coef[0]), math.hypot(coef[1], coef[2]), v - basis @ coef


def spikes(t, vod, ph1, t0=60 * c.T_CH, t1=100 * c.T_CH, f=c.F_TONE):
    """(peak over the tone's amplitude, peak in V, median width in s) of the output's spikes after the chopping edges
    that fall in [t0, t1]."""
    tw, vw = c.window(t, vod, t0, t1)
    _, pw = c.window(t, ph1, t0, t1)
    mean, amp, r = tone_fit(tw, vw, f)
    if amp <= 0:
        raise c.MeasureError("no output at the tone")
    e = edges(tw, pw)
    if len(e) < 10:
        raise c.MeasureError(f"{len(e)} PH1 edges in the window: is PH1 in the record?")
    peaks, widths = [], []
    for a, b in zip(e[:-1], e[1:]):
        m = (tw >= a) & (tw < b)
        ts, rs = tw[m], r[m]
        late = ts >= 0.5 * (a + b)
        if late.sum() < 3 or (~late).sum() < 3:
            raise c.MeasureError("a half chopping period holds too few points")
        line = np.polyval(np.polyfit(ts[late], rs[late], 1), ts)
        sp = np.abs(rs - line)
        pk = float(np.max(sp))
        over = np.nonzero(sp > 0.1 * pk)[0]
        peaks.append(pk)
        widths.append(float(ts[over[-1]] - a))
    peaks, widths = np.array(peaks), np.array(widths)
    big = peaks >= 0.5 * peaks.max()
    return peaks.max() / amp, peaks.max(), float(np.median(widths[big]))


def main():
    w = c.read_table(os.path.join(c.run_dir(), "wave.txt"), ["time", "v(outp)", "v(outn)", "v(ph1)"])
    vod = w["v(outp)"] - w["v(outn)"]
    c.emit("gain_db", gain_db(w["time"], vod), "{:.4f}")
    frac, peak, width = spikes(w["time"], vod, w["v(ph1)"])
    c.emit("spike_peak_frac", frac, "{:.4g}")
    c.emit("spike_peak_mv", peak * 1e3, "{:.4g}")
    c.emit("spike_width_us", width * 1e6, "{:.4g}")


if __name__ == "__main__":
    c.main_guard(main)
