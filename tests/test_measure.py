"""pytest cases of kedra's measurement scripts (benches/measure/): for each, a known-answer signal, worst-case
picks tested in both orders, and a missing input that must fail. The signals are made here, not simulated."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import chop
import common
import gain
import noise
import pm
import psrr
import settle

HERE = os.path.dirname(__file__)
MEASURE = os.path.join(HERE, "..", "benches", "measure")
T = common.T_CH


def record(fn, t_end=100 * T, n=200001):
    t = np.linspace(0, t_end, n)
    return t, fn(t)


def write_wave(path, t, cols):
    names = ["time"] + list(cols)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for i in range(len(t)):
            f.write(" ".join(f"{x:.12e}" for x in [t[i]] + [cols[k][i] for k in cols]) + "\n")


def run_script(name, run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, os.path.join(MEASURE, name)], env=env, capture_output=True, text=True)


# ---- gain ----
def test_gain_known_answer():
    # 100 mV peak at the tone for a 1 mV input: 40 dB; a 20 kHz ripple and an offset must not count
    t, v = record(lambda t: 0.1 * np.sin(2 * math.pi * 1e3 * t) + 0.01 * np.sign(np.sin(2 * math.pi * 2e4 * t)) + 0.003)
    assert gain.gain_db(t, v) == pytest.approx(40.0, abs=0.01)


def test_gain_short_record_fails():
    t, v = record(lambda t: 0.1 * np.sin(2 * math.pi * 1e3 * t), t_end=80 * T)
    with pytest.raises(common.MeasureError):
        gain.gain_db(t, v)


def test_gain_missing_input_fails(tmp_path):
    r = run_script("gain.py", tmp_path)
    assert r.returncode != 0 and "missing" in r.stdout


def test_gain_missing_column_fails(tmp_path):
    t = np.linspace(0, 100 * T, 1001)
    write_wave(tmp_path / "wave.txt", t, {"v(outp)": np.zeros_like(t)})
    r = run_script("gain.py", tmp_path)
    assert r.returncode != 0 and "no column" in r.stdout


def test_gain_script_end_to_end(tmp_path):
    t = np.linspace(0, 100 * T, 20001)
    s = 0.05 * np.sin(2 * math.pi * 1e3 * t)
    write_wave(tmp_path / "wave.txt", t, {"v(outp)": 0.6 + s, "v(outn)": 0.6 - s})
    r = run_script("gain.py", tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "gain_db = 40.0000" in r.stdout


# ---- chop ----
def test_chop_known_answer():
    # output: +0.5 mV mean (5 uV in), a 20 kHz triangle of 2 mV peak (20 uV in)
    tri = lambda t: 2e-3 * (2 * np.abs(2 * ((t * 2e4) % 1) - 1) - 1)
    t, v = record(lambda t: 0.5e-3 + tri(t))
    off, rip = chop.offset_ripple_uv(t, v)
    assert off == pytest.approx(5.0, abs=0.01)
    assert rip == pytest.approx(20.0, abs=0.01)


def test_chop_offset_sign_is_absolute():
    t, v = record(lambda t: -0.5e-3 + 0 * t)
    off, _ = chop.offset_ripple_uv(t, v)
    assert off == pytest.approx(5.0, abs=1e-6)


def test_chop_ignores_settling_before_period_61():
    t, v = record(lambda t: np.where(t < 60 * T, 0.3, 0.0))
    off, rip = chop.offset_ripple_uv(t, v)
    assert off == pytest.approx(0.0, abs=1e-9) and rip == pytest.approx(0.0, abs=1e-9)


def test_chop_missing_input_fails(tmp_path):
    assert run_script("chop.py", tmp_path).returncode != 0


# ---- psrr ----
def test_psrr_known_answer():
    # 0.63 mV at the tone for 20 mV on the supply: 70 dB; a ripple at f_CH must not count
    t, v = record(lambda t: 0.2e-3 * 10 ** (-0.0) * 0 + 2.0 / 10 ** (70 / 20) * np.sin(2 * math.pi * 1e3 * t)
                  + 1e-3 * np.sin(2 * math.pi * 2e4 * t))
    db, out, floor = psrr.psrr(t, v)
    assert db == pytest.approx(70.0, abs=0.01)
    assert floor < 1e-9


def test_psrr_zero_output_is_no_pass():
    t, v = record(lambda t: 0 * t)
    with pytest.raises(common.MeasureError):
        psrr.psrr(t, v)


def test_psrr_missing_input_fails(tmp_path):
    assert run_script("psrr.py", tmp_path).returncode != 0


# ---- settle ----
def settle_means(final, first_bad):
    m = np.full(100, final)
    m[:first_bad - 1] = final * 3
    return m


def test_settle_known_answer():
    n, ref = settle.settle_period(settle_means(1e-3, 23))
    assert n == 23 and ref == pytest.approx(1e-3)


def test_settle_picks_the_last_excursion_in_either_order():
    # an early miss and a late one: the figure is the period after the later, whichever comes first in the list
    m = np.full(100, 1e-3)
    m[5] = 2e-3
    m[40] = 1.2e-3
    assert settle.settle_period(m)[0] == 42
    m2 = np.full(100, 1e-3)
    m2[40] = 2e-3
    m2[5] = 1.2e-3
    assert settle.settle_period(m2)[0] == 42


def test_settle_k_s_known_answer():
    # error falls by (1 - 0.3)^2 a pulse pair, constant between pairs
    ref = 1e-3
    m = np.full(100, ref)
    e = 5e-3
    for p in range(1, 101):
        if p >= settle.FIRST_PAIR and (p - settle.FIRST_PAIR) % settle.PAIR_EVERY == 0:
            e *= 0.7 ** 2
        m[p - 1] = ref + e
    assert settle.k_times_s(m, ref) == pytest.approx(0.3, abs=1e-6)


def test_settle_suppression_known_answer():
    m = np.full(100, 2e-3)
    m[1] = -60e-3  # period 2: uncorrected; the sign does not count
    assert settle.suppression(m) == pytest.approx(30.0)


def test_settle_k_s_ignores_the_start_up_rise():
    # the error first grows while the loops start (periods 1-6), then decays by 0.86 a period (kS = 0.0726)
    ref = -4e-3
    m = np.full(100, ref)
    e = np.concatenate([np.linspace(5e-3, 30e-3, 6), 30e-3 * 0.86 ** np.arange(1, 95)])
    m += -e
    assert settle.k_times_s(m, ref) == pytest.approx(1 - math.sqrt(0.86), abs=1e-3)


def test_settle_k_s_without_decay_fails():
    with pytest.raises(common.MeasureError):
        settle.k_times_s(np.full(100, 1e-3), 0.0)


def test_settle_gp_share_known_answer():
    gn = np.full(100, -2e-3)
    gp = np.full(100, -3e-3)
    gp[:90] = 0.0  # only periods 91..100 count
    assert settle.gp_share(gp, gn) == pytest.approx(1.5)


def test_settle_short_record_fails():
    with pytest.raises(common.MeasureError):
        settle.settle_period(np.ones(60))


def test_settle_missing_input_fails(tmp_path):
    assert run_script("settle.py", tmp_path).returncode != 0


# ---- noise ----
def test_noise_known_answer():
    f = np.linspace(19e3, 21e3, 21)
    d = np.where(np.arange(21) % 2 == 0, 20e-9, 10e-9)  # rms of 11 x 20 and 10 x 10 nV
    assert noise.vn_rms_nv(f, d) == pytest.approx(math.sqrt((11 * 400 + 10 * 100) / 21), rel=1e-9)


def test_noise_wrong_point_count_fails():
    f = np.linspace(19e3, 21e3, 11)
    with pytest.raises(common.MeasureError):
        noise.vn_rms_nv(f, np.full(11, 1e-8))


def test_noise_transient_op_fails():
    with pytest.raises(common.MeasureError):
        common.check_true_op("Note: Transient op started\nNo. of Data Rows : 21\n")
    common.check_true_op("Note: Starting source stepping\nNo. of Data Rows : 21\n")


def test_noise_missing_input_fails(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 21\n")
    r = run_script("noise.py", tmp_path)
    assert r.returncode != 0 and "missing" in r.stdout


# ---- pm ----
def loop(f, fc, pm_deg, extra_pole=None):
    """An integrator crossing at fc with the given margin (a constant phase lag added)."""
    mag = 20 * np.log10(fc / f)
    ph = np.full_like(f, -180.0 + pm_deg)
    return mag, ph


def test_pm_known_answer():
    f = np.logspace(1, 7, 241)
    mag, ph = loop(f, 7.5e3, 65.0)
    fc, m = pm.margin(f, mag, ph, "t")
    assert fc == pytest.approx(7.5e3, rel=1e-3) and m == pytest.approx(65.0, abs=1e-6)


def test_pm_two_crossings_fail():
    f = np.logspace(1, 7, 241)
    mag = 20 * np.log10(7.5e3 / f) + np.where((f > 1e5) & (f < 2e5), 60.0, 0.0)
    with pytest.raises(common.MeasureError):
        pm.margin(f, mag, np.full_like(f, -120.0), "t")


def test_pm_crossing_below_100_hz_is_not_searched():
    f = np.logspace(1, 7, 241)
    mag, ph = loop(f, 30.0, 10.0)
    with pytest.raises(common.MeasureError):  # no crossing above 100 Hz: not one
        pm.margin(f, mag, ph, "t")


def test_pm_worst_pick_in_both_orders():
    assert pm.worst([72.0, 55.0]) == 55.0
    assert pm.worst([55.0, 72.0]) == 55.0


def test_pm_missing_input_fails(tmp_path):
    assert run_script("pm.py", tmp_path).returncode != 0
