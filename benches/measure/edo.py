#!/usr/bin/env python3
# ======================================================================================================================
# edo.py: the gain with a differential electrode offset at the input, from the edo bench
# ======================================================================================================================
"""edo bench: from OUTP-OUTN (wave.txt) over periods 61 to 100, with +50 mV of differential DC and the 1 mV tone at
the input (the servo takes the DC out):
  gain_db     20 log10(out/in) at f_CH/20 (gain.py's gain_db: single-bin DFT over a whole number of tone periods)
  out_dc_mv   the mean of OUTP-OUTN over the window, mV
  out_pk_mv   the largest |OUTP-OUTN| over the window, mV
  vd_mv       the servo's differential state H_P-H_N at the window's end, mV (about -12.5 x the offset)"""
import os

import numpy as np

import common as c
import gain as g


def figures(t, vod, vd=None):
    f = {"gain_db": g.gain_db(t, vod)}
    tw, vw = c.window(t, vod, 60 * c.T_CH, 100 * c.T_CH)
    f["out_dc_mv"] = c.mean(tw, vw) * 1e3
    f["out_pk_mv"] = float(np.max(np.abs(vw))) * 1e3
    if vd is not None:
        f["vd_mv"] = float(vd[-1]) * 1e3
    return f


def main():
    w = c.read_table(os.path.join(c.run_dir(), "wave.txt"), ["time", "v(outp)", "v(outn)", "vd"])
    for name, v in figures(w["time"], w["v(outp)"] - w["v(outn)"], w["vd"]).items():
        c.emit(name, v, "{:.4f}")


if __name__ == "__main__":
    c.main_guard(main)
