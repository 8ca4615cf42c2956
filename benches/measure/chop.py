#!/usr/bin/env python3
"""chop bench, zero differential input, over periods 61 to 100 of OUTP-OUTN (wave.txt):
offset_uv = |mean out| / 100, ripple_uv = (max - min of out) / 2 / 100, both input-referred in uV."""
import os

import common as c


def offset_ripple_uv(t, vod):
    tw, xw = c.window(t, vod, 60 * c.T_CH, 100 * c.T_CH)
    offset = abs(c.mean(tw, xw)) / c.GAIN * 1e6
    ripple = (xw.max() - xw.min()) / 2 / c.GAIN * 1e6
    return offset, ripple


def main():
    w = c.read_table(os.path.join(c.run_dir(), "wave.txt"), ["time", "v(outp)", "v(outn)"])
    off, rip = offset_ripple_uv(w["time"], w["v(outp)"] - w["v(outn)"])
    c.emit("offset_uv", off, "{:.3f}")
    c.emit("ripple_uv", rip, "{:.3f}")


if __name__ == "__main__":
    c.main_guard(main)
