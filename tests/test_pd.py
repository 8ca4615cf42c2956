"""pytest cases of benches/measure/pd.py (the pd bench): a known answer, the parked levels checked in either
direction, a record that never ran, and a missing input that must fail. The signals are made here, not simulated."""
import os
import subprocess
import sys

import numpy as np
import pytest

import common
import pd

MEASURE = os.path.join(os.path.dirname(__file__), "..", "benches", "measure")
VDD = 1.2


def record(i_run=9e-6, i_pd=20e-9, gn=0.0, gp=VDD, out=0.0, pd_level=VDD, n=4001):
    """A pd.txt as the bench writes it: the supply current steps from i_run to i_pd after PD (25 us), with a decay
    over the first 10 us after it; the parked levels are held from 30 us on."""
    t = np.linspace(0, 100e-6, n)
    after = t >= pd.T_PD
    idd = np.where(after, i_pd + (i_run - i_pd) * np.exp(-(t - pd.T_PD) / 2e-6), i_run)
    late = t >= 30e-6
    cols = {
        "i(vma)": idd,
        "v(vdd)": np.full_like(t, VDD),
        "v(pd)": np.where(after, pd_level, 0.0),
        "v(outp)": np.where(late, out, 0.6), "v(outn)": np.where(late, out, 0.6),
        "v(xdut.gnp)": np.where(late, gn, 0.45), "v(xdut.gnn)": np.where(late, gn, 0.45),
        "v(xdut.gpp)": np.where(late, gp, 0.55), "v(xdut.gpn)": np.where(late, gp, 0.55),
        "v(xdut.vcm)": np.where(late, 0.05, 0.6),
    }
    return t, cols


def write(path, t, cols):
    with open(path, "w") as f:
        f.write(" ".join(["time"] + list(cols)) + "\n")
        for i in range(len(t)):
            f.write(" ".join(f"{x:.12e}" for x in [t[i]] + [cols[k][i] for k in cols]) + "\n")


def run_script(run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, os.path.join(MEASURE, "pd.py")], env=env, capture_output=True, text=True)


def test_pd_known_answer():
    # 9 uA running, 20 nA idle: the decay (2 us) is long gone by 60 us, so the idle mean is 20 nA
    t, cols = record()
    run, idle, late = pd.currents(t, cols["i(vma)"])
    assert run == pytest.approx(9.0, rel=1e-6)
    assert idle == pytest.approx(20.0, rel=1e-6) and late == pytest.approx(20.0, rel=1e-6)


def test_pd_idle_window_excludes_the_entry():
    # a slow decay (20 us) still counts inside 60 to 100 us: the figure is not taken before the current has fallen
    t = np.linspace(0, 100e-6, 20001)
    idd = np.where(t >= pd.T_PD, 20e-9 + 9e-6 * np.exp(-(t - pd.T_PD) / 20e-6), 9e-6)
    _, idle, late = pd.currents(t, idd)
    assert idle > 20.0 + 50.0 and late < idle


def test_pd_never_ran_fails():
    t, cols = record(i_run=0.5e-6)
    with pytest.raises(common.MeasureError):
        pd.currents(t, cols["i(vma)"])


@pytest.mark.parametrize("kw", [{"gn": 0.2}, {"out": 0.3}, {"out": -0.1}, {"gp": VDD - 0.2}, {"pd_level": 0.0}])
def test_pd_not_parked_fails(kw):
    t, cols = record(**kw)
    with pytest.raises(common.MeasureError):
        pd.parked(cols)


@pytest.mark.parametrize("side", ["v(xdut.gnp)", "v(xdut.gnn)", "v(outp)", "v(outn)"])
def test_pd_one_side_not_parked_fails_either_side(side):
    t, cols = record()
    cols[side] = np.where(t >= 30e-6, 0.3, 0.45)
    with pytest.raises(common.MeasureError):
        pd.parked(cols)


def test_pd_missing_input_fails(tmp_path):
    r = run_script(tmp_path)
    assert r.returncode != 0 and "missing" in r.stdout


def test_pd_missing_column_fails(tmp_path):
    t, cols = record()
    del cols["v(xdut.gpp)"]
    write(tmp_path / "pd.txt", t, cols)
    assert run_script(tmp_path).returncode != 0


def test_pd_script_end_to_end(tmp_path):
    t, cols = record()
    write(tmp_path / "pd.txt", t, cols)
    r = run_script(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    got = dict(line.split(" = ") for line in r.stdout.strip().splitlines())
    assert float(got["idd_pd_na"]) == pytest.approx(20.0, rel=1e-3) and float(got["idd_run_ua"]) == pytest.approx(9.0)
    assert float(got["pd_gp_v"]) == pytest.approx(VDD) and float(got["pd_out_v"]) == pytest.approx(0.0)
