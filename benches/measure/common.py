# ======================================================================================================================
# common.py: shared reading and signal helpers of the measurement scripts
# ======================================================================================================================
"""Shared reading and signal helpers of kedra's measurement scripts (benches/measure/*.py).

Every script reads what its deck wrote with ngspice's wrdata (wr_singlescale, wr_vecnames) in the run folder
($SIGNOFF_DIR), prints its figures as `name = number`, and exits non-zero when an input is missing or unreadable:
a check that can't run fails.
"""
import math
import os
import sys

import numpy as np

F_CH = 40e3          # chopping frequency, Hz (T = 25 us)
T_CH = 1.0 / F_CH    # chopping period, s
F_TONE = F_CH / 20   # gain and PSRR tone, Hz
GAIN = 100.0         # nominal closed-loop gain, for input referral
RELEASE_S = 100e-6   # s: the chop and settle decks' trel, the release of the reset held through power-up; their
                     # periods count from it


class MeasureError(Exception):
    """An input is missing, short or unreadable: the figure cannot be measured."""


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set: run this script as a bench's post =")
    return d


def read_table(path, need):
    """Columns of a wrdata file by name. `need` lists the names that must be there (case-insensitive)."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing (did the simulation run?)")
    with open(path) as f:
        header = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise MeasureError(f"{path}: unreadable ({e})") from e
    if data.size == 0 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(header)} names")
    cols = {h.lower(): data[:, i] for i, h in enumerate(header)}
    missing = [n for n in need if n.lower() not in cols]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return cols


def window(t, x, t0, t1):
    """The part of a waveform in [t0, t1]; fails unless the record covers the whole window."""
    tol = 1e-3 * (t1 - t0)  # ngspice's first stored point may sit a step after 0
    if len(t) < 2 or t[0] > t0 + tol or t[-1] < t1 - tol:
        raise MeasureError(f"record spans {t[0]:.6g} to {t[-1]:.6g} s, the window is {t0:.6g} to {t1:.6g} s")
    m = (t >= t0) & (t <= t1)
    return t[m], x[m]


def mean(t, x):
    """Time average by the trapezoid rule (ngspice's time points are not uniform)."""
    return float(np.trapezoid(x, t) / (t[-1] - t[0]))


def tone(t, x, f, t0, t1, npts=40000):
    """Amplitude (peak) of the component at f over [t0, t1], a whole number of periods of f: single-bin DFT of
    the waveform resampled on a uniform grid."""
    cycles = (t1 - t0) * f
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"window {t0}..{t1} s is not a whole number of periods of {f} Hz")
    tw, xw = window(t, x, t0, t1)
    grid = t0 + (t1 - t0) * np.arange(npts) / npts
    xs = np.interp(grid, tw, xw)
    return float(2.0 * abs(np.sum(xs * np.exp(-2j * math.pi * f * grid))) / npts)


def periods(t, x, first, last):
    """Per-period means of x for chopping periods first..last (1-based, period k spans (k-1)T to kT)."""
    return np.array([mean(*window(t, x, (k - 1) * T_CH, k * T_CH)) for k in range(first, last + 1)])


def check_true_op(log_text):
    """Fails if ngspice fell back to a transient operating point, or finished no analysis."""
    low = log_text.lower()
    if "transient op" in low or "transient operating point" in low:
        raise MeasureError("ngspice fell back to a transient operating point")
    if "no. of data rows" not in low:
        raise MeasureError("the log shows no finished analysis")


def read_log(run_dir_path):
    """The deck's ngspice log, checked for a true operating point."""
    log = os.path.join(run_dir_path, "run.log")
    if not os.path.exists(log):
        raise MeasureError(f"{log}: missing")
    text = open(log, errors="replace").read()
    check_true_op(text)
    return text


def emit(name, value, fmt="{:.6g}"):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number ({value})")
    print(f"{name} = " + fmt.format(value))


def main_guard(fn):
    """Run a script's main; a MeasureError becomes a clear message and exit status 1."""
    try:
        fn()
    except MeasureError as e:
        print(f"measure error: {e}", file=sys.stderr)
        print(f"measure error: {e}")
        sys.exit(1)
