#!/usr/bin/env python3
"""psrr bench, zero input, a 20 mV peak supply tone at f_CH/20 (wave.txt, periods 61 to 100):
psrr_db = 20 log10(100 * 0.02 / out at the tone); the DFT floor at an empty bin (1.5 kHz) is printed too."""
import math
import os

import common as c

TONE_PEAK = 0.02
F_EMPTY = 1.5 * c.F_TONE  # three half-tone bins of the 2 ms record: no tone, no chopping product


def psrr(t, vod):
    t0, t1 = 60 * c.T_CH, 100 * c.T_CH
    out = c.tone(t, vod, c.F_TONE, t0, t1)
    floor = c.tone(t, vod, F_EMPTY, t0, t1)
    if out <= 0:
        raise c.MeasureError("no output at the tone: zero is not a measurement")
    return 20 * math.log10(c.GAIN * TONE_PEAK / out), out, floor


def main():
    w = c.read_table(os.path.join(c.run_dir(), "wave.txt"), ["time", "v(outp)", "v(outn)"])
    db, out, floor = psrr(w["time"], w["v(outp)"] - w["v(outn)"])
    c.emit("psrr_db", db, "{:.3f}")
    c.emit("psrr_tone_out_uv", out * 1e6, "{:.4g}")
    c.emit("psrr_floor_uv", floor * 1e6, "{:.4g}")


if __name__ == "__main__":
    c.main_guard(main)
