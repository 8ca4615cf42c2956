#!/usr/bin/env python3
# ======================================================================================================================
# chop.py: offset, ripple and PSRR from the chop bench's run
# ======================================================================================================================
"""chop bench, zero differential input and a 20 mV peak supply tone at f_CH/20, over periods 61 to 100 of OUTP-OUTN
(wave.txt), counted from the release of the held reset (c.RELEASE_S). One mismatch run serves three rows
(DR19):
  psrr_db   = 20 log10(100 * 0.02 / out at the tone), single-bin DFT over the two tone periods of the window;
  offset_uv = |mean out| / 100 and ripple_uv = (max - min of out) / 2 / 100, input-referred in uV, both taken after
              the coherent tone (its sine and cosine at f_CH/20, fitted by least squares) is removed.
The DFT floor at an empty bin (1.5 f_CH/20: no tone, no chopping product) is printed for information."""
import math
import os

import numpy as np

import common as c

TONE_PEAK = 0.02
F_EMPTY = 1.5 * c.F_TONE


def window():
    return 60 * c.T_CH, 100 * c.T_CH


def remove_tone(t, x, f=c.F_TONE):
    """x less its best-fitting sine and cosine at f (and nothing else: the mean stays); t spans whole periods of f."""
    basis = np.column_stack([np.sin(2 * math.pi * f * t), np.cos(2 * math.pi * f * t), np.ones_like(t)])
    coef, *_ = np.linalg.lstsq(basis, x, rcond=None)
    return x - basis[:, :2] @ coef[:2]


def offset_ripple_uv(t, vod):
    t0, t1 = window()
    tw, xw = c.window(t, vod, t0, t1)
    cycles = (t1 - t0) * c.F_TONE
    if abs(cycles - round(cycles)) > 1e-6:
        raise c.MeasureError("the window is not a whole number of tone periods")
    grid = np.linspace(t0, t1, 40001)  # uniform, so that the fit weighs every instant alike
    xr = remove_tone(grid, np.interp(grid, tw, xw))
    offset = abs(c.mean(grid, xr)) / c.GAIN * 1e6
    ripple = (xr.max() - xr.min()) / 2 / c.GAIN * 1e6
    return offset, ripple


def psrr(t, vod):
    t0, t1 = window()
    out = c.tone(t, vod, c.F_TONE, t0, t1)
    floor = c.tone(t, vod, F_EMPTY, t0, t1)
    if out <= 0:
        raise c.MeasureError("no output at the tone: zero is not a measurement")
    return 20 * math.log10(c.GAIN * TONE_PEAK / out), out, floor


def main():
    w = c.read_table(os.path.join(c.run_dir(), "wave.txt"), ["time", "v(outp)", "v(outn)"])
    t, vod = w["time"] - c.RELEASE_S, w["v(outp)"] - w["v(outn)"]
    off, rip = offset_ripple_uv(t, vod)
    db, out, floor = psrr(t, vod)
    c.emit("offset_uv", off, "{:.3f}")
    c.emit("ripple_uv", rip, "{:.3f}")
    c.emit("psrr_db", db, "{:.3f}")
    c.emit("psrr_tone_out_uv", out * 1e6, "{:.4g}")
    c.emit("psrr_floor_uv", floor * 1e6, "{:.4g}")


if __name__ == "__main__":
    c.main_guard(main)
