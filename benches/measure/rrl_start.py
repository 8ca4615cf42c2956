#!/usr/bin/env python3
# ======================================================================================================================
# rrl_start.py: rrl_ota's common-mode loops from forced starts (benches/blocks/rrl_ota_start.sp, outside CI)
# ======================================================================================================================
"""rrl_ota_start deck: nine runs of 40 periods, start_1.txt to start_9.txt, each from an operating point with some of
the two CM loops' nodes forced until 1 us (the deck's header lists them). For each start NAME:
  g_settle_NAME  the first period (1-based) from which (OUTP+OUTN)/2 stays within 50 mV of VGN at every time point
  b_settle_NAME  the same for (OPP+OPN)/2 against VBP
  41 where period 40 is still out (a loop at rest in a wrong state). The deck's log gives start 1's operating point
(branch currents i_..._na, inner nodes v_..._mv), which is printed again here, so that a missing line fails."""
import os
import re

import common as c
import settle

STARTS = ["none", "gstuck", "gouthi", "goutlo", "gdrghi", "bstuck", "bouthi", "boutlo", "both"]
PERIODS = 40
COLUMNS = ["time", "v(outp)", "v(outn)", "v(opp)", "v(opn)", "v(vgn)", "v(vbp)"]
OP_FIGURES = ["i_feed_g_na", "i_shunt_g_na", "i_replica_g_na", "i_load_g_na", "i_feed_b_na", "i_shunt_b_na",
              "i_replica_b_na", "v_srcg_mv", "v_drg_mv", "v_eg_mv", "v_srcp_mv", "v_drt_mv"]


def settles(w, n=PERIODS):
    """(G pair's settling period, B pair's) of one start's record."""
    t = w["time"]
    return (settle.cm_settle_period(t, [(w["v(outp)"], w["v(outn)"], w["v(vgn)"])], n=n),
            settle.cm_settle_period(t, [(w["v(opp)"], w["v(opn)"], w["v(vbp)"])], n=n))


def op_figures(log_text):
    """The figures that the deck echoes after its operating point, by name."""
    got = {}
    for name in OP_FIGURES:
        m = re.search(rf"^{name} = (\S+)\s*$", log_text, re.M)
        if not m:
            raise c.MeasureError(f"the log has no line {name} = ...")
        try:
            got[name] = float(m.group(1))
        except ValueError as e:
            raise c.MeasureError(f"{name}: unreadable value {m.group(1)!r}") from e
    return got


def main():
    d = c.run_dir()
    for name, v in op_figures(c.read_log(d)).items():
        c.emit(name, v, "{:.2f}")
    for k, name in enumerate(STARTS, 1):
        g, b = settles(c.read_table(os.path.join(d, f"start_{k}.txt"), COLUMNS))
        c.emit(f"g_settle_{name}", g, "{:d}")
        c.emit(f"b_settle_{name}", b, "{:d}")


if __name__ == "__main__":
    c.main_guard(main)
