"""pytest cases of kedra's measurement scripts (benches/measure/): for each, a known-answer signal, worst-case
picks tested in both orders, and a missing input that must fail. The signals are made here, not simulated."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import boost
import chop
import common
import gain
import noise
import pd_release
import pm
import rrl_start
import settle
import zin_cmrr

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
    # 100 mV peak at the tone for a 1 mV input: 40 dB; a ripple at f_CH and an offset must not count
    t, v = record(lambda t: 0.1 * np.sin(2 * math.pi * common.F_TONE * t)
                  + 0.01 * np.sign(np.sin(2 * math.pi * common.F_CH * t)) + 0.003)
    assert gain.gain_db(t, v) == pytest.approx(40.0, abs=0.01)


def test_gain_short_record_fails():
    t, v = record(lambda t: 0.1 * np.sin(2 * math.pi * common.F_TONE * t), t_end=80 * T)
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


def spiky_output(t, k_spike=0.25, tau=0.3e-6, ripple=1e-3):
    """A 100 mV tone at f_CH/20 with, after each PH1 edge (PH1 high over the first half of each period; it switches
    between two record points, so its edge reads 50 ns before the point where the spike starts), a spike of k_spike times the tone's value at the edge decaying with tau, and a triangular
    ripple at f_CH; and PH1 itself (0/1.2 V)."""
    w = 2 * math.pi * common.F_TONE
    v = 0.1 * np.sin(w * t) + tri(t, ripple)
    for e in 0.5 * T * np.arange(1, 200):
        after = t >= e
        v[after] += k_spike * 0.1 * math.sin(w * e) * np.exp(-(t[after] - e) / tau)
    ph1 = np.where(((t + 0.05e-6) % T) < 0.5 * T, 1.2, 0.0)
    return v, ph1


def test_gain_spikes_known_answer():
    # the largest edge falls on the tone's peak: 0.25 of the amplitude; a tenth of a spike is reached after
    # tau ln 10 = 0.69 us, so the last 100 ns point over it is 0.6 us after the spike's start, 0.65 us after PH1's edge
    t = np.linspace(0, 100 * T, 25001)
    v, ph1 = spiky_output(t)
    frac, peak, width = gain.spikes(t, v, ph1)
    assert frac == pytest.approx(0.25, rel=0.03)
    assert peak == pytest.approx(0.025, rel=0.03)
    assert width == pytest.approx(0.65e-6, abs=0.105e-6)   # the 100 ns print step


def test_gain_spikes_none_reads_small():
    # no spikes: only the ripple's deviation from a straight line over the first half, far under 0.25
    t = np.linspace(0, 100 * T, 25001)
    v, ph1 = spiky_output(t, k_spike=0.0)
    frac, _, _ = gain.spikes(t, v, ph1)
    assert frac < 0.03


def test_gain_spikes_without_ph1_edges_fails():
    t = np.linspace(0, 100 * T, 25001)
    v, _ = spiky_output(t)
    with pytest.raises(common.MeasureError):
        gain.spikes(t, v, np.full_like(t, 1.2))


def test_gain_script_end_to_end(tmp_path):
    t = np.linspace(0, 100 * T, 20001)
    s = 0.05 * np.sin(2 * math.pi * common.F_TONE * t)
    ph1 = np.where((t % T) < 0.5 * T, 1.2, 0.0)
    write_wave(tmp_path / "wave.txt", t, {"v(outp)": 0.6 + s, "v(outn)": 0.6 - s, "v(ph1)": ph1})
    r = run_script("gain.py", tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "gain_db = 40.0000" in r.stdout
    assert "spike_peak_frac = " in r.stdout


# ---- chop (offset, ripple and PSRR from one run) ----
def tri(t, peak):
    """A triangle at f_CH of the given peak, zero mean."""
    return peak * (2 * np.abs(2 * ((t * common.F_CH) % 1) - 1) - 1)


def test_chop_known_answer_offset_ripple_and_tone_together():
    # output: +0.5 mV mean (5 uV in), a triangle at f_CH of 2 mV peak (20 uV in) and a 0.2 mV supply tone (80 dB):
    # the tone must be removed before the ripple is taken (it would read 22 uV with it, 10 % high) and must give
    # 80 dB. Tolerances are far tighter than a factor of 2.
    t, v = record(lambda t: 0.5e-3 + tri(t, 2e-3) + 0.2e-3 * np.sin(2 * math.pi * common.F_TONE * t + 0.3))
    off, rip = chop.offset_ripple_uv(t, v)
    db, out, floor = chop.psrr(t, v)
    assert off == pytest.approx(5.0, abs=0.02)
    assert rip == pytest.approx(20.0, abs=0.1)
    assert db == pytest.approx(80.0, abs=0.01)
    assert out == pytest.approx(0.2e-3, rel=1e-3)
    assert floor < 1e-8


def test_chop_tone_removal_keeps_a_large_tone_out_of_offset_and_ripple():
    # a 5 mV tone (a poor PSRR of 52 dB) on a 1 uV offset and no ripple: offset 1 uV, ripple about 0
    t, v = record(lambda t: 0.1e-3 + 5e-3 * np.cos(2 * math.pi * common.F_TONE * t))
    off, rip = chop.offset_ripple_uv(t, v)
    assert off == pytest.approx(1.0, abs=0.01) and rip < 0.05


def test_chop_offset_sign_is_absolute():
    t, v = record(lambda t: -0.5e-3 + 0 * t)
    off, _ = chop.offset_ripple_uv(t, v)
    assert off == pytest.approx(5.0, abs=1e-6)


def test_chop_ignores_settling_before_period_61():
    t, v = record(lambda t: np.where(t < 60 * T, 0.3, 0.0) + 1e-4 * np.sin(2 * math.pi * common.F_TONE * t))
    off, rip = chop.offset_ripple_uv(t, v)
    assert off == pytest.approx(0.0, abs=1e-6) and rip == pytest.approx(0.0, abs=1e-3)


def test_chop_psrr_zero_output_is_no_pass():
    t, v = record(lambda t: 0 * t)
    with pytest.raises(common.MeasureError):
        chop.psrr(t, v)


def test_chop_missing_input_fails(tmp_path):
    assert run_script("chop.py", tmp_path).returncode != 0


def test_chop_script_end_to_end(tmp_path):
    # the deck writes its record from the held reset's release on, with the simulator's time (RELEASE_S ahead)
    t = np.linspace(0, 100 * T, 40001)
    s = 0.5 * (0.2e-3 * np.sin(2 * math.pi * common.F_TONE * t) + 1e-3)
    write_wave(tmp_path / "wave.txt", t + common.RELEASE_S, {"v(outp)": 0.6 + s, "v(outn)": 0.6 - s})
    r = run_script("chop.py", tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "offset_uv = 10.000" in r.stdout and "psrr_db = 80.000" in r.stdout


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
    m[settle.PRE_LAST - 1] = -60e-3  # last PRE period: uncorrected; the sign does not count
    assert settle.suppression(m) == pytest.approx(30.0)


def test_settle_k_s_ignores_the_start_up_rise():
    # the error first grows while the loops start (periods 1-6), then decays by 0.86 a period: a pair every
    # PAIR_EVERY periods takes (1 - kS)^2, so kS = 1 - 0.86^(PAIR_EVERY/2)
    ref = -4e-3
    m = np.full(100, ref)
    e = np.concatenate([np.linspace(5e-3, 30e-3, 6), 30e-3 * 0.86 ** np.arange(1, 95)])
    m += -e
    assert settle.k_times_s(m, ref) == pytest.approx(1 - 0.86 ** (settle.PAIR_EVERY / 2), abs=1e-3)


def test_settle_k_s_through_a_zero_crossing():
    # an error that rings as it decays (0.6 a period, alternating sign) and so passes near the final value in one
    # period: the envelope decays by 0.6 a period as well, and the figure is decided (step 4's settle run at tt)
    ref = -3e-3
    e = 0.1 * 0.6 ** np.arange(96) * np.cos(np.pi * np.arange(96) + 0.0)
    e[1] = 1e-5   # the period that sits on the final value
    m = np.full(100, ref)
    m[4:] += e
    assert settle.k_times_s(m, ref) == pytest.approx(1 - 0.6 ** (settle.PAIR_EVERY / 2), abs=0.05)


def test_settle_k_s_without_decay_fails():
    with pytest.raises(common.MeasureError):
        settle.k_times_s(np.full(100, 1e-3), 0.0)


def test_settle_gp_share_known_answer():
    gn = np.full(100, -2e-3)
    gp = np.full(100, -3e-3)
    gp[:90] = 0.0  # only periods 91..100 count
    assert settle.gp_share(gp, gn) == pytest.approx(1.5)


def test_settle_least_vds_known_answer_and_window():
    # vdd 1.2, PS 1.0, TAIL 0.25, O1 0.6 +- 0.05 V; PS at 1.15 V (50 mV of V_SD) before period 61 must not
    # count, a point at 1.1 V after it must (least, not mean)
    t = np.linspace(0, 100 * T, 10001)
    o1 = 0.05 * np.sin(2 * math.pi * common.F_CH * t)
    ps = np.where(t < 50 * T, 1.15, 1.0)
    ps2 = ps.copy()
    ps2[np.argmin(np.abs(t - 80 * T))] = 1.1
    for p, want in ((ps, 200.0), (ps2, 100.0)):
        v = settle.least_vds_mv(t, {"vdd": np.full_like(t, 1.2), "ps": p, "tail": np.full_like(t, 0.25),
                                    "o1p": 0.6 + o1, "o1n": 0.6 - o1})
        assert v["vds_ptail_mv"] == pytest.approx(want, abs=1e-6)
    assert v["vds_ppair_mv"] == pytest.approx(350.0, abs=0.1)
    assert v["vds_npair_mv"] == pytest.approx(300.0, abs=0.1)
    assert v["vds_ntail_mv"] == pytest.approx(250.0, abs=1e-6)


def test_settle_short_record_fails():
    with pytest.raises(common.MeasureError):
        settle.settle_period(np.ones(60))


def test_settle_missing_input_fails(tmp_path):
    assert run_script("settle.py", tmp_path).returncode != 0


def cm_pairs(t, excursions):
    """Two RRL output pairs on VGN 0.5 V and VBP 0.8 V; excursions: (pair index, period, offset in V) added to
    that pair's common mode over the period (1-based), a hundredth of a period clear of its ends (a record's grid
    point on a period's end belongs to both periods' windows)."""
    vgn, vbp = np.full_like(t, 0.5), np.full_like(t, 0.8)
    cm = [np.zeros_like(t), np.zeros_like(t)]
    for pair, k, dv in excursions:
        cm[pair][(t > (k - 0.99) * T) & (t < (k - 0.01) * T)] += dv
    d = 2e-3 * np.sin(2 * math.pi * common.F_CH * t)  # a differential part: it must not count
    return [(vgn + cm[0] + d, vgn + cm[0] - d, vgn), (vbp + cm[1] + d, vbp + cm[1] - d, vbp)]


def test_settle_cm_known_answer():
    # the OUT pair 600 mV under VGN to period 72, then 40 mV (inside the band): settled from period 73
    t = np.linspace(0, 100 * T, 200001)
    pairs = cm_pairs(t, [(0, k, -0.6) for k in range(1, 73)] + [(0, k, -0.04) for k in range(73, 101)])
    assert settle.cm_settle_period(t, pairs) == 73


def test_settle_cm_picks_the_later_pair_in_either_order():
    # one pair out to period 10, the other to period 30: the figure is 31, whichever pair comes first
    t = np.linspace(0, 100 * T, 200001)
    pairs = cm_pairs(t, [(0, 10, 0.2), (1, 30, -0.06)])
    assert settle.cm_settle_period(t, pairs) == 31
    assert settle.cm_settle_period(t, pairs[::-1]) == 31
    pairs = cm_pairs(t, [(1, 10, 0.2), (0, 30, -0.06)])
    assert settle.cm_settle_period(t, pairs) == 31


def test_settle_cm_a_spike_counts_and_the_last_period_out_reads_past_the_record():
    # one point 60 mV out in period 50 counts (every time point, not the mean); a pair still out in period 100
    # reads 101
    t = np.linspace(0, 100 * T, 200001)
    pairs = cm_pairs(t, [])
    i = np.argmin(np.abs(t - 49.5 * T))
    p, n, ctr = pairs[0]
    p, n = p.copy(), n.copy()
    p[i] += 0.12
    assert settle.cm_settle_period(t, [(p, n, ctr), pairs[1]]) == 51
    assert settle.cm_settle_period(t, cm_pairs(t, [(1, 100, 0.3)])) == 101


def test_settle_cm_short_record_fails():
    t = np.linspace(0, 60 * T, 100001)
    with pytest.raises(common.MeasureError):
        settle.cm_settle_period(t, cm_pairs(t, []))


# ---- rrl_start (benches/blocks/rrl_ota_start.sp, outside CI) ----
RRL_START_LOG = """No. of Data Rows : 1
i_feed_g_na = 96.99
i_shunt_g_na = 52.37
i_replica_g_na = 1.0
i_load_g_na = 21.32
i_feed_b_na = 121.77
i_shunt_b_na = 41.79
i_replica_b_na = 2.16
v_srcg_mv = 705.6
v_drg_mv = 312.2
v_eg_mv = 190.5
v_srcp_mv = 804.1
v_drt_mv = 523.3
No. of Data Rows : 4000
"""


def start_columns(t, g_out_to, b_out_to):
    """One start's record: the OUT pair 500 mV off VGN to period g_out_to, the OP pair to period b_out_to."""
    (gp, gn, vgn), (bp, bn, vbp) = cm_pairs(t, [(0, k, -0.5) for k in range(1, g_out_to + 1)]
                                           + [(1, k, 0.5) for k in range(1, b_out_to + 1)])
    return {"v(outp)": gp, "v(outn)": gn, "v(opp)": bp, "v(opn)": bn, "v(vgn)": vgn, "v(vbp)": vbp}


def test_rrl_start_known_answer_both_orders(tmp_path):
    t = np.linspace(0, 40 * T, 40001)
    cols = start_columns(t, 7, 2)
    assert rrl_start.settles(dict(cols, time=t)) == (8, 3)
    cols = start_columns(t, 2, 7)
    assert rrl_start.settles(dict(cols, time=t)) == (3, 8)
    # a loop at rest in a wrong state: out to the last period, 41
    assert rrl_start.settles(dict(start_columns(t, 40, 0), time=t)) == (41, 1)


def test_rrl_start_op_known_answer_and_missing_line_fails():
    got = rrl_start.op_figures(RRL_START_LOG)
    assert got["i_shunt_g_na"] == pytest.approx(52.37) and got["v_drt_mv"] == pytest.approx(523.3)
    assert len(got) == len(rrl_start.OP_FIGURES)
    with pytest.raises(common.MeasureError):
        rrl_start.op_figures(RRL_START_LOG.replace("i_load_g_na = 21.32\n", ""))


def test_rrl_start_script_end_to_end_and_missing_start_fails(tmp_path):
    t = np.linspace(0, 40 * T, 4001)
    (tmp_path / "run.log").write_text(RRL_START_LOG)
    for k in range(1, 10):
        write_wave(tmp_path / f"start_{k}.txt", t, start_columns(t, k, 1))
    r = run_script("rrl_start.py", tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "g_settle_gstuck = 3" in r.stdout and "b_settle_both = 2" in r.stdout and "i_feed_b_na = 121.77" in r.stdout
    os.remove(tmp_path / "start_9.txt")
    r = run_script("rrl_start.py", tmp_path)
    assert r.returncode != 0 and "missing" in r.stdout


# ---- pd_release (benches/pd_release.sp, outside CI) ----
def release_record(rrl_out_to):
    """power-up at 0, PD 0.5 to 1.0 ms, 100 periods after the release; the same 100 mV tone from both starts, the
    RRL OUT pair 300 mV under VGN for rrl_out_to periods after the release."""
    t = np.linspace(0, pd_release.T_REL + 100 * T, 350001)
    vod = 0.1 * np.sin(2 * math.pi * common.F_TONE * t) * ((t < pd_release.T_PD) | (t >= pd_release.T_REL))
    (gp, gn, vgn), (bp, bn, vbp) = cm_pairs(t - pd_release.T_REL, [(0, k, -0.3) for k in range(1, rrl_out_to + 1)])
    return {"time": t, "v(outp)": 0.6 + vod / 2, "v(outn)": 0.6 - vod / 2, "i(vma)": np.where(t < pd_release.T_PD,
            8e-6, np.where(t <= pd_release.T_REL, 5e-9, 8e-6)), "v(pd)": np.zeros_like(t),
            "v(xdut.rrp)": gp, "v(xdut.rrn)": gn, "v(xdut.rpp)": bp, "v(xdut.rpn)": bn, "v(xdut.vgn)": vgn,
            "v(xdut.vbp)": vbp}


def test_pd_release_known_answer():
    f = pd_release.figures(release_record(6))
    assert f["gain_release_db"] == pytest.approx(40.0, abs=0.01)
    assert f["start_max_mv"] == pytest.approx(0.0, abs=1e-6) and f["idd_pd_na"] == pytest.approx(5.0)
    assert f["rrl_cm_settle_release_periods"] == 7


def test_pd_release_missing_input_fails(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(MEASURE, "pd_release.py")],
                       env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert r.returncode != 0 and "missing" in r.stdout


# ---- noise ----
def summary(total_in, devs, gain):
    """A .noise summary as read_summary returns it: devices' output rms, sources under one device, totals."""
    out = {"onoise_total": math.sqrt(sum(v * v for v in devs.values())), "inoise_total": total_in}
    for k, v in devs.items():
        out["onoise_total_" + k] = v
        out["onoise_total_" + k + "_idid"] = v  # one source of the device, which must not count twice
    out["inoise_total"] = out["onoise_total"] / gain
    return out


def noise_sums(fe_front, fe_amp2, bb_amp2, spot_amp2, out_total):
    """Six summaries whose referred densities are known: each device's output rms is density * gain * sqrt(band).
    bb and spot are referred to amp2's own input (gain 2.475 from it to OUT) and the factor k from there to the
    amplifier's input is 2.475/99 = 0.025, so amp2's share at the input is 1/40 of its own density."""
    def mk(band, gain, devs):
        bw = math.sqrt(noise.BANDS[band][1] - noise.BANDS[band][0])
        return summary(0, {k: v * 1e-9 * gain * bw for k, v in devs.items()}, gain)
    front = "n.xopen.xcore.xmpp.nsg13_lv_pmos"
    a2 = "n.xopen.xamp2.xm1a.nsg"
    return {"fe": mk("fe", 40.0, {front: fe_front, a2: fe_amp2}),
            "bb": mk("bb", 2.475, {front: 3.0, a2: bb_amp2 * 40}),
            "spot": mk("spot", 2.475, {front: 90.0, a2: spot_amp2 * 40}),
            "ref1": mk("ref1", 99.0, {front: 20.0, a2: 1.0}),
            "ref2": mk("ref2", 2.475, {front: 20.0, a2: 1.0}),
            "out": mk("out", 27.0, {front: out_total})}


def test_noise_known_answer():
    # front end 20 at O1 (amp2's 3 there is taken out), amp2 4 at baseband and 12 at 10 Hz (160 and 480 at its own
    # input, through k = 0.025): 20.396 and 23.324
    f = noise.figures(noise_sums(20.0, 3.0, 4.0, 12.0, 24.0))
    assert f["amp2_ref_k"] == pytest.approx(0.025, rel=1e-9)
    assert f["fe_nv"] == pytest.approx(20.0, rel=1e-9)
    assert f["vn_nv"] == pytest.approx(math.hypot(20.0, 4.0), rel=1e-9)
    assert f["vn_10hz_nv"] == pytest.approx(math.hypot(20.0, 12.0), rel=1e-9)
    assert f["vn_out_nv"] == pytest.approx(24.0, rel=1e-9)
    assert f["split_pmos_pair_nv"] == pytest.approx(20.0, rel=1e-9)
    assert f["split_nmos_pair_nv"] is None  # no such device: a note, never a zero


def test_noise_amp2_counted_where_it_stays_either_size():
    # the figure follows amp2's baseband share, not its share at f_CH, whichever is the larger
    a = noise.figures(noise_sums(20.0, 9.0, 1.0, 1.0, 24.0))["vn_nv"]
    b = noise.figures(noise_sums(20.0, 1.0, 9.0, 1.0, 24.0))["vn_nv"]
    assert a == pytest.approx(math.hypot(20.0, 1.0)) and b == pytest.approx(math.hypot(20.0, 9.0))


def test_noise_without_amp2_devices_fails():
    s = noise_sums(20.0, 3.0, 4.0, 12.0, 24.0)
    s["spot"] = summary(0, {"n.xopen.xcore.xmpp.nsg13_lv_pmos": 1e-6}, 2.475)
    with pytest.raises(common.MeasureError):
        noise.figures(s)


def test_noise_devices_must_add_up():
    s = noise_sums(20.0, 3.0, 4.0, 12.0, 24.0)["fe"]
    s["onoise_total"] *= 1.1  # a device the reading missed
    with pytest.raises(common.MeasureError):
        noise.devices(s)


def test_noise_unparsed_line_fails(tmp_path):
    (tmp_path / "fe_sum.txt").write_text("onoise_total = 1e-5\ninoise_total = 2e-7\ngarbage here\n")
    with pytest.raises(common.MeasureError):
        noise.read_summary(str(tmp_path / "fe_sum.txt"))


def test_noise_transient_op_fails():
    with pytest.raises(common.MeasureError):
        common.check_true_op("Note: Transient op started\nNo. of Data Rows : 21\n")
    common.check_true_op("Note: Starting source stepping\nNo. of Data Rows : 21\n")


def test_noise_missing_input_fails(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 21\n")
    r = run_script("noise.py", tmp_path)
    assert r.returncode != 0 and "missing" in r.stdout


def test_noise_divider_known_answer():
    # GN = d IN + b OUT with d = 0.65 and b = -0.0069 (C_F over GN's total): the two runs give d back whatever the
    # outputs' phases
    d, b = 0.65, -0.0069 + 1e-5j
    out1, out2 = 6.1 - 31.8j, 0.166 - 0.743j
    div1 = {"gn": d * (1.0 - 0.001j) + b * out1, "out": out1, "in": 1.0 - 0.001j}
    div2 = {"gn": b * out2, "out": out2}
    assert noise.divider(div1, div2) == pytest.approx(0.65, rel=1e-9)


def test_noise_divider_without_signal_fails():
    with pytest.raises(common.MeasureError):
        noise.divider({"gn": 0.6, "out": 1.0, "in": 1.0}, {"gn": 0.0, "out": 0.0})


def test_noise_divider_missing_file_fails(tmp_path):
    with pytest.raises(common.MeasureError):
        noise.read_ac(str(tmp_path / "div1.txt"), ("div1_gn",))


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


def test_pm_stage1_pole_known_answer():
    # a single pole at 200 kHz on 36 dB: -3 dB at 200 kHz (1 kHz reference), to 1 %
    f = np.logspace(1, 7, 241)
    mag = 36.0 - 10 * np.log10(1 + (f / 200e3) ** 2)
    a1, fo1 = pm.pole_khz(f, mag)
    assert a1 == pytest.approx(36.0, abs=1e-3) and fo1 == pytest.approx(200.0, rel=0.01)


def test_pm_stage1_pole_outside_sweep_fails():
    f = np.logspace(1, 5, 161)
    with pytest.raises(common.MeasureError):
        pm.pole_khz(f, np.full_like(f, 36.0))


# ---- zin_cmrr (gain, input impedance and CMRR of the electrode and zin_low benches) ----
def spike_train_integrals(t, c_s=10e-12, tau=10e-9, vd_peak=1e-3):
    """Running integrals (qin, fin) of a chopped capacitor's input, as the decks write them: at each chopping edge
    (0.1 us after each half period starts) INP draws C_S v_d and INN -C_S v_d, as spikes of time constant tau (1 kohm
    x 10 pF), and qin integrates the sources' branch currents, which are minus the currents into the pins; v_d is a
    2 kHz tone at the pins. Both integrals are exact at the record's points, as ngspice's integ gives them before
    resampling. The known answer: a differential input resistance of 1/(2 f_CH C_S), and no capacitance."""
    w = 2 * math.pi * 2e3
    tk = 0.5 * T * np.arange(int(t[-1] / (0.5 * T)) + 1) + 0.1e-6
    qin = np.zeros_like(t)
    for k in tk:
        after = t > k
        qin[after] -= 2 * c_s * vd_peak * math.sin(w * k) * (1 - np.exp(-(t[after] - k) / tau))
    fin = vd_peak * (1 - np.cos(w * t)) / w
    return qin, fin


def zin_signals(t, a_dm=100.0, a_cm=1e-3, c_s=10e-12, floor=0.0):
    """Outputs of a known amplifier (A_dm at 2 kHz for 1 mV at the source, A_cm at 1 kHz, a 2 mV chopping ripple,
    and where asked a tone in an empty bin that sets the DFT floor) and the integrals of a chopped C_S's input."""
    vd = 1e-3 * np.sin(2 * math.pi * 2e3 * t)
    vcm = 10e-3 * np.sin(2 * math.pi * 1e3 * t)
    vod = a_dm * vd + a_cm * vcm + tri(t, 2e-3) + floor * np.sin(2 * math.pi * 5e3 * t)
    qin, fin = spike_train_integrals(t, c_s)
    return 0.6 + vod / 2, 0.6 - vod / 2, qin, fin


def test_zin_cmrr_known_answer():
    t = np.linspace(0, 100 * T, 25001)   # 100 ns, the decks' print step: ten times the spikes' time constant
    f = zin_cmrr.figures(t, *zin_signals(t))
    assert f["zin_mohm"] == pytest.approx(1 / (2 * common.F_CH * 10e-12) / 1e6, rel=2e-3)   # 1.25 Mohm
    assert f["zin_rpar_mohm"] == pytest.approx(1.25, rel=2e-3)   # positive: the sign of the current is right
    assert abs(f["zin_cpar_pf"]) < 0.1   # the spikes' 100 ns sampling: under 0.1 pF
    assert f["gain_db"] == pytest.approx(40.0, abs=0.01)
    assert f["cmrr_db"] == pytest.approx(100.0, abs=0.05)   # 40 dB - (-60 dB)
    assert f["cmrr_floor_limited"] == 0.0


def test_zin_from_the_resampled_current_would_read_high():
    # the reason for the integrals (DR21): the current itself, sampled every 100 ns, misses the 10 ns spikes
    t = np.linspace(0, 100 * T, 25001)
    qin, fin = spike_train_integrals(t)
    # the current's own value at each 100 ns point (spikes of 10 ns, as spike_train_integrals makes them)
    w, tau = 2 * math.pi * 2e3, 10e-9
    i_sampled = np.zeros_like(t)
    for k in 0.5 * T * np.arange(201) + 0.1e-6:
        after = t > k
        i_sampled[after] += 2 * 10e-12 * 1e-3 * math.sin(w * k) / tau * np.exp(-(t[after] - k) / tau)
    t0, t1 = 60 * T, 100 * T
    v = 1e-3 * np.sin(w * t)
    zin_wrong = common.tone(t, v, 2e3, t0, t1) / (0.5 * common.tone(t, i_sampled, 2e3, t0, t1))
    assert zin_wrong > 2 * zin_cmrr.zin_ohm(t, qin, fin)


def test_zin_cmrr_under_the_floor_is_a_lower_bound():
    # a common-mode response far under the floor must not read as a large CMRR
    t = np.linspace(0, 100 * T, 25001)
    f = zin_cmrr.figures(t, *zin_signals(t, a_cm=0.0, floor=3e-5))
    assert f["cmrr_floor_limited"] == 1.0
    # floor: 3e-5/3 a bin on average, taken at three times that: A_cm = 3e-5/10 mV, CMRR = 40 - 20 log10(3e-3)
    assert f["cmrr_db"] == pytest.approx(40 - 20 * math.log10(3e-3), abs=0.1)


def test_zin_cmrr_no_input_current_fails():
    t = np.linspace(0, 100 * T, 25001)
    outp, outn, _, fin = zin_signals(t)
    with pytest.raises(common.MeasureError):
        zin_cmrr.figures(t, outp, outn, np.zeros_like(t), fin)


def test_zin_cmrr_short_record_fails():
    t = np.linspace(0, 90 * T, 22501)
    with pytest.raises(common.MeasureError):
        zin_cmrr.figures(t, *zin_signals(t))


def test_zin_cmrr_missing_input_fails(tmp_path):
    r = run_script("zin_cmrr.py", tmp_path)
    assert r.returncode != 0 and "missing" in r.stdout


# ---- boost (the boost's open-input loop gain) ----
def boost_sweep(peak_f, peak=0.93, base=0.90):
    """|T| over 10 Hz to 20 kHz (40 points a decade): base with a bump of `peak` at peak_f."""
    f = np.logspace(1, math.log10(20e3), 133)
    mag = base + (peak - base) * np.exp(-np.log10(f / peak_f) ** 2 / 0.02)
    return f, mag, np.full_like(f, 177.0)


def test_boost_known_answer():
    f, mag, ph = boost_sweep(350.0)
    r = boost.figures(f, mag, ph, 2e3, 0.9123, 176.9)
    assert r["boost_loop_open"] == pytest.approx(0.93, abs=2e-4)
    assert r["boost_loop_fmax_hz"] == pytest.approx(350.0, rel=0.06)
    assert r["boost_loop_2k"] == 0.9123 and r["boost_loop_2k_deg"] == 176.9


def test_boost_maximum_picked_at_either_end():
    for pf in (10.0, 20e3):
        f, mag, ph = boost_sweep(pf, peak=0.97)
        assert boost.figures(f, mag, ph, 2e3, 0.9, 177.0)["boost_loop_open"] == pytest.approx(0.97, abs=1e-6)


def test_boost_short_sweep_fails():
    f, mag, ph = boost_sweep(350.0)
    with pytest.raises(common.MeasureError):
        boost.figures(f[f < 5e3], mag[f < 5e3], ph[f < 5e3], 2e3, 0.9, 177.0)


def test_boost_tone_off_2k_fails():
    f, mag, ph = boost_sweep(350.0)
    with pytest.raises(common.MeasureError):
        boost.figures(f, mag, ph, 2.1e3, 0.9, 177.0)


def test_boost_missing_input_fails(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 133\n")
    r = run_script("boost.py", tmp_path)
    assert r.returncode != 0 and "missing" in r.stdout


def test_boost_script_end_to_end(tmp_path):
    f, mag, ph = boost_sweep(350.0)
    (tmp_path / "run.log").write_text("No. of Data Rows : 133\n")
    write_wave(tmp_path / "sweep.txt", f, {"tmag": mag, "tph": ph})
    write_wave(tmp_path / "tone.txt", np.array([2e3]), {"tmag": np.array([0.91]), "tph": np.array([177.0])})
    (tmp_path / "sweep.txt").write_text((tmp_path / "sweep.txt").read_text().replace("time", "frequency", 1))
    (tmp_path / "tone.txt").write_text((tmp_path / "tone.txt").read_text().replace("time", "frequency", 1))
    r = run_script("boost.py", tmp_path)
    assert r.returncode == 0, r.stdout
    got = dict(line.split(" = ") for line in r.stdout.strip().splitlines())
    assert float(got["boost_loop_open"]) == pytest.approx(0.93, abs=2e-4) and float(got["boost_loop_2k"]) == 0.91
