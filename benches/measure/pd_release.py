#!/usr/bin/env python3
# ======================================================================================================================
# pd_release.py: the start after PD's release against the start from power-up (benches/pd_release.sp, outside CI)
# ======================================================================================================================
"""pd_release deck: power-up at 0, PD high 0.5 to 1.0 ms, released at 1.0 ms (T_REL), 100 periods after it
(release.txt). Figures:
  gain_release_db  20 log10(out/in) at the tone over periods 61 to 100 after the release (2.5 to 3.5 ms), as the gain
                   bench takes it over periods 61 to 100 after power-up (1 mV peak in);
  start_rms_mv, start_max_mv  the rms and largest |OUTP-OUTN after the release - OUTP-OUTN after power-up| over the
                   first 20 periods of each start (0 to 0.5 ms against 1.0 to 1.5 ms; the tone has the same phase at
                   both starts), and start_sig_mv the rms of OUTP-OUTN after power-up over the same span;
  cm_rms_mv        the same comparison for the output common mode (OUTP+OUTN)/2;
  idd_pd_na        the amplifier's supply current over 0.6 to 1.0 ms (PD high);
  idd_run_ua       the same over periods 61 to 100 after the release;
  rrl_cm_settle_release_periods  the first period after the release from which both RRL output pairs hold their common
                   modes within 50 mV of VGN and VBP (settle.py's rrl_cm_settle_periods; 101 if period 100 is out).
With --plot FILE, a PNG: OUTP-OUTN over the run with PD shaded, and the two starts overlaid (--corner names the corner
in its title)."""
import argparse
import math
import os

import numpy as np

import common as c
import settle

T_PD, T_REL = 0.5e-3, 1.0e-3
VIN_PEAK = 1e-3
COLUMNS = ["time", "v(outp)", "v(outn)", "i(vma)", "v(pd)", "v(xdut.rrp)", "v(xdut.rrn)", "v(xdut.rpp)", "v(xdut.rpn)",
           "v(xdut.vgn)", "v(xdut.vbp)"]


def starts(t, vod, span=20 * c.T_CH, npts=20001):
    """(rms diff, max diff, rms signal) between the first `span` after power-up and the first `span` after the
    release, on a common uniform grid."""
    if t[-1] < T_REL + span:
        raise c.MeasureError("the record ends before the release's first periods")
    g = np.linspace(0, span, npts)
    a = np.interp(g, t, vod)
    b = np.interp(g + T_REL, t, vod)
    d = b - a
    return float(np.sqrt(np.mean(d * d))), float(np.max(np.abs(d))), float(np.sqrt(np.mean(a * a)))


def figures(w):
    t, vod = w["time"], w["v(outp)"] - w["v(outn)"]
    cm = (w["v(outp)"] + w["v(outn)"]) / 2
    t0, t1 = T_REL + 60 * c.T_CH, T_REL + 100 * c.T_CH
    amp = c.tone(t, vod, c.F_TONE, t0, t1)
    if amp <= 0:
        raise c.MeasureError("no output at the tone after the release")
    rms, mx, sig = starts(t, vod)
    cm_rms, _, _ = starts(t, cm)
    return {"gain_release_db": 20 * math.log10(amp / VIN_PEAK), "start_rms_mv": rms * 1e3, "start_max_mv": mx * 1e3,
            "start_sig_mv": sig * 1e3, "cm_rms_mv": cm_rms * 1e3,
            "idd_pd_na": c.mean(*c.window(t, w["i(vma)"], T_PD + 0.1e-3, T_REL)) * 1e9,
            "idd_run_ua": c.mean(*c.window(t, w["i(vma)"], t0, t1)) * 1e6,
            "rrl_cm_settle_release_periods": settle.cm_settle_period(
                t - T_REL, [(w["v(xdut.rrp)"], w["v(xdut.rrn)"], w["v(xdut.vgn)"]),
                            (w["v(xdut.rpp)"], w["v(xdut.rpn)"], w["v(xdut.vbp)"])])}


def plot(w, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, vod = w["time"], w["v(outp)"] - w["v(outn)"]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(9, 6))
    a1.plot(t * 1e3, vod * 1e3, lw=0.6)
    a1.axvspan(T_PD * 1e3, T_REL * 1e3, color="0.85", label="PD high")
    a1.set_xlabel("time (ms)")
    a1.set_ylabel("OUTP-OUTN (mV)")
    a1.set_title(f"power-up, PD 0.5 to 1.0 ms, release ({corner}, 1 mV peak at 2 kHz in)")
    a1.legend(loc="upper right")
    span = 20 * c.T_CH
    m1 = t <= span
    m2 = (t >= T_REL) & (t <= T_REL + span)
    a2.plot(t[m1] * 1e6, vod[m1] * 1e3, lw=0.8, label="after power-up")
    a2.plot((t[m2] - T_REL) * 1e6, vod[m2] * 1e3, lw=0.8, ls="--", label="after the release")
    a2.set_xlabel("time from the start (us)")
    a2.set_ylabel("OUTP-OUTN (mV)")
    a2.legend(loc="upper right")
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--plot")
    ap.add_argument("--corner", default="tt_1v20_27c")
    args = ap.parse_args()
    w = c.read_table(os.path.join(c.run_dir(), "release.txt"), COLUMNS)
    for name, v in figures(w).items():
        c.emit(name, v, "{:.4g}")
    if args.plot:
        plot(w, args.plot, args.corner)


if __name__ == "__main__":
    c.main_guard(main)
