#!/usr/bin/env python3
# ======================================================================================================================
# measure.py: the model bench's FFT, THD and gain figures
# ======================================================================================================================
"""Figures of the model bench (model/run.py) and of its long runs (model/long.py), from the records they write:

- gain at the tone: benches/measure/common.py's single-bin DFT over periods 61 to 100 of a 100-period record, the same
  code as the transistors' gain bench (benches/measure/gain.py), applied to the model's record and the transistors';
- THD: a coherent FFT of an N-point record holding a whole number M of tone periods (M odd, so no harmonic folds onto
  another below N/2); THD = 20 log10(fundamental / RSS of harmonics 2..N_HARM), a positive figure in dB;
- gain_err_db = |model - transistors|; worst-case picks over several runs.

Every reader fails (MeasureError, exit 1) on a missing, short or garbled record: a check that can't run fails.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "measure"))
import common as c  # noqa: E402  (the benches' shared readers: read_table, tone, MeasureError)
import gain as bench_gain  # noqa: E402  (the gain bench's measurement)

MeasureError = c.MeasureError

# ---- settings --------------------------------------------------------------------------------------------------------
F_THD   = 54.0      # Hz: the THD tone (the specification)
N_FFT   = 2048      # points of a THD record (the specification)
M_CYC   = 27        # tone periods in a record: 0.5 s at 54 Hz, 20000 chopping periods
N_HARM  = 10        # harmonics 2..N_HARM in the THD sum
FS_OUT  = 0.4       # V: full scale, peak differential at the output (each output vdd/2 +- 0.2 V, the swing that
                    # CH3's comment in ip/kedra_core.spice states)
GAIN    = 100.0     # nominal closed-loop gain (C_S/C_F)
FS_IN   = FS_OUT / GAIN   # V: full scale at the input, 4 mV peak differential
V_GAIN  = 1e-3      # V: the gain tone's input, peak differential (benches/gain.sp)


# ---- gain at the tone ------------------------------------------------------------------------------------------------
def gain_db(t, vod, vin_peak=V_GAIN):
    """20 log10(output at the gain tone / input), over chopping periods 61 to 100: the gain bench's own measurement
    (benches/measure/gain.py), so that the model and the transistors are read alike."""
    return bench_gain.gain_db(t, vod, vin_peak)


def read_wave(path, tname, vnames):
    """(time, differential output) of a record: vnames is one column (the difference) or two (P and N)."""
    w = c.read_table(path, [tname] + list(vnames))
    if len(vnames) == 2:
        return w[tname], w[vnames[0]] - w[vnames[1]]
    return w[tname], w[vnames[0]]


def gain_err_db(model_db, tr_db):
    for name, v in (("model gain", model_db), ("transistor gain", tr_db)):
        if v is None or not math.isfinite(v):
            raise MeasureError(f"{name} is not a number ({v})")
    return abs(model_db - tr_db)


# ---- THD -------------------------------------------------------------------------------------------------------------
def harmonic_bins(n, m, n_harm):
    """FFT bins of harmonics 1..n_harm of a tone with m periods in n points, folded into 0..n/2; fails if one lands on
    DC, on Nyquist or on another's bin (the record then cannot separate them)."""
    bins = []
    for h in range(1, n_harm + 1):
        b = (h * m) % n
        b = n - b if b > n // 2 else b
        if b in (0, n // 2) or b in bins:
            raise MeasureError(f"harmonic {h} of {m} periods in {n} points folds onto bin {b}")
        bins.append(b)
    return bins


def spectrum(x):
    """Peak amplitude of each FFT bin of a real record (no window: the record is coherent)."""
    x = np.asarray(x, dtype=float)
    a = np.abs(np.fft.rfft(x)) * 2.0 / len(x)
    a[0] /= 2.0
    return a


def thd_db(x, m=M_CYC, n_harm=N_HARM, n=N_FFT):
    """THD of a coherent record x (n points, m tone periods) as a positive figure in dB."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) != n:
        raise MeasureError(f"THD record has {x.size} points, not {n}")
    if not np.all(np.isfinite(x)):
        raise MeasureError("THD record holds nan or inf")
    a = spectrum(x - np.mean(x))
    bins = harmonic_bins(n, m, n_harm)
    fund = a[bins[0]]
    if not fund > 0 or fund < 0.5 * np.max(a[1:]):
        raise MeasureError(f"the tone (bin {bins[0]}) is not the record's largest component")
    rss = math.sqrt(float(np.sum(a[bins[1:]] ** 2)))
    if rss == 0.0:
        raise MeasureError("no harmonic content at all: the record is not a simulated waveform")
    return 20.0 * math.log10(fund / rss)


def tone_amp(x, m=M_CYC, n=N_FFT):
    """Peak amplitude of the tone in a coherent record."""
    x = np.asarray(x, dtype=float)
    if len(x) != n:
        raise MeasureError(f"record has {len(x)} points, not {n}")
    return float(spectrum(x)[m % n])


def read_thd_record(path, n=N_FFT):
    """The sample column of a THD record written by model/tb_kedra.sv (n, time, vod); fails unless it holds n
    consecutive samples at a constant step."""
    w = c.read_table(path, ["n", "time", "vod"])
    if len(w["n"]) != n or not np.array_equal(w["n"], np.arange(n)):
        raise MeasureError(f"{path}: {len(w['n'])} samples, not 0..{n - 1}")
    dt = np.diff(w["time"])
    if np.max(np.abs(dt - dt[0])) > 1e-6 * dt[0]:
        raise MeasureError(f"{path}: the samples are not evenly spaced")
    return w["vod"]


# ---- worst-case picks ------------------------------------------------------------------------------------------------
def worst_thd(values):
    """The lowest THD figure (dB, positive: lower is worse) of several runs."""
    v = [float(x) for x in values]
    if not v or not all(math.isfinite(x) for x in v):
        raise MeasureError("no THD figure to pick from")
    return min(v)


def worst_err(values):
    """The largest gain error of several runs."""
    v = [float(x) for x in values]
    if not v or not all(math.isfinite(x) for x in v):
        raise MeasureError("no gain error to pick from")
    return max(v)
