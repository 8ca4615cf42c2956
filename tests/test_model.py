# ======================================================================================================================
# test_model.py: pytest cases of the model bench's measurements
# ======================================================================================================================
"""pytest cases of model/measure.py and model/run.py's fit helpers: known-answer signals (THD to 0.1 dB, gain at the
tone, amp2's fit), worst-case picks in both orders, and missing or garbled inputs that must fail. The signals are
made here, not simulated, except one short Icarus run of the model with its own defaults."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
MODEL = os.path.join(HERE, "..", "model")
sys.path.insert(0, MODEL)
import measure as m  # noqa: E402
import run  # noqa: E402

N, M = m.N_FFT, m.M_CYC


def tone_record(amp=0.4, harm=(), dc=0.0, extra=()):
    """A coherent record: the tone, harmonics (order, dBc, phase), a DC level and non-harmonic bins (bin, amp)."""
    n = np.arange(N)
    x = amp * np.sin(2 * math.pi * M * n / N) + dc
    for h, dbc, ph in harm:
        x += amp * 10 ** (dbc / 20) * np.sin(2 * math.pi * h * M * n / N + ph)
    for b, a in extra:
        x += a * np.cos(2 * math.pi * b * n / N)
    return x


def write_thd(path, x, step=None):
    t = np.arange(len(x)) * (step if step is not None else 0.5 / N)
    with open(path, "w") as f:
        f.write("n time vod\n")
        for i, v in enumerate(x):
            f.write(f"{i} {t[i]:.9e} {v:.12e}\n")


# ---- THD -------------------------------------------------------------------------------------------------------------
def test_thd_known_answer():
    # 2nd at -60 dBc, 3rd at -66 dBc: THD = -10 log10(1e-6 + 10^-6.6) = 59.03 dB; a DC level and the chopping
    # ripple's alias (bin 480, not a harmonic of 27) must not count
    x = tone_record(harm=((2, -60, 0.3), (3, -66, 1.1)), dc=0.02, extra=((480, 0.01),))
    expect = -10 * math.log10(1e-6 + 10 ** -6.6)
    assert m.thd_db(x) == pytest.approx(expect, abs=0.1)
    assert m.thd_db(x) == pytest.approx(expect, abs=1e-6)


def test_thd_counts_harmonics_up_to_n_harm():
    # the 10th counts, the 11th does not
    x10 = tone_record(harm=((10, -50, 0.0),))
    x11 = tone_record(harm=((11, -50, 0.0), (2, -90, 0.0)))
    assert m.thd_db(x10) == pytest.approx(50.0, abs=1e-6)
    assert m.thd_db(x11) == pytest.approx(90.0, abs=1e-6)


def test_tone_amp_known_answer():
    assert m.tone_amp(tone_record(amp=0.4, dc=0.1)) == pytest.approx(0.4, rel=1e-9)


def test_thd_wrong_length_fails():
    with pytest.raises(m.MeasureError):
        m.thd_db(tone_record()[:-1])


def test_thd_nan_fails():
    x = tone_record()
    x[100] = np.nan
    with pytest.raises(m.MeasureError):
        m.thd_db(x)


def test_thd_without_tone_fails():
    with pytest.raises(m.MeasureError):
        m.thd_db(np.zeros(N))


def test_thd_tone_not_largest_fails():
    with pytest.raises(m.MeasureError):
        m.thd_db(tone_record(amp=0.01, extra=((480, 1.0),)))


def test_harmonic_bins_fold_and_fail():
    assert m.harmonic_bins(N, M, 10) == [27 * h for h in range(1, 11)]
    assert m.harmonic_bins(16, 3, 4) == [3, 6, 7, 4]  # 9 and 12 fold to 7 and 4
    with pytest.raises(m.MeasureError):
        m.harmonic_bins(N, 512, 3)  # the 2nd lands on Nyquist
    with pytest.raises(m.MeasureError):
        m.harmonic_bins(16, 4, 4)  # the 4th folds onto DC


# ---- THD record ------------------------------------------------------------------------------------------------------
def test_read_thd_record_known_answer(tmp_path):
    x = tone_record(harm=((3, -70, 0.0),))
    write_thd(tmp_path / "r.txt", x)
    assert m.thd_db(m.read_thd_record(str(tmp_path / "r.txt"))) == pytest.approx(70.0, abs=1e-4)


def test_read_thd_record_missing_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_thd_record(str(tmp_path / "none.txt"))


def test_read_thd_record_garbled_fails(tmp_path):
    p = tmp_path / "r.txt"
    write_thd(p, tone_record())
    text = p.read_text().splitlines()
    text[500] = "499 2.4e-4 nan?"
    p.write_text("\n".join(text) + "\n")
    with pytest.raises(m.MeasureError):
        m.read_thd_record(str(p))


def test_read_thd_record_short_fails(tmp_path):
    write_thd(tmp_path / "r.txt", tone_record()[:2000])
    with pytest.raises(m.MeasureError):
        m.read_thd_record(str(tmp_path / "r.txt"))


def test_read_thd_record_uneven_fails(tmp_path):
    p = tmp_path / "r.txt"
    write_thd(p, tone_record())
    lines = p.read_text().splitlines()
    f = lines[1001].split()
    lines[1001] = f"{f[0]} {float(f[1]) * 1.01:.9e} {f[2]}"
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(m.MeasureError):
        m.read_thd_record(str(p))


# ---- gain at the tone ------------------------------------------------------------------------------------------------
def test_gain_known_answer():
    # 99 mV peak at the tone for a 1 mV input: 39.913 dB; the chopping ripple and an offset must not count
    t = np.linspace(0, 100 * m.c.T_CH, 25001)
    v = 0.099 * np.sin(2 * math.pi * m.c.F_TONE * t) + 0.005 * np.sign(np.sin(2 * math.pi * m.c.F_CH * t)) + 0.002
    assert m.gain_db(t, v) == pytest.approx(20 * math.log10(99), abs=0.005)


def test_gain_short_record_fails():
    t = np.linspace(0, 90 * m.c.T_CH, 20001)
    with pytest.raises(m.MeasureError):
        m.gain_db(t, 0.1 * np.sin(2 * math.pi * m.c.F_TONE * t))


def test_read_wave_missing_column_fails(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("time vod\n0 0\n1e-7 0.1\n")
    with pytest.raises(m.MeasureError):
        m.read_wave(str(p), "time", ["v(outp)", "v(outn)"])


def test_gain_err_both_orders():
    assert m.gain_err_db(39.9, 39.7) == pytest.approx(0.2)
    assert m.gain_err_db(39.7, 39.9) == pytest.approx(0.2)
    with pytest.raises(m.MeasureError):
        m.gain_err_db(float("nan"), 39.9)


# ---- worst-case picks ------------------------------------------------------------------------------------------------
def test_worst_thd_both_orders():
    assert m.worst_thd([60.0, 52.0, 70.0]) == 52.0
    assert m.worst_thd([70.0, 52.0, 60.0][::-1]) == 52.0
    assert m.worst_thd([52.0, 60.0]) == m.worst_thd([60.0, 52.0])


def test_worst_err_both_orders():
    assert m.worst_err([0.01, 0.15, 0.05]) == 0.15
    assert m.worst_err([0.05, 0.15, 0.01]) == 0.15


def test_worst_empty_fails():
    with pytest.raises(m.MeasureError):
        m.worst_thd([])
    with pytest.raises(m.MeasureError):
        m.worst_err([0.1, float("inf")])


# ---- fit helpers -----------------------------------------------------------------------------------------------------
def test_corner_freq_known_answer():
    f = np.logspace(2, 7, 251)
    h = 64.0 / (1 + 1j * f / 250e3)
    assert run.corner_freq(f, h, 2e3) == pytest.approx(250e3, rel=0.002)
    with pytest.raises(m.MeasureError):
        run.corner_freq(f[:100], h[:100], 2e3)


def test_amp2_fit_known_answer():
    f = 2 * 10 ** (np.arange(0, 350) / 50)  # the frozen deck's sweep: 50 a decade from 2 Hz
    h = run.amp2_model(f, 29e3, 2600.0, 1 / (2 * math.pi * 73e3), 220e3, 650e3)
    fu, tz2, fp2, fp3 = run.amp2_fit(f, h, 2600.0)
    assert fu == pytest.approx(29e3, rel=1e-3)
    assert 1 / (2 * math.pi * tz2) == pytest.approx(73e3, rel=0.1)
    i2k = int(np.argmin(np.abs(f - 2e3)))
    assert abs(run.amp2_model(f[i2k], fu, 2600.0, tz2, fp2, fp3)) == pytest.approx(abs(h[i2k]), rel=1e-9)


def test_dc_table_known_answer_and_nonmonotonic_fails():
    vi = np.linspace(-1e-3, 1e-3, 2001)
    grid, tab_vi, tab_s = run.dc_table(vi, 2000.0 * vi)
    assert np.allclose(tab_vi, grid / 2000.0, atol=1e-12)
    assert np.allclose(tab_s, 1 / 2000.0, rtol=1e-9)
    vo = 2000.0 * vi
    vo[1500] = vo[1498]
    with pytest.raises(m.MeasureError):
        run.dc_table(vi, vo)


def test_echoed_parse_and_failures():
    text = "op_vgn = 0.45\nc_unit = 1.0e-13\nbad = nan\n"
    assert run.echoed(text, ["op_vgn", "c_unit"], "x") == {"op_vgn": 0.45, "c_unit": 1e-13}
    with pytest.raises(m.MeasureError):
        run.echoed(text, ["missing"], "x")
    with pytest.raises(m.MeasureError):
        run.echoed(text, ["bad"], "x")


def test_run_without_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join(MODEL, "run.py")], env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert "SIGNOFF_DIR" in r.stdout + r.stderr


# ---- the model itself, with its own defaults (tt_1v20_27c) -----------------------------------------------------------
@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_model_gain_defaults(tmp_path):
    run.model_compile(str(tmp_path), None)
    g = run.model_gain(str(tmp_path))
    assert g == pytest.approx(39.88, abs=0.05)
    with pytest.raises(m.MeasureError):
        run.model_run(str(tmp_path), "x.txt", mode="nonsense")
