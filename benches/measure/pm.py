#!/usr/bin/env python3
# ======================================================================================================================
# pm.py: loop gains, crossovers and phase margins (pm bench)
# ======================================================================================================================
"""pm bench (AC, choppers frozen; loops.txt): for each loop, the loop gain L = -return/injected in dB and its
continuous phase in degrees. Every unity crossing above 100 Hz is printed; a loop with other than exactly one
crossing fails the run, and so does a transient-op fallback. pm_amp2_deg is the main loop's margin (broken between OUT and FB), pm_cmfb_deg the lower
of the two CMFB loops' margins (each broken at its CMC net); fc_main_hz is the main loop's crossover. a1_db is the
stage-1 gain at 1 kHz and fo1_khz the frequency where it has fallen by 3 dB (the stage-1 output pole)."""
import os

import numpy as np

import common as c

F_MIN = 100.0
LOOPS = {"main": "amp2", "cm1": "cmfb1", "cm2": "cmfb2"}


def crossings(freq, mag_db, ph_deg, f_min=F_MIN):
    """(f, phase margin) at each downward or upward unity crossing above f_min, by linear interpolation."""
    out = []
    for i in range(len(freq) - 1):
        if freq[i] < f_min:
            continue
        a, b = mag_db[i], mag_db[i + 1]
        if (a > 0) != (b > 0):
            x = a / (a - b)
            f = freq[i] * (freq[i + 1] / freq[i]) ** x
            ph = ph_deg[i] + x * (ph_deg[i + 1] - ph_deg[i])
            pm = (180.0 + ph + 180.0) % 360.0 - 180.0  # margin folded into (-180, 180]
            out.append((float(f), float(pm)))
    return out


def margin(freq, mag_db, ph_deg, name):
    cr = crossings(freq, mag_db, ph_deg)
    for f, pm in cr:
        print(f"crossing_{name}: f = {f:.5g} Hz, pm = {pm:.2f} deg")
    if len(cr) != 1:
        raise c.MeasureError(f"loop {name} has {len(cr)} unity crossings above {F_MIN:.0f} Hz, not one")
    return cr[0]


def pole_khz(freq, mag_db, f_ref=1e3, drop_db=3.0):
    """(gain at f_ref in dB, the first frequency above f_ref where the gain is drop_db under it, in kHz)."""
    i0 = int(np.argmin(np.abs(freq - f_ref)))
    if abs(freq[i0] / f_ref - 1) > 0.1:
        raise c.MeasureError(f"no point near {f_ref} Hz")
    ref = mag_db[i0]
    for i in range(i0, len(freq) - 1):
        if mag_db[i + 1] <= ref - drop_db:
            x = (mag_db[i] - (ref - drop_db)) / (mag_db[i] - mag_db[i + 1])
            return float(ref), float(freq[i] * (freq[i + 1] / freq[i]) ** x) / 1e3
    raise c.MeasureError(f"the gain does not fall {drop_db} dB below its {f_ref:g} Hz value in the sweep")


def worst(margins):
    """The lowest margin of several loops (the pm_cmfb figure)."""
    if not margins:
        raise c.MeasureError("no loop margin to pick from")
    return min(margins)


def main():
    c.read_log(c.run_dir())
    names = ["frequency"] + [f"{k}_{q}" for k in LOOPS for q in ("db", "ph")] + ["a1_db"]
    w = c.read_table(os.path.join(c.run_dir(), "loops.txt"), names)
    f = w["frequency"]
    fc, pm_main = margin(f, w["main_db"], w["main_ph"], "amp2")
    _, pm1 = margin(f, w["cm1_db"], w["cm1_ph"], "cmfb1")
    _, pm2 = margin(f, w["cm2_db"], w["cm2_ph"], "cmfb2")
    c.emit("pm_amp2_deg", pm_main, "{:.2f}")
    c.emit("fc_main_hz", fc, "{:.1f}")
    c.emit("pm_cmfb1_deg", pm1, "{:.2f}")
    c.emit("pm_cmfb2_deg", pm2, "{:.2f}")
    c.emit("pm_cmfb_deg", worst([pm1, pm2]), "{:.2f}")
    a1, fo1 = pole_khz(f, w["a1_db"])
    c.emit("a1_db", a1, "{:.2f}")
    c.emit("fo1_khz", fo1, "{:.1f}")


if __name__ == "__main__":
    c.main_guard(main)
