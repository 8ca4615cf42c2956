#!/usr/bin/env python3
# ======================================================================================================================
# zin_cmrr.py: input impedance and CMRR from one chopped run
# ======================================================================================================================
"""zin_cmrr bench: zin_mohm and cmrr_db over periods 61 to 100 (wave.txt of benches/zin_cmrr.sp).

zin_mohm: the differential input voltage at 2 kHz over the current into INP at 2 kHz (VINP's branch current is the
current out of the source, so into INP). cmrr_db: A_dm (2 kHz) over A_cm (the differential output at 1 kHz over the
10 mV common-mode tone). A common-mode response under three times the DFT floor (the mean of empty bins at 5, 7 and
9 kHz) is taken at three times the floor, so the printed CMRR is then a lower bound (cmrr_floor_limited = 1).
"""
import math
import os

import common as c

F_DM = 2e3          # differential tone, Hz (f_CH/20)
F_CM = 1e3          # common-mode tone, Hz
VDM_PEAK = 1e-3     # differential input, V peak
VCM_PEAK = 10e-3    # common-mode input, V peak
EMPTY = (5e3, 7e3, 9e3)   # bins that hold neither tone, their harmonics nor their intermodulation up to third order


def figures(t, outp, outn, inp, inn, i_src):
    t0, t1 = 60 * c.T_CH, 100 * c.T_CH
    vod = outp - outn
    a_dm = c.tone(t, vod, F_DM, t0, t1) / VDM_PEAK
    out_cm = c.tone(t, vod, F_CM, t0, t1)
    floor = sum(c.tone(t, vod, f, t0, t1) for f in EMPTY) / len(EMPTY)
    limited = out_cm < 3 * floor
    a_cm = max(out_cm, 3 * floor) / VCM_PEAK
    if a_dm <= 0 or a_cm <= 0:
        raise c.MeasureError("no output at a tone")
    vin = c.tone(t, inp - inn, F_DM, t0, t1)
    iin = c.tone(t, -i_src, F_DM, t0, t1)
    if iin <= 0:
        raise c.MeasureError("no input current at the tone")
    return {"zin_mohm": vin / iin / 1e6, "cmrr_db": 20 * math.log10(a_dm / a_cm),
            "a_dm_db": 20 * math.log10(a_dm), "a_cm_db": 20 * math.log10(a_cm),
            "cmrr_floor_limited": 1.0 if limited else 0.0}


def main():
    w = c.read_table(os.path.join(c.run_dir(), "wave.txt"),
                     ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "i(vinp)"])
    f = figures(w["time"], w["v(outp)"], w["v(outn)"], w["v(inp)"], w["v(inn)"], w["i(vinp)"])
    for k in ("zin_mohm", "cmrr_db", "a_dm_db", "a_cm_db"):
        c.emit(k, f[k], "{:.4g}")
    c.emit("cmrr_floor_limited", f["cmrr_floor_limited"], "{:.0f}")


if __name__ == "__main__":
    c.main_guard(main)
