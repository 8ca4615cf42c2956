#!/usr/bin/env python3
# ======================================================================================================================
# boost.py: the boost's open-input loop gain (boost bench)
# ======================================================================================================================
"""boost bench (AC, choppers frozen, inputs open, the boost loop broken between the output and BOP/BON): sweep.txt
holds |T| and its phase over 10 Hz to 20 kHz, tone.txt the same at 2 kHz, T = -v_return/v_injected.
  boost_loop_open      the maximum of |T| over the sweep (the row: at most 0.95 at every corner, DR29)
  boost_loop_2k        |T| at the 2 kHz tone
  boost_loop_2k_deg    T's phase at 2 kHz (about +-180 deg: the boost is positive feedback)
  boost_loop_fmax_hz   where the maximum sits
The run fails on a transient-op fallback, a missing or short file, or a sweep that does not span 10 Hz to 20 kHz."""
import os

import numpy as np

import common as c

F_LO, F_HI = 10.0, 20e3
F_TONE = 2e3


def figures(freq, tmag, tph, tone_f, tone_mag, tone_ph):
    """Figures from the sweep (arrays) and the one-point tone run (scalars)."""
    freq, tmag = np.asarray(freq, float), np.asarray(tmag, float)
    if len(freq) < 2 or freq[0] > F_LO * 1.001 or freq[-1] < F_HI * 0.999:
        raise c.MeasureError(f"the sweep spans {freq[0] if len(freq) else 0:g} to "
                             f"{freq[-1] if len(freq) else 0:g} Hz, not {F_LO:g} to {F_HI:g} Hz")
    if abs(tone_f / F_TONE - 1) > 1e-6:
        raise c.MeasureError(f"the tone run is at {tone_f:g} Hz, not {F_TONE:g} Hz")
    m = (freq >= F_LO * 0.999) & (freq <= F_HI * 1.001)
    i = int(np.argmax(tmag[m]))
    return {"boost_loop_open": float(tmag[m][i]), "boost_loop_fmax_hz": float(freq[m][i]),
            "boost_loop_2k": float(tone_mag), "boost_loop_2k_deg": float(tone_ph)}


def main():
    d = c.run_dir()
    c.read_log(d)
    s = c.read_table(os.path.join(d, "sweep.txt"), ["frequency", "tmag", "tph"])
    t = c.read_table(os.path.join(d, "tone.txt"), ["frequency", "tmag", "tph"])
    if len(t["frequency"]) != 1:
        raise c.MeasureError(f"tone.txt: {len(t['frequency'])} rows, not one")
    f = figures(s["frequency"], s["tmag"], s["tph"], t["frequency"][0], t["tmag"][0], t["tph"][0])
    c.emit("boost_loop_open", f["boost_loop_open"], "{:.4f}")
    c.emit("boost_loop_2k", f["boost_loop_2k"], "{:.4f}")
    c.emit("boost_loop_2k_deg", f["boost_loop_2k_deg"], "{:.2f}")
    c.emit("boost_loop_fmax_hz", f["boost_loop_fmax_hz"], "{:.1f}")


if __name__ == "__main__":
    c.main_guard(main)
