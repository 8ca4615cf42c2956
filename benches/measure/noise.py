#!/usr/bin/env python3
"""noise bench (.noise of kedra_open with choppers frozen, PH1 high; noise.txt, spot.txt):
vn_nv = rms of the input-referred density over the 21 points from 0.95 to 1.05 f_CH, in nV/rtHz; the densities at
f_CH/20 and f_CH/2 are printed for information. The run fails if ngspice fell back to a transient operating point
(its .noise would then rest on an op that is not the circuit's)."""
import os

import numpy as np

import common as c


def vn_rms_nv(freq, inoise, f_lo=0.95 * c.F_CH, f_hi=1.05 * c.F_CH, npts=21):
    m = (freq >= f_lo * (1 - 1e-9)) & (freq <= f_hi * (1 + 1e-9))
    if m.sum() != npts:
        raise c.MeasureError(f"{m.sum()} noise points in {f_lo:.0f}..{f_hi:.0f} Hz, the figure needs {npts}")
    if np.any(inoise[m] <= 0):
        raise c.MeasureError("a noise density is zero or negative")
    return float(np.sqrt(np.mean(inoise[m] ** 2))) * 1e9


def main():
    d = c.run_dir()
    c.read_log(d)
    n = c.read_table(os.path.join(d, "noise.txt"), ["frequency", "inoise_spectrum"])
    c.emit("vn_nv", vn_rms_nv(n["frequency"], n["inoise_spectrum"]), "{:.3f}")
    s = c.read_table(os.path.join(d, "spot.txt"), ["frequency", "inoise_spectrum"])
    for f, name in ((c.F_CH / 20, "vn_fch_20_nv"), (c.F_CH / 2, "vn_fch_2_nv")):
        i = int(np.argmin(np.abs(s["frequency"] - f)))
        if abs(s["frequency"][i] - f) > 1e-3 * f:
            raise c.MeasureError(f"no spot noise point at {f} Hz")
        c.emit(name, s["inoise_spectrum"][i] * 1e9, "{:.3f}")


if __name__ == "__main__":
    c.main_guard(main)
