#!/usr/bin/env python3
# ======================================================================================================================
# long.py: the model's long runs for the datasheet
# ======================================================================================================================
"""The model's runs that are too long for CI (make model-long), at one corner, from the fit that the model bench
wrote there (make model CORNER=...: build/signoff/kedra.sim.model/spec/model/CORNER/kedra_fit.svh) or, at
tt_1v20_27c with no fit given, from kedra.sv's own defaults:

- linearity: the 54 Hz tone at eight input amplitudes from 1/16 to 3/2 of full scale (4 mV peak differential in,
  0.4 V out): gain at the tone and THD of each 2048-point record, and the worst THD up to full scale;
- spectrum: 8192 points over 2 s (108 tone periods) at full scale: THD, the largest spur that is not a harmonic and
  the median bin, in dB under the tone;
- RRL settling: the settle bench's stimulus on the model (an offset at stage 1's input equal to its 0.2 uA between
  O1P and O1N), figures as benches/measure/settle.py takes them (rrl_settle_periods, k*S, rrl_s).

Writes a markdown table to the output file (default doc/model_long_CORNER.md) and prints it. Two Icarus runs at a
time; fixed inputs, no randomness. Fails (exit 1) if a run or a record fails.
"""
import argparse
import math
import os
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
import measure as m  # noqa: E402
import run  # noqa: E402
import settle  # noqa: E402

# ---- settings --------------------------------------------------------------------------------------------------------
SCALES   = [1 / 16, 1 / 8, 1 / 4, 1 / 2, 3 / 4, 1.0, 5 / 4, 3 / 2]  # input amplitude over full scale
N_LONG   = 8192        # points of the long spectrum
M_LONG   = 108         # tone periods in it: 2 s at 54 Hz (harmonics 2..10 land on distinct bins)
I_SETTLE = 0.2e-6      # A between O1P and O1N in the settle bench (benches/settle.sp)
JOBS     = 2           # Icarus runs at a time


def fit_param(path, name):
    for ln in open(path):
        f = ln.split("=")
        if len(f) == 2 and f[0].strip() == name:
            return float(f[1].strip().rstrip(";"))
    raise m.MeasureError(f"{path}: no {name}")


def start(work, out, **args):
    plus = [f"+{k}={v}" for k, v in args.items()] + [f"+out={out}"]
    log = open(os.path.join(work, out + ".log"), "w")
    return subprocess.Popen(["vvp", "-n", os.path.join(work, "model.vvp")] + plus, cwd=work, stdout=log,
                            stderr=subprocess.STDOUT)


def finish(work, out, proc):
    rc = proc.wait()
    log = open(os.path.join(work, out + ".log")).read()
    if rc != 0 or "tb_kedra: done" not in log:
        raise m.MeasureError(f"model run {out} failed:\n{log[-2000:]}")
    return os.path.join(work, out)


def run_all(work, jobs):
    """Runs (name, args) jobs, JOBS at a time; returns {name: record path}."""
    done, active, queue = {}, [], list(jobs)
    while queue or active:
        while queue and len(active) < JOBS:
            name, args = queue.pop(0)
            active.append((name, start(work, name, **args)))
        name, proc = active.pop(0)
        done[name] = finish(work, name, proc)
    return done


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt_1v20_27c")
    ap.add_argument("--fit", help="kedra_fit.svh written by the model bench at that corner")
    ap.add_argument("--out", help="markdown file (default doc/model_long_CORNER.md)")
    a = ap.parse_args()
    out = a.out or os.path.join(ROOT, "doc", f"model_long_{a.corner}.md")
    work = os.path.join(ROOT, "build", "model_long", a.corner)
    os.makedirs(work, exist_ok=True)
    if a.fit:
        if not os.path.exists(a.fit):
            raise m.MeasureError(f"{a.fit}: missing (run make model CORNER={a.corner} first)")
        shutil.copy(a.fit, os.path.join(work, "kedra_fit.svh"))
        run.model_compile(work, work)
        gm = fit_param(a.fit, "GM")
        source = f"the fit at {a.corner} ({os.path.relpath(a.fit, ROOT)})"
    elif a.corner == "tt_1v20_27c":
        run.model_compile(work, None)
        gm = fit_param(os.path.join(HERE, "kedra.sv"), "GM")  # its default, the same assignment form
        source = "kedra.sv's defaults (tt_1v20_27c)"
    else:
        raise m.MeasureError(f"no fit given for {a.corner}; kedra.sv's defaults are tt_1v20_27c's")
    dt = {"kedra_dt_ns": run.DT_THD}
    jobs = [(f"lin_{i}.txt", dict(mode="thd", amp=m.FS_IN * s, freq=m.F_THD, npts=m.N_FFT, ncyc=m.M_CYC,
                                  settle=run.SETTLE_P, **dt)) for i, s in enumerate(SCALES)]
    jobs.append(("spectrum.txt", dict(mode="thd", amp=m.FS_IN, freq=m.F_THD, npts=N_LONG, ncyc=M_LONG,
                                      settle=run.SETTLE_P, **dt)))
    # the settle bench's 0.2 uA from O1P to O1N is -0.4 uA of differential current into O1: VOS1 = 0.4 uA / GM
    jobs.append(("settle.txt", dict(mode="settle", kedra_vos1=2 * I_SETTLE / gm)))
    rec = run_all(work, jobs)

    lines = [f"# kedra model: long runs at {a.corner}", "",
             f"Made by `model/long.py` (`make model-long CORNER={a.corner}`) from {source}. Full scale: 0.4 V peak "
             "differential at the output (each output vdd/2 +- 0.2 V), 4 mV peak differential at the input. THD: "
             f"harmonics 2 to {m.N_HARM}, coherent records, each sample the mean over one chopping period.", "",
             "## Linearity at 54 Hz (2048 points, 27 periods)", "",
             "| input, mV peak | of full scale | output, V peak | gain, dB | THD, dB |", "|---|---|---|---|---|"]
    thd_fs = []
    for i, s in enumerate(SCALES):
        x = m.read_thd_record(rec[f"lin_{i}.txt"])
        amp_in = m.FS_IN * s
        amp_out = m.tone_amp(x)
        thd = m.thd_db(x)
        if s <= 1.0:
            thd_fs.append(thd)
        lines.append(f"| {amp_in * 1e3:.3f} | {s:.4g} | {amp_out:.4f} | {20 * math.log10(amp_out / amp_in):.4f} | "
                     f"{thd:.2f} |")
    worst = m.worst_thd(thd_fs)
    lines += ["", f"Worst THD up to full scale: {worst:.2f} dB.", "",
              f"## Spectrum at full scale ({N_LONG} points, {M_LONG} periods, 2 s)", ""]
    x = m.read_thd_record(rec["spectrum.txt"], N_LONG)
    spec = m.spectrum(x - np.mean(x))
    bins = m.harmonic_bins(N_LONG, M_LONG, m.N_HARM)
    fund = spec[bins[0]]
    other = np.delete(spec, [0] + bins)
    lines += ["| figure | dB under the tone |", "|---|---|",
              f"| THD | {m.thd_db(x, M_LONG, m.N_HARM, N_LONG):.2f} |"]
    for h in range(2, 6):
        lines.append(f"| harmonic {h} | {20 * math.log10(fund / spec[bins[h - 1]]):.2f} |")
    lines += [f"| largest other bin | {20 * math.log10(fund / np.max(other)):.2f} |",
              f"| median bin | {20 * math.log10(fund / np.median(other)):.2f} |", "",
              "## RRL settling (the settle bench's 0.2 uA between O1P and O1N)", ""]
    w = m.c.read_table(rec["settle.txt"], ["period", "rr", "o1", "gn", "gp"])
    per, ref = settle.settle_period(w["rr"])
    lines += ["| figure | model |", "|---|---|",
              f"| rrl_settle_periods | {per} |",
              f"| k_s (per pulse) | {settle.k_times_s(w['rr'], ref):.3f} |",
              f"| rrl_s | {settle.suppression(w['o1']):.1f} |",
              f"| rrl_gp_share | {np.mean(w['gp'][90:100]) / np.mean(w['gn'][90:100]):.3f} |"]
    text = "\n".join(lines) + "\n"
    with open(out, "w") as f:
        f.write(text)
    print(text)
    print(f"written to {os.path.relpath(out, ROOT)}")


if __name__ == "__main__":
    m.c.main_guard(main)
