#!/usr/bin/env python3
# ======================================================================================================================
# plots.py: kedra's main curves as small PNGs for the README
# ======================================================================================================================
"""kedra's main curves, as small PNGs for the README, from the run folders of a `signoff run` (or `signoff sim`).

    gain_tt.png    OUTP-OUTN of the gain bench at tt_1v20_27c, from power-up to the end of the 100 periods
    spikes_tt.png  one chopping period of the gain bench's output at tt, around the largest chopping-edge spike, with
                   the tone fitted out (the residual that benches/measure/gain.py measures)
    settle_tt.png  per-period mean of RRP-RRN in the settle bench at tt, periods from the release of the held reset,
                   with the 5 % band of the settle row
    loops_tt.png   the pm bench's loop gains (main loop and both CMFB loops) at tt, magnitude and phase

The PNGs are generated files: this script made them, from the run folder it is given.
Usage: python3 scripts/plots.py [--run build/signoff/kedra] [--out doc/plots]
"""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "measure"))
import common as c  # noqa: E402
import gain as gain_measure  # noqa: E402
import settle  # noqa: E402

CORNER = "tt_1v20_27c"


def gain(run, out):
    w = c.read_table(os.path.join(run, "spec", "gain", CORNER, "wave.txt"), ["time", "v(outp)", "v(outn)"])
    fig, ax = plt.subplots(figsize=(6, 2.6), dpi=100)
    ax.plot(w["time"] * 1e3, (w["v(outp)"] - w["v(outn)"]) * 1e3, lw=0.6)
    ax.axvspan(60 * c.T_CH * 1e3, 100 * c.T_CH * 1e3, color="0.9", zorder=0, label="periods 61-100 (measured)")
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("OUTP-OUTN (mV)")
    ax.set_title(f"gain bench, tt, core extracted: 1 mV peak at {c.F_TONE / 1e3:g} kHz in, from power-up", fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "gain_tt.png"))


def spikes(run, out):
    w = c.read_table(os.path.join(run, "spec", "gain", CORNER, "wave.txt"), ["time", "v(outp)", "v(outn)", "v(ph1)"])
    t, vod = c.window(w["time"], w["v(outp)"] - w["v(outn)"], 60 * c.T_CH, 100 * c.T_CH)
    _, ph1 = c.window(w["time"], w["v(ph1)"], 60 * c.T_CH, 100 * c.T_CH)
    mean, _, r = gain_measure.tone_fit(t, vod, c.F_TONE)
    frac, peak, width = gain_measure.spikes(w["time"], w["v(outp)"] - w["v(outn)"], w["v(ph1)"])
    e = gain_measure.edges(t, ph1)
    # the edge with the largest residual in the microsecond after it; one period from 1 us before it
    k = max(range(len(e) - 2), key=lambda i: np.max(np.abs(r[(t >= e[i]) & (t < e[i] + 1e-6)]), initial=0))
    m = (t >= e[k] - 1e-6) & (t <= e[k] - 1e-6 + c.T_CH)
    fig, ax = plt.subplots(figsize=(6, 2.6), dpi=100)
    ax.plot((t[m] - e[k]) * 1e6, (vod[m] - mean) * 1e3, lw=0.8, label="OUTP-OUTN less its mean")
    ax.plot((t[m] - e[k]) * 1e6, r[m] * 1e3, lw=0.8, label="with the 2 kHz tone fitted out")
    for x in e[k:k + 3] - e[k]:
        ax.axvline(x * 1e6, color="0.6", lw=0.5, ls="--")
    ax.set_xlabel("time from a PH1 edge (us)")
    ax.set_ylabel("mV")
    ax.set_title(f"gain bench, tt, 1 mV in: edge spikes, largest {frac:.2f} of the tone, width {width * 1e6:.2g} us",
                 fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "spikes_tt.png"))


def settling(run, out):
    d = os.path.join(run, "spec", "settle", CORNER, "wave.txt")
    w = c.read_table(d, ["time", "v(rrp)", "v(rrn)"])
    means = c.periods(w["time"] - c.RELEASE_S, w["v(rrp)"] - w["v(rrn)"], 1, 100)
    n, ref = settle.settle_period(means)
    m, ref = means * 1e3, ref * 1e3
    fig, ax = plt.subplots(figsize=(6, 2.6), dpi=100)
    ax.plot(np.arange(1, 101), m, ".-", ms=3, lw=0.8)
    ax.axhspan(ref - 0.05 * abs(ref), ref + 0.05 * abs(ref), color="0.85", zorder=0, label="5 % of periods 91-100")
    ax.axvline(60, color="r", lw=0.8, ls="--", label="limit: 60 periods")
    ax.set_xlabel("chopping period after the release of the held reset")
    ax.set_ylabel("RRP-RRN, period mean (mV)")
    ax.set_title(f"settle bench, tt, core extracted: rrl_settle_periods = {n}", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "settle_tt.png"))


def loops(run, out):
    names = ["frequency"] + [f"{k}_{q}" for k in ("main", "cm1", "cm2") for q in ("db", "ph")]
    w = c.read_table(os.path.join(run, "spec", "pm", CORNER, "loops.txt"), names)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for k, lab in (("main", "main loop (amp2)"), ("cm1", "CMFB1"), ("cm2", "CMFB2")):
        a1.semilogx(w["frequency"], w[f"{k}_db"], lw=1, label=lab)
        a2.semilogx(w["frequency"], w[f"{k}_ph"], lw=1)
    a1.axhline(0, color="k", lw=0.5)
    a1.set_ylabel("|T| (dB)")
    a1.legend(fontsize=7)
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    a1.set_title("pm bench, tt, core extracted: loop gains, choppers frozen (Middlebrook double injection)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "loops_tt.png"))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default="build/signoff/kedra")
    ap.add_argument("--out", default="doc/plots")
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    gain(a.run, a.out)
    spikes(a.run, a.out)
    settling(a.run, a.out)
    loops(a.run, a.out)
    print(f"plots: wrote gain_tt.png, spikes_tt.png, settle_tt.png, loops_tt.png in {a.out}")


if __name__ == "__main__":
    c.main_guard(main)
