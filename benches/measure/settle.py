#!/usr/bin/env python3
# ======================================================================================================================
# settle.py: RRL settling, suppression and headroom from the settle bench
# ======================================================================================================================
"""settle bench (power-up with the reset held, the logic released four periods later, at c.RELEASE_S: PRE for four
periods, then RRLP pairs; 0.2 uA between O1P and O1N; wave.txt). Periods count from the release:

rrl_settle_periods = the first chopping period (1-based) from which the per-period mean of RRP-RRN stays within
5 % of its mean over periods 91 to 100. rrl_s = the RRL's measured suppression: O1's differential mean in period 4
(PRE still holds GN and GP, nothing is corrected yet) over its mean in periods 91 to 100. Also printed: the final
RRL correction, rrl_gp_share (GP's differential over GN's at the end), GN's common mode against VGN, GP's
common-mode drift from period 60 to periods 91-100, and k*S, the share of the error that one RRL pulse corrects,
from the decay of the error after its peak (it falls by (1 - kS)^2 a pulse pair), and the V_DS of the stage-1
devices, least over periods 61 to 100: PMOS tail (vdd - PS), PMOS pair (PS - O1), NMOS pair (O1 - TAIL), NMOS tail
(TAIL), in mV (DR12, DR18: headroom from the chopped run, not only from the op).

rrl_cm_settle_periods = the first period from which, in it and every later one, the common mode of each RRL output
pair stays within 50 mV of its centre at every time point: (RRP+RRN)/2 of VGN and (RPP+RPN)/2 of VBP (a pair held
at a rail, with its CM loop at rest in a wrong state, reads past the record: 101). gn_cm_p100_mv = GN's common mode
against VGN, period 100's mean."""
import os

import numpy as np

import common as c

FIRST_PAIR = 5  # 1-based period of the first RRL pulse pair: right after PRE's four periods (DR20)
PAIR_EVERY = 1  # periods between pulse pairs (M)
PRE_LAST = 4    # 1-based last period of PRE: O1's uncorrected differential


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


CM_BAND = 50e-3  # V: an RRL output pair's common mode held this close to its centre (VGN or VBP)


def cm_settle_period(t, pairs, band=CM_BAND, n=100):
    """The first period (1-based) from which, in every later period of the n, every pair's common-mode error stays
    within band at every time point; n + 1 if period n is still out. pairs: (positive side, negative side, centre)
    waveforms, one triple a pair."""
    worst = np.zeros(n)
    for p, m, centre in pairs:
        err = np.abs((p + m) / 2 - centre)
        for k in range(n):
            worst[k] = max(worst[k], float(np.max(c.window(t, err, k * c.T_CH, (k + 1) * c.T_CH)[1])))
    bad = np.where(worst > band)[0]
    return 1 if len(bad) == 0 else int(bad[-1]) + 2


def k_times_s(per_means, ref):
    """Per-pulse correction from the decay of the error after its peak: a least-squares fit of ln|error| over the
    periods from the peak (at or after the first pulse pair) while the error stays above 10 % of the peak. The
    error falls by (1 - kS)^2 a pulse pair, so by (1 - kS)^(2/PAIR_EVERY) a period. The error is taken as its
    envelope, the largest |error| of that period and every later one: after PRE's release the main loop's start-up
    swings the error through zero (a period can sit near the final value between two large ones, step 4's network
    at tt), and only the envelope's decay is the RRL's; on a monotone decay the envelope is the error itself."""
    raw = np.abs(np.asarray(per_means, dtype=float) - ref)
    err = np.maximum.accumulate(raw[::-1])[::-1]
    first = FIRST_PAIR - 2  # the period before the first pair, 0-based
    p0 = first + int(np.argmax(raw[first:]))
    idx = [p0]
    while idx[-1] + 1 < len(err) and err[idx[-1] + 1] >= 0.1 * err[p0]:
        idx.append(idx[-1] + 1)
    if len(idx) < 3 or err[p0] == 0:
        raise c.MeasureError("fewer than three periods of decaying error: k*S undecided")
    slope = np.polyfit(np.array(idx, dtype=float), np.log(err[idx]), 1)[0]
    per_pair = np.exp(slope * PAIR_EVERY)
    if per_pair >= 1 - 1e-6:  # a flat record fits a slope of rounding size, of either sign
        raise c.MeasureError("the error does not decay: k*S undecided")
    return float(1 - np.sqrt(per_pair))


def suppression(o1_means):
    """O1's differential in the last PRE period (uncorrected) over its mean in periods 91..100."""
    if len(o1_means) < 100:
        raise c.MeasureError(f"{len(o1_means)} periods, the figure needs 100")
    final = float(np.mean(o1_means[90:100]))
    if final == 0:
        raise c.MeasureError("O1's final differential is exactly zero: undecided")
    return abs(o1_means[PRE_LAST - 1] / final)


def least_vds_mv(t, nodes):
    """The least V_DS of each stage-1 device over periods 61..100, in mV; nodes holds vdd, ps, tail, o1p, o1n."""
    t0, t1 = 60 * c.T_CH, 100 * c.T_CH
    w = {k: c.window(t, v, t0, t1)[1] for k, v in nodes.items()}
    o1_hi = np.maximum(w["o1p"], w["o1n"])
    o1_lo = np.minimum(w["o1p"], w["o1n"])
    return {"vds_ptail_mv": float(np.min(w["vdd"] - w["ps"])) * 1e3,
            "vds_ppair_mv": float(np.min(w["ps"] - o1_hi)) * 1e3,
            "vds_npair_mv": float(np.min(o1_lo - w["tail"])) * 1e3,
            "vds_ntail_mv": float(np.min(w["tail"])) * 1e3}


def gp_share(gp_means, gn_means):
    """GP's differential over GN's, means of periods 91..100: how much of the correction GP carries at the end
    (second review, case 1: with GP returned to VBP it is about 0.5, with the VBP-centred RRL pair above 1)."""
    if len(gn_means) < 100 or len(gp_means) < 100:
        raise c.MeasureError(f"{min(len(gn_means), len(gp_means))} periods, the figure needs 100")
    gn = float(np.mean(gn_means[90:100]))
    if gn == 0:
        raise c.MeasureError("GN's final differential is exactly zero: undecided")
    return float(np.mean(gp_means[90:100])) / gn


def main():
    w = c.read_table(os.path.join(c.run_dir(), "wave.txt"),
                     ["time", "v(rrp)", "v(rrn)", "v(rpp)", "v(rpn)", "v(vbp)", "v(gnp)", "v(gnn)", "v(gpp)",
                      "v(gpn)", "v(vgn)", "v(o1p)", "v(o1n)", "ps", "tail", "v(vdd)"])
    t = w["time"] - c.RELEASE_S
    corr = c.periods(t, w["v(rrp)"] - w["v(rrn)"], 1, 100)
    n, ref = settle_period(corr)
    c.emit("rrl_settle_periods", n, "{:d}")
    c.emit("rrl_final_mv", ref * 1e3, "{:.4f}")
    c.emit("rrl_s", suppression(c.periods(t, w["v(o1p)"] - w["v(o1n)"], 1, 100)), "{:.2f}")
    c.emit("rrl_gp_share", gp_share(c.periods(t, w["v(gpp)"] - w["v(gpn)"], 1, 100),
                                    c.periods(t, w["v(gnp)"] - w["v(gnn)"], 1, 100)), "{:.3f}")
    gn_cm = c.periods(t, (w["v(gnp)"] + w["v(gnn)"]) / 2 - w["v(vgn)"], 91, 100)
    c.emit("gn_cm_err_mv", float(np.mean(gn_cm)) * 1e3, "{:.3f}")
    c.emit("gn_cm_p100_mv", gn_cm[-1] * 1e3, "{:.3f}")
    c.emit("rrl_cm_settle_periods", cm_settle_period(t, [(w["v(rrp)"], w["v(rrn)"], w["v(vgn)"]),
                                                         (w["v(rpp)"], w["v(rpn)"], w["v(vbp)"])]), "{:d}")
    gp_cm = c.periods(t, (w["v(gpp)"] + w["v(gpn)"]) / 2, 60, 100)
    c.emit("gp_drift_mv", (float(np.mean(gp_cm[31:])) - gp_cm[0]) * 1e3, "{:.3f}")
    c.emit("k_s", k_times_s(corr, ref), "{:.3f}")
    vds = least_vds_mv(t, {"vdd": w["v(vdd)"], "ps": w["ps"], "tail": w["tail"], "o1p": w["v(o1p)"],
                           "o1n": w["v(o1n)"]})
    for name, v in vds.items():
        c.emit(name, v, "{:.1f}")


if __name__ == "__main__":
    c.main_guard(main)
