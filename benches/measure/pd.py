#!/usr/bin/env python3
# ======================================================================================================================
# pd.py: the idle current with PD high, and the parked levels, from the pd bench's transient
# ======================================================================================================================
"""pd bench (benches/pd.sp): PD rises at 25 us; the amplifier's supply current i(vma) (into vdda) is read from the
transient (pd.txt):
  idd_run_ua   = mean over 20 to 25 us, before PD: the amplifier on (the run fails under 3 uA: nothing was powered);
  idd_pd_na    = mean over 60 to 100 us, PD high: the row idd_pd_na;
  idd_pd_late_na = mean over 90 to 100 us, for information (a current still falling would show here);
  pd_gn_v, pd_gp_v, pd_out_v, pd_vcm_v: the parked levels at the end of the record (the mean of each pair); the run
  fails unless GN and the outputs sit within 50 mV of VSS and GP within 50 mV of VDD, and PD itself is high."""
import os

import common as c

T_PD = 25e-6
RUN = (20e-6, 25e-6)
IDLE = (60e-6, 100e-6)
LATE = (90e-6, 100e-6)
PARK_TOL = 0.05
RUN_MIN_UA = 3.0

COLUMNS = ["time", "i(vma)", "v(vdd)", "v(pd)", "v(outp)", "v(outn)", "v(xdut.gnp)", "v(xdut.gnn)", "v(xdut.gpp)",
           "v(xdut.gpn)", "v(xdut.vcm)"]


def mean_in(t, x, span):
    return c.mean(*c.window(t, x, *span))


def currents(t, idd):
    """(idd_run_ua, idd_pd_na, idd_pd_late_na) from the amplifier's supply current in A."""
    run = mean_in(t, idd, RUN) * 1e6
    if run < RUN_MIN_UA:
        raise c.MeasureError(f"the amplifier drew {run:.3g} uA before PD: it never ran, so its idle current means nothing")
    return run, mean_in(t, idd, IDLE) * 1e9, mean_in(t, idd, LATE) * 1e9


def parked(w):
    """The parked levels at the record's end; fails if any is not where PD must put it."""
    vdd = w["v(vdd)"][-1]
    if w["v(pd)"][-1] < vdd - PARK_TOL:
        raise c.MeasureError(f"PD is {w['v(pd)'][-1]:.3g} V at the end, not high")
    gn = (w["v(xdut.gnp)"][-1] + w["v(xdut.gnn)"][-1]) / 2
    gp = (w["v(xdut.gpp)"][-1] + w["v(xdut.gpn)"][-1]) / 2
    out = (w["v(outp)"][-1] + w["v(outn)"][-1]) / 2
    low = max(abs(w[k][-1]) for k in ("v(xdut.gnp)", "v(xdut.gnn)", "v(outp)", "v(outn)"))
    high = min(w[k][-1] for k in ("v(xdut.gpp)", "v(xdut.gpn)"))
    if low > PARK_TOL:
        raise c.MeasureError(f"GN or an output is {low:.3g} V in power-down, not parked at VSS")
    if high < vdd - PARK_TOL:
        raise c.MeasureError(f"GP is {high:.3g} V in power-down, not parked at VDD ({vdd:.3g} V)")
    return gn, gp, out, w["v(xdut.vcm)"][-1]


def main():
    w = c.read_table(os.path.join(c.run_dir(), "pd.txt"), COLUMNS)
    t = w["time"]
    run, idle, late = currents(t, w["i(vma)"])
    gn, gp, out, vcm = parked(w)
    c.emit("idd_run_ua", run, "{:.4g}")
    c.emit("idd_pd_na", idle, "{:.4g}")
    c.emit("idd_pd_late_na", late, "{:.4g}")
    c.emit("pd_gn_v", gn, "{:.4g}")
    c.emit("pd_gp_v", gp, "{:.4g}")
    c.emit("pd_out_v", out, "{:.4g}")
    c.emit("pd_vcm_v", vcm, "{:.4g}")


if __name__ == "__main__":
    c.main_guard(main)
