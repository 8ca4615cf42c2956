#!/usr/bin/env python3
# ======================================================================================================================
# gain.py: closed-loop gain at f_CH/20 from the gain bench
# ======================================================================================================================
"""gain bench: gain_db = 20 log10(out/in) at f_CH/20 over periods 61 to 100, from OUTP-OUTN (wave.txt)."""
import math
import os

import common as c

VIN_PEAK = 1e-3  # differential input, V peak


def gain_db(t, vod, vin_peak=VIN_PEAK):
    amp = c.tone(t, vod, c.F_TONE, 60 * c.T_CH, 100 * c.T_CH)
    if amp <= 0:
        raise c.MeasureError("no output at the tone")
    return 20 * math.log10(amp / vin_peak)


def main():
    w = c.read_table(os.path.join(c.run_dir(), "wave.txt"), ["time", "v(outp)", "v(outn)"])
    c.emit("gain_db", gain_db(w["time"], w["v(outp)"] - w["v(outn)"]), "{:.4f}")


if __name__ == "__main__":
    c.main_guard(main)
