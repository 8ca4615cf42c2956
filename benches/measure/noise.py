#!/usr/bin/env python3
# ======================================================================================================================
# noise.py: input-referred noise figures from the noise bench's summaries
# ======================================================================================================================
"""noise bench (.noise of kedra_open with choppers frozen, PH1 high): per-device summaries, each holding ngspice's
integrated rms noise (onoise_total, inoise_total and onoise_total_<device>[_<source>]):
  fe_sum.txt   output O1, 0.95 to 1.05 f_CH, input source VIN;     out_sum.txt  output OUT, the same band;
  bb_sum.txt   output OUT, 0.1 to 2 kHz, input source VA2 (amp2's input);  spot_sum.txt  the same at 9 to 11 Hz;
  ref2_sum.txt output OUT, 1.9 to 2.1 kHz, source VA2;              ref1_sum.txt the same band, source VIN.
Where the chopped amplifier puts each source (DR10):
  fe_nv        the front end (every device but amp2's and the servo's) referred to the input at O1, 0.95 to 1.05 f_CH;
  amp2_bb_nv   amp2's own noise over 0.1 to 2 kHz, where it stays, referred to its own input (VA2) and from there
               to the amplifier's input by the factor k = (VA2 -> OUT)/(VIN -> OUT) at 2 kHz, about (C_S+C_par)/
               (C_S A1): the frozen loop is the chopped loop there, and not at 10 Hz;
  dsl_bb_nv    the servo's own noise (ip/dsl.spice, DR31) over 0.1 to 2 kHz, referred to the input through the
               input's gain over the same band (bbin_sum.txt: output OUT, input source VIN): its state H is chopped
               onto GN in step with CH1, so H's baseband noise lands in band (and its noise around f_CH does not:
               the servo's devices are taken out of fe); dsl_10hz_nv the same at 9 to 11 Hz (spotin_sum.txt);
               dsl_fch_nv what the frozen run put at f_CH, for information;
  vn_nv        sqrt(fe^2 + amp2_bb^2 + dsl_bb^2): the noise row's figure;
  amp2_10hz_nv amp2's share at 10 Hz (its flicker through A1), and vn_10hz_nv = sqrt(fe^2 + amp2_10hz^2 +
               dsl_10hz^2), the in-band density at 10 Hz (the project's row vn_10hz);
  vn_out_nv    the first cut's figure (all devices, output-referred at f_CH), for information;
  split_*_nv   the front end's device groups referred to the input at O1 (design note's split table);
  divider      GN's divider C_S/(C_S + C_F + C_D + C_par) at f_CH, from two AC runs (div1.txt: the input source
               alone; div2.txt: amp2's source alone): GN = d IN + b OUT, b = GN/OUT from div2, d = |GN - b OUT|/|IN|
               from div1 (differential values; C_par holds the gates with their Miller share and the wiring).
Every density is an integrated value over its band divided by the band's square root. The run fails if ngspice fell
back to a transient op, if a summary is missing, or if its device entries do not add up to its total."""
import math
import os

import common as c

BANDS = {"fe": (0.95 * c.F_CH, 1.05 * c.F_CH), "bb": (100.0, 2000.0), "spot": (9.0, 11.0),
         "out": (0.95 * c.F_CH, 1.05 * c.F_CH), "ref1": (1900.0, 2100.0), "ref2": (1900.0, 2100.0),
         "bbin": (100.0, 2000.0), "spotin": (9.0, 11.0)}
DSL = (".xdsl.",)  # the servo's devices (ip/dsl.spice)
GROUPS = [("pmos_pair", (".xcore.xmpp.", ".xcore.xmpn.")), ("nmos_pair", (".xcore.xmnp.", ".xcore.xmnn.")),
          ("reff_gp", ("_regpp", "_regpn")), ("reff_gn", ("_regnp", "_regnn")), ("ch1", (".xcore.xc1",)),
          ("tails", (".xcore.xmpt.", ".xcore.xmt.")), ("amp2", (".xamp2.",))]


def read_summary(path):
    """name -> value of a `print all` of a .noise summary plot; fails on a missing file or an unparsed line."""
    if not os.path.exists(path):
        raise c.MeasureError(f"{path}: missing (did the simulation run?)")
    out = {}
    for line in open(path):
        if not line.strip():
            continue
        name, sep, val = line.rpartition(" = ")
        try:
            out[name.strip().lower()] = float(val)
        except ValueError as e:
            raise c.MeasureError(f"{path}: unparsed line {line.strip()!r}") from e
        if not sep:
            raise c.MeasureError(f"{path}: unparsed line {line.strip()!r}")
    for k in ("onoise_total", "inoise_total"):
        if k not in out or not out[k] > 0:
            raise c.MeasureError(f"{path}: no positive {k}")
    return out


def devices(summary):
    """Each device's total output noise (rms): the onoise_total_<device> entries that are not one source of another
    entry (no shorter entry is a prefix of it up to an underscore). Their power must add up to onoise_total within
    2 %, which checks the reading."""
    keys = {k for k in summary if k.startswith("onoise_total_")}
    dev = {}
    for k in keys:
        cuts = [i for i, ch in enumerate(k) if ch == "_" and i > len("onoise_total")]
        if not any(k[:i] in keys for i in cuts):
            dev[k[len("onoise_total_"):]] = summary[k]
    total = math.sqrt(sum(v * v for v in dev.values()))
    if abs(total / summary["onoise_total"] - 1) > 0.02:
        raise c.MeasureError(f"device entries add to {total:.4g} V, onoise_total is {summary['onoise_total']:.4g} V")
    return dev


def referred_nv(summary, band, match=None):
    """The input-referred density (nV/rtHz) of the devices whose name holds one of `match` (all if None); None when
    no device name matches (an extracted netlist numbers its devices afresh)."""
    dev = devices(summary)
    picked = [v for k, v in dev.items() if match is None or any(m in "_" + k for m in match)]
    if not picked:
        return None
    on = math.sqrt(sum(v * v for v in picked))
    ratio = summary["inoise_total"] / summary["onoise_total"]
    return on * ratio / math.sqrt(band[1] - band[0]) * 1e9


def gain(summary):
    """The run's gain from its input source to its output: onoise_total over inoise_total."""
    return summary["onoise_total"] / summary["inoise_total"]


def figures(sums):
    """All figures from the eight summaries (dicts as read_summary gives)."""
    amp2 = {b: referred_nv(sums[b], BANDS[b], (".xamp2.",)) for b in ("fe", "bb", "spot")}
    missing = [b for b, v in amp2.items() if v is None]
    if missing:
        raise c.MeasureError(f"no device of amp2 in the {', '.join(missing)} summary")
    # the servo (DR31): its state H is chopped onto GN in step with CH1, so what H carries at baseband reaches the
    # input in band, and what it carries around f_CH does not; its devices are taken out of fe and counted at
    # baseband, referred through the input's own gain over the same band (bbin, spotin: input source VIN)
    dsl = {b: referred_nv(sums[b], BANDS[b], DSL) for b in ("fe", "bbin", "spotin")}
    missing = [b for b, v in dsl.items() if v is None]
    if missing:
        raise c.MeasureError(f"no device of the servo (dsl) in the {', '.join(missing)} summary")
    fe = math.sqrt(max(referred_nv(sums["fe"], BANDS["fe"]) ** 2 - amp2["fe"] ** 2 - dsl["fe"] ** 2, 0.0))
    k = gain(sums["ref2"]) / gain(sums["ref1"])
    bb = amp2["bb"] * k
    s10 = amp2["spot"] * k
    f = {"vn_nv": math.sqrt(fe ** 2 + bb ** 2 + dsl["bbin"] ** 2), "fe_nv": fe, "amp2_bb_nv": bb,
         "vn_10hz_nv": math.sqrt(fe ** 2 + s10 ** 2 + dsl["spotin"] ** 2),
         "amp2_10hz_nv": s10, "amp2_ref_k": k, "dsl_bb_nv": dsl["bbin"], "dsl_10hz_nv": dsl["spotin"],
         "dsl_fch_nv": dsl["fe"],
         "vn_out_nv": sums["out"]["inoise_total"] / math.sqrt(BANDS["out"][1] - BANDS["out"][0]) * 1e9}
    for name, match in GROUPS:
        f[f"split_{name}_nv"] = referred_nv(sums["fe"], BANDS["fe"], match)
    return f


def divider(div1, div2):
    """GN's divider d from the two AC runs, each a dict of complex differential values: div1 (gn, out, in) with the
    input source alone, div2 (gn, out) with amp2's source alone. GN = d IN + b OUT; b = gn2/out2 from div2."""
    if div2["out"] == 0 or div1["in"] == 0:
        raise c.MeasureError("divider: no signal at OUT in div2 or at the input in div1")
    b = div2["gn"] / div2["out"]
    return abs((div1["gn"] - b * div1["out"]) / div1["in"])


def read_ac(path, names):
    """Complex values name -> re + j im from one row of a wrdata file with columns real(name) imag(name)."""
    need = [f"{p}({n})" for n in names for p in ("real", "imag")]
    w = c.read_table(path, need)
    if len(w[need[0]]) != 1:
        raise c.MeasureError(f"{path}: {len(w[need[0]])} rows, not one frequency")
    return {n: complex(w[f"real({n})"][0], w[f"imag({n})"][0]) for n in names}


def main():
    d = c.run_dir()
    c.read_log(d)
    sums = {k: read_summary(os.path.join(d, f"{k}_sum.txt")) for k in BANDS}
    div1 = read_ac(os.path.join(d, "div1.txt"), ("div1_gn", "div1_out", "div1_in"))
    div2 = read_ac(os.path.join(d, "div2.txt"), ("div2_gn", "div2_out"))
    div = divider({k[5:]: v for k, v in div1.items()}, {k[5:]: v for k, v in div2.items()})
    for name, v in figures(sums).items():
        if v is None:  # a split group: not a figure, a note (the extracted core's devices have new names)
            print(f"note: {name} not split: no device of that name in this netlist")
            continue
        c.emit(name, v, "{:.3f}")
    c.emit("divider", div, "{:.4f}")


if __name__ == "__main__":
    c.main_guard(main)
