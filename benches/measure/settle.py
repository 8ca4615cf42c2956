#!/usr/bin/env python3
"""settle bench (power-up, PRE for two periods, 0.2 uA between O1P and O1N; wave.txt):

rrl_settle_periods = the first chopping period (1-based) from which the per-period mean of RRP-RRN stays within
5 % of its mean over periods 91 to 100. rrl_s = the RRL's measured suppression: O1's differential mean in period 2
(PRE still holds GN and GP, nothing is corrected yet) over its mean in periods 91 to 100. Also printed: the final
RRL correction, GN's common mode against VGN, GP's common-mode drift from period 60 to periods 91-100, and k*S,
the share of the error that one RRL pulse corrects, from the first pulse pairs (the error falls by (1 - kS)^2 a
pair)."""
import math
import os

import numpy as np

import common as c

FIRST_PAIR = 3  # 1-based period of the first RRL pulse pair (period 2 when counted from 0): right after PRE
PAIR_EVERY = 1  # periods between pulse pairs (M)


def settle_period(per_means, tol=0.05):
    """per_means[k] is period k+1's mean; the reference is the mean of periods 91..100."""
    if len(per_means) < 100:
        raise c.MeasureError(f"{len(per_means)} periods, the figure needs 100")
    ref = float(np.mean(per_means[90:100]))
    if ref == 0:
        raise c.MeasureError("the final RRL correction is exactly zero: undecided")
    ok = np.abs(per_means - ref) <= tol * abs(ref)
    bad = np.where(~ok)[0]
    return (1 if len(bad) == 0 else int(bad[-1]) + 2), ref


def k_times_s(per_means, ref, pairs=3):
    """Per-pulse correction from the errors after successive pulse pairs (periods just before each next pair)."""
    errs = []
    for n in range(pairs + 1):
        p = FIRST_PAIR + n * PAIR_EVERY + PAIR_EVERY - 1  # last period before the next pair (1-based)
        errs.append(per_means[p - 1] - ref)
    before = per_means[FIRST_PAIR - 2] - ref  # the period before the first pair
    seq = [before] + errs
    ks = []
    for a, b in zip(seq[:-1], seq[1:]):
        if a == 0:
            continue
        r = b / a
        ks.append(1 - math.sqrt(r) if r >= 0 else 1 + math.sqrt(-r))
    if not ks:
        raise c.MeasureError("no pulse pair with a nonzero error: k*S undecided")
    return float(np.median(ks))


def suppression(o1_means):
    """O1's differential in period 2 (uncorrected) over its mean in periods 91..100."""
    if len(o1_means) < 100:
        raise c.MeasureError(f"{len(o1_means)} periods, the figure needs 100")
    final = float(np.mean(o1_means[90:100]))
    if final == 0:
        raise c.MeasureError("O1's final differential is exactly zero: undecided")
    return abs(o1_means[1] / final)


def main():
    w = c.read_table(os.path.join(c.run_dir(), "wave.txt"),
                     ["time", "v(rrp)", "v(rrn)", "v(gnp)", "v(gnn)", "v(gpp)", "v(gpn)", "v(vgn)", "v(o1p)",
                      "v(o1n)"])
    t = w["time"]
    corr = c.periods(t, w["v(rrp)"] - w["v(rrn)"], 1, 100)
    n, ref = settle_period(corr)
    c.emit("rrl_settle_periods", n, "{:d}")
    c.emit("rrl_final_mv", ref * 1e3, "{:.4f}")
    c.emit("rrl_s", suppression(c.periods(t, w["v(o1p)"] - w["v(o1n)"], 1, 100)), "{:.2f}")
    gn_cm = c.periods(t, (w["v(gnp)"] + w["v(gnn)"]) / 2 - w["v(vgn)"], 91, 100)
    c.emit("gn_cm_err_mv", float(np.mean(gn_cm)) * 1e3, "{:.3f}")
    gp_cm = c.periods(t, (w["v(gpp)"] + w["v(gpn)"]) / 2, 60, 100)
    c.emit("gp_drift_mv", (float(np.mean(gp_cm[31:])) - gp_cm[0]) * 1e3, "{:.3f}")
    c.emit("k_s", k_times_s(corr, ref), "{:.3f}")


if __name__ == "__main__":
    c.main_guard(main)
