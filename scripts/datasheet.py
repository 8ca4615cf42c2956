#!/usr/bin/env python3
# ======================================================================================================================
# datasheet.py: doc/datasheet.md from the last signoff runs
# ======================================================================================================================
"""`make datasheet`: writes doc/datasheet.md from the last `signoff run` of signoff/kedra.toml and
signoff/kedra_core.toml (their spec/values.csv and each run's printed figures), the netlists' port lists,
signoff/pending and the committed plots. It simulates nothing: every figure names the run that made it. It fails
if a run, a file or a port's description is missing.

Usage: python3 scripts/datasheet.py [--run build/signoff/kedra] [--core-run build/signoff/kedra_core]
                                    [--commit H] [--out doc/datasheet.md]
"""
import argparse
import glob
import json
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(__file__))
import results_table as rt  # noqa: E402

CORNERS = rt.CORNERS

# ---- words that the netlists do not hold ---------------------------------------------------------------------------
# kedra's ports (ip/kedra.spice, .subckt kedra); every port of the netlist must be described here
KEDRA_PORTS = {
    "VDD":   ("supply", "1.08 to 1.32 V"),
    "VSS":   ("supply", "ground"),
    "INP":   ("input", "differential input through CH1 and C_S. Differential DC: at most about +-4 mV, which the output's "
                       "+-0.4 V full scale over the gain of 100 allows (CH1 chops a DC like the signal; 10 mV drives "
                       "the output to 0.99 V, DR23; the electrode-offset servo that would widen it is not in the product yet: "
                       "signoff/pending, kedra_servo). Common mode: run "
                       "at vdd/2 with a 10 mV peak common-mode tone (electrode and zin_low benches); no other level "
                       "was simulated"),
    "INN":   ("input", "differential input, the other side"),
    "OUTP":  ("output", "differential output, common mode vdd/2 (CMFB2); +-0.2 V a side at full scale"),
    "OUTN":  ("output", "differential output, the other side"),
    "IBIAS": ("input", "bias current, 200 nA into the pin (an NMOS diode to VSS)"),
    "PH1":   ("input", "chopping clock, phase 1 (from kedra_timing), high in the first half period"),
    "PH2":   ("input", "chopping clock, phase 2, non-overlapping with PH1"),
    "RRLP":  ("input", "RRL pulse: the 20.48 MHz clock's high phase at T/4 and 3T/4 (from kedra_timing)"),
    "PRE":   ("input", "precharge: ties GN to VGN and GP to VBP; high in reset and four periods after it"),
    "FS":    ("input", "fast settle (from kedra_timing: high for 40 periods after PRE and on request), for the "
                       "electrode-offset servo's start-up; not connected inside while the servo is not in the product "
                       "(signoff/pending, kedra_servo)"),
    "PD":    ("input", "power-down, active high: every current off, the bias tree's too; GN and GP parked through "
                       "PRE, which the logic holds high in PD, and the outputs parked. A static level (0 in every "
                       "bench but pd); IBIAS's source is to be turned off with it"),
    "BST":   ("input", "boost: high (the product's mode, every bench but zin_low) returns the charge that C_S draws "
                       "from the output through C_B: the input impedance at 2 kHz rises from about 0.8 to about 8 Mohm "
                       "(section 6; the 10 Mohm asked is not met); low leaves the chopped C_S alone. A static level "
                       "(0 or vdd)"),
}
TIMING_PORTS = {
    "clk":   "20.48 MHz clock (512 cycles a chopping period)",
    "rst_n": "active-low reset; release with vdd in range and clk running",
    "ph1":   "high in cycles 2 to 253 of each period",
    "ph2":   "high in cycles 258 to 509",
    "rrlp":  "clk's high phase in cycles 128 and 384, every period once pre is low",
    "pre":   "high in reset and for 2048 cycles (four periods) from the release, and while pd is high",
    "pd":    "power-down, active high, asynchronous: resets the logic as rst_n does and stops its clock at a clock "
             "gate; pre stays high, ph1, ph2, rrlp and fs low; on release pre for four periods, then fs",
    "fsr":   "fast-settle request, a level, sampled once a period through a two-stage synchroniser: fs follows "
             "for 40 periods (a request must last over 25 us to be seen for sure)",
    "fs":    "fast settle for the servo: high for 40 periods after pre falls and after a request",
}
CONDITIONS = [
    ("Supply VDD", "1.08", "1.20", "1.32", "V"),
    ("Temperature", "0", "27", "70", "C"),
    ("Bias current into IBIAS", "", "200", "", "nA"),
    ("Clock of kedra_timing", "", "20.48", "", "MHz"),
    ("Chopping frequency f_CH (clock / 512)", "", "40", "", "kHz"),
    ("Load on each output", "", "2", "", "pF"),
    ("Source resistance, each input (benches; electrode bench 51)", "", "1", "", "kohm"),
    ("Input common mode (benches)", "", "vdd/2", "", "V"),
]
# the netlist each bench's figures were simulated on
NETLIST = {
    "gain":     "transistors (core extracted, other blocks schematic), clocks from rtl/kedra_timing.sv through d_cosim",
    "chop":     "transistors (core extracted, other blocks schematic), timed clocks",
    "settle":   "transistors (core extracted, other blocks schematic), timed clocks",
    "electrode": "transistors (core extracted, other blocks schematic), timed clocks, 51 kohm a side, BST high",
    "zin_low":  "transistors (core extracted, other blocks schematic), timed clocks, BST low",
    "boost":    "transistors (core extracted, other blocks schematic), choppers frozen, inputs open",
    "noise":    "transistors (core extracted, other blocks schematic), choppers frozen",
    "pm":       "transistors (core extracted, other blocks schematic), choppers frozen",
    "model":    "model (Icarus) against a transistor run (core extracted)",
    "pd":       "transistors (core extracted, other blocks schematic), PD high, IBIAS's source off, PRE high, clocks stopped",
    "logic":    "RTL (Icarus)",
    "flow":     "routed logic (OpenROAD, its slow and fast corners)",
    "core_ratio": "core extracted",
}
DIAGRAM = r"""
                                PBT ─[PMOS tail, 7.2 uA]
                                            │ PS
    PH1 PH2 (f_CH 40 kHz)       GP ─[PMOS pair]─┐           RRLP: 24.4 ns at T/4, 3T/4       PH1 PH2
 INP ─1k─[CH1]─C_S─┬─ GN ─[NMOS pair]───────────┴─ O1 ─┬─[CH2]─ A2 ─[amp2: Miller, f_u 31 kHz]─┬─► OUTP/OUTN (2 pF)
 INN ─1k─[CH1]─C_S─┤  ├─ C_INT (20 pF) ─ GP     │      │                                      │        ▲ CMC2
       X ┘   ▲     │  └─ C_D ─ DP/DN (on VCM: the servo is not in)                              │        │
             │     │              [NMOS tail ◄ CMC1]    ├─► rrl_ota (chopped, A 1.4) ┬─ R_sw ─► GN ├─► sc_cmfb2
             │     │                                   │                            └─ R_sw ─► GP │
             │     │                                   └─► sc_cmfb1 ─► CMC1                       │
             │     └─ C_F ─[CH3]◄─────────────────────────────────────────────────────────────────┤
             └──── C_B ─[CHB]─[BST gates]◄────────────────────────────────────────────────────────┘
 PRE (4 periods): GN to VGN, GP to VBP       IBIAS ─[bias: mirror arrays, PRE boost]─► NB, PB, PBT, VBP, VGN, VCM
 PD: the bias tree off (NB, VGN to VSS; PB, PBT, VBP to VDD; VCM's divider open), amp2 off, outputs to VSS, PRE held high
 clk 20.48 MHz, rst_n, pd, fsr ─[kedra_timing: 512 cycles a period]─► PH1, PH2, RRLP, PRE, FS;  BST: static (boost on)
"""
PLOTS = [
    ("pd_release_tt.png", "The start after PD's release against the start from power-up, tt, run once outside CI "
                          "(benches/run_outside.sh pd_release tt_1v20_27c; doc/design-note.md, \"Power over mismatch and "
                          "power-down\")."),
    ("kedra_core_layout.png", "The drawn core (layout/plot_core.py from `make core`'s GDS)."),
    ("kedra_timing_layout.png", "The routed timing logic (flow/, from `make flow`'s GDS)."),
    ("gain_tt.png", "The gain bench at tt, from power-up (scripts/plots.py, from the signoff run)."),
    ("spikes_tt.png", "One chopping period of the gain bench's output at tt, with the tone fitted out (scripts/plots.py, "
                      "from the signoff run)."),
    ("settle_tt.png", "RRL settling at tt (scripts/plots.py, from the signoff run)."),
    ("loops_tt.png", "Loop gains at tt, choppers frozen (scripts/plots.py, from the signoff run)."),
]


class DatasheetError(Exception):
    pass


# ---- reading ---------------------------------------------------------------------------------------------------------
def subckt_ports(path, name):
    text = open(path).read()
    m = re.search(rf"^\.subckt\s+{name}\s+((?:.*\n\+.*)*.*)$", text, re.M | re.I)
    if not m:
        raise DatasheetError(f"{path}: no .subckt {name}")
    return m.group(1).replace("\n+", " ").split()


def module_ports(path, name):
    text = open(path).read()
    m = re.search(rf"module\s+{name}\s*\((.*?)\);", text, re.S)
    if not m:
        raise DatasheetError(f"{path}: no module {name}")
    ports = []
    for line in m.group(1).splitlines():
        p = re.match(r"\s*(input|output)\s+(?:logic|wire)?\s*(?:\[[^]]*\])?\s*(\w+)", line)
        if p:
            ports.append((p.group(2), p.group(1)))
    return ports


def limits_rows():
    with open("signoff/kedra.limits.toml", "rb") as f:
        return tomllib.load(f).get("spec", [])


def pending_rows():
    rows = []
    for line in open("signoff/pending"):
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


def fmt(x, digits=4):
    return "-" if x is None else f"{x:.{digits}g}"


STARTS_TEXT = ("Starts: the chop bench (offset, ripple, PSRR, power_mc) and the settle bench start as rst_n asks, the "
               "supply ramping with the timing logic's reset held and the logic released four periods later, and count "
               "their periods from the release; the gain bench's logic runs in the simulation and is released 0.5 us "
               "after the supply is in range; the electrode and zin_low benches run their clocks from the start of the "
               "supply's ramp.")


# ---- writing ---------------------------------------------------------------------------------------------------------
def results_section(lines, config, run, bench_of):
    values = rt.read_values(run)
    lines.append("| Row | Limit | Simulated on | " + " | ".join(CORNERS) + " |")
    lines.append("|---|---|---|" + "---|" * len(CORNERS))
    for r in rt.rows_and_limits(config):
        bench = r["figure"].split(".")[0]
        cells = rt.row_cells(r, values)
        lines.append(f"| {r['name']} | {rt.limit_text(r)} | {NETLIST.get(bench_of(bench), bench)} | "
                     + " | ".join(cells) + " |")


def corner_rows(lines, figures, rows, mid=""):
    """One table line a figure: its name, `mid` (further cells), its value at each corner, its unit."""
    for key, name, unit in rows:
        lines.append(f"| {name} | {mid}" + " | ".join(fmt(figures.get(c, {}).get(key)) for c in CORNERS) + f" | {unit} |")


def build(a):
    for path in (a.run, a.core_run):
        if not os.path.exists(os.path.join(path, "spec", "values.csv")):
            raise DatasheetError(f"{path}/spec/values.csv is missing: run `make test` (signoff run) first")
    report = json.load(open(os.path.join(a.run, "report.json")))
    core_report = json.load(open(os.path.join(a.core_run, "report.json")))
    commit = a.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                        text=True).stdout.strip()
    run_name = (f"`signoff run signoff/kedra.toml` ({rt.run_label(a.run)}, verdict SIGNOFF {report['verdict']}) and "
                f"`signoff run signoff/kedra_core.toml` ({rt.run_label(a.core_run)}, verdict SIGNOFF "
                f"{core_report['verdict']}), commit {commit}")
    L = []
    L += ["# kedra datasheet", "",
          f"Generated by scripts/datasheet.py (`make datasheet`) from {run_name}. Every figure below comes from that "
          "run unless its table names another; the script simulates nothing. Do not edit this file by hand.", ""]

    # 1
    L += ["## 1. Description", "",
          "kedra is a chopper-stabilised, capacitively coupled instrumentation amplifier for the biopotential front "
          "end of a wearable patch, on IHP SG13G2 with sg13_lv MOS: 40 dB closed-loop gain (C_S/C_F = 100), at most "
          "25 nV/rtHz input-referred around the chopping frequency, at most 11 uW at 1.2 V, from 1.08 to 1.32 V and "
          "0 to 70 C. It follows the push-pull inverter-input amplifier with a capacitor-reuse ripple reduction loop "
          "(RRL) of Hu, Lin and Gupta, \"A 197.1-uW Wireless Sensor SoC With an Energy-Efficient Analog Front-End "
          "and a Harmonic Injection-Locked OOK TX\", IEEE TCSI 2021, section III. The timing logic kedra_timing "
          "makes the chopping clocks, the RRL pulses and the precharge from a 20.48 MHz clock. The block diagram:",
          "", "```" + DIAGRAM + "```", "",
          "The signal enters through CH1 and C_S onto the NMOS gates GN; C_INT couples GN to the PMOS gates GP, so "
          "both devices of the push-pull pair amplify it; CH2 demodulates stage 1's output O1 into amp2, and CH3 "
          "returns the output through C_F. The RRL OTA senses O1's up-modulated offset and corrects GN and GP through "
          "switched rhigh resistors. Two switched-capacitor CMFB loops set O1's and the output's common mode.", ""]
    # the headline: the amplifier's power, the logic's, and their sum (DR25)
    g = rt.run_figures(a.run, "gain")                   # also section 6b's spikes
    fl = next(iter(rt.run_figures(a.run, "flow").values()), {})   # also section 7
    amp = g.get("tt_1v20_27c", {}).get("power_uw")
    pdf = rt.run_figures(a.run, "pd").get("tt_1v20_27c", {})
    if amp is None or "power_uw" not in fl or "idd_pd_na" not in pdf or "standby_uw" not in fl:
        raise DatasheetError("the headline needs gain's power_uw at tt, flow's power_uw and standby_uw, pd's idd_pd_na")
    L += ["**Power at 1.2 V, typical corner.** "
          f"Amplifier {fmt(amp)} uW (gain bench, with IBIAS's 200 nA and the clock inverters), timing logic "
          f"{fmt(fl['power_uw'])} uW (flow bench, typical Liberty, activities from its gate-level run; its row asks "
          f"at most 2 and is pending), together {fmt(amp + fl['power_uw'])} uW. "
          f"Power-down (PD high): amplifier {fmt(pdf['idd_pd_na'])} nA (pd bench), logic "
          f"{fmt(fl['standby_uw'])} uW with its clock still running at the input "
          f"({fmt(fl.get('leakage_uw'))} uW of leakage with the clock stopped).", ""]

    # 2
    L += ["## 2. Ports", "", "The amplifier's ports, from `.subckt kedra` in ip/kedra.spice:", "",
          "| Port | Direction | Description |", "|---|---|---|"]
    for p in subckt_ports("ip/kedra.spice", "kedra"):
        if p not in KEDRA_PORTS:
            raise DatasheetError(f"port {p} of kedra has no description in scripts/datasheet.py")
        d, text = KEDRA_PORTS[p]
        L.append(f"| {p} | {d} | {text} |")
    L += ["", "The timing logic's ports, from `module kedra_timing` in rtl/kedra_timing.sv:", "",
          "| Port | Direction | Description |", "|---|---|---|"]
    for p, d in module_ports("rtl/kedra_timing.sv", "kedra_timing"):
        if p not in TIMING_PORTS:
            raise DatasheetError(f"port {p} of kedra_timing has no description in scripts/datasheet.py")
        L.append(f"| {p} | {d} | {TIMING_PORTS[p]} |")
    L.append("")

    # 2b: how each block works (doc/blocks.md, the text that the netlists' headers held)
    if not os.path.exists("doc/blocks.md"):
        raise DatasheetError("doc/blocks.md is missing")
    blocks = open("doc/blocks.md").read().strip()
    blocks = re.sub(r"^(#+) ", r"##\1 ", blocks, flags=re.M)   # its sections sit under "The blocks"
    L += ["### The blocks", "", "How each block of ip/ works, with its ports and the figures of its own block benches "
          "(doc/blocks.md, which names the bench or run behind each figure):", "", blocks, ""]

    # 3
    L += ["## 3. Operating conditions", "",
          "The conditions under which the results of section 4 hold; the three corners are tt_1v20_27c (typical "
          "devices and passives), ss_1v08_0c (slow devices, wcs resistors and capacitors) and ff_1v32_70c (fast, "
          "bcs):", "", "| Parameter | Min | Typ | Max | Unit |", "|---|---|---|---|---|"]
    L += [f"| {n} | {lo} | {ty} | {hi} | {u} |" for n, lo, ty, hi, u in CONDITIONS]
    L.append("")

    # 4
    L += ["## 4. Results", "",
          "Each row of the specification and of the project at each corner it is judged at, the worst value over the "
          "mismatch samples where a row has them (**unmet** marks a value outside its limit, - a corner the row is "
          "not judged at). The column \"Simulated on\" names the netlist: the drawn core is extracted (capacitance) "
          "in every transistor bench; the other blocks are schematic. " + rt.RIPPLE_TEXT + " " + STARTS_TEXT, ""]
    results_section(L, "signoff/kedra.toml", a.run, lambda b: b)
    L += ["", "The drawn core's own row (signoff/kedra_core.toml, the extracted core alone):", ""]
    results_section(L, "signoff/kedra_core.toml", a.core_run, lambda b: "core_ratio")
    L.append("")

    # 5
    model = rt.run_figures(a.run, "model")
    L += ["## 5. Transistors against the model", "",
          "The model bench fits model/kedra.sv from block runs at each corner, runs it in Icarus and runs the "
          "transistors' chopped closed-loop gain itself (the same stimulus as the gain bench, timed clocks); "
          "gain_err_db is their difference at the 2 kHz tone, thd_db the model's THD on a 54 Hz full-scale tone:",
          "", "| Corner | Transistors (dB) | Model (dB) | gain_err_db | thd_db |", "|---|---|---|---|---|"]
    for c in CORNERS:
        f = model.get(c, {})
        L.append(f"| {c} | {fmt(f.get('tr_gain_db'), 5)} | {fmt(f.get('model_gain_db'), 5)} | "
                 f"{fmt(f.get('gain_err_db'), 3)} | {fmt(f.get('thd_db'), 4)} |")
    longs = sorted(glob.glob("doc/model_long_*.md"))
    if not longs:
        raise DatasheetError("no doc/model_long_*.md: run make model-long (the model's runs too long for CI)")
    for path in longs:
        L += ["", f"Model runs too long for CI (`make model-long`), recorded in {path} by the run that made them:",
              "", re.sub(r"^(#+) ", r"###\1 ", open(path).read().strip(), flags=re.M)]
    L.append("")

    # 6
    el = rt.run_figures(a.run, "electrode")
    zl = rt.run_figures(a.run, "zin_low").get("tt_1v20_27c", {})
    L += ["## 6. Input impedance, the electrode and CMRR", "",
          "From the electrode bench at every corner (BST high, 51 kohm in each input: the resistance of the ECG "
          "standards' electrode imbalance network, which the ECG band sees) and the zin_low bench at tt_1v20_27c (BST "
          "low, 1 kohm a side), in the same run: a 1 mV differential tone at 2 kHz at the source and a 10 mV "
          "common-mode tone at 1 kHz at once. The input impedance comes from the charge the sources deliver, "
          "integrated before any resampling (the chopper's input current is a train of spikes: DR21).", "",
          "| Figure | BST | " + " | ".join(CORNERS) + " | Unit |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    corner_rows(L, el, (("zin_mohm", "Differential input impedance at 2 kHz", "Mohm"),
                        ("zin_rpar_mohm", "its parallel resistance", "Mohm"),
                        ("zin_cpar_pf", "its parallel capacitance", "pF"),
                        ("gain_db", "Gain at 2 kHz behind 51 kohm a side", "dB"),
                        ("a_cm_db", "Common-mode to differential gain at 1 kHz", "dB"),
                        ("cmrr_db", "CMRR", "dB")), "high | ")
    for key, name, unit in (("zin_mohm", "Differential input impedance at 2 kHz, 1 kohm a side", "Mohm"),
                            ("zin_rpar_mohm", "its parallel resistance", "Mohm")):
        L.append(f"| {name} | low | {fmt(zl.get(key))} | - | - | {unit} |")
    L.append("")
    if any(f.get("cmrr_floor_limited") for f in el.values()):
        L += ["At a corner the common-mode response lies under three times the DFT floor: its CMRR is a lower bound.",
              ""]
    L += ["With an electrode off (an input open) and BST high, the boost loop's gain with the inputs open (row "
          "boost_loop_open, frozen AC) stays under 1, so the loop does not latch. Run outside CI (not in the results "
          "above): a copy of the electrode deck with both inputs through 1 Gohm at tt_1v20_27c, nominal devices, the "
          "drawn core extracted, 100 periods from power-up: OUTP-OUTN stays within 1.1 mV and ends at 0.05 mV over "
          "periods 91 to 100; with mismatch (two samples, before the redraw, on an estimate of the wiring) it drifted "
          "to 3 to 9 mV in 2.5 ms (25.6 mV at most on the way) without reaching a rail (doc/design-note.md, "
          "\"Boost and C_D\").", ""]

    # 6b
    L += ["### Chopping-edge spikes", "",
          "After each chopping edge the output carries a spike while stage 1 settles at O1 and amp2 integrates "
          "(DR26). From the gain bench at every corner (1 mV peak at 2 kHz, about 100 mV out): the tone and the mean "
          "fitted out, each half period's residual taken against a line through its settled second half. The "
          "spikes scale with the signal, so spike_peak_frac holds at any level below full scale: an ADC that samples "
          "the output should do so late in each half period.", "",
          "| Figure | " + " | ".join(CORNERS) + " | Unit |", "|---|" + "---|" * len(CORNERS) + "---|"]
    corner_rows(L, g, (("spike_peak_frac", "Largest spike over the output's amplitude", ""),
                       ("spike_peak_mv", "Largest spike at 1 mV in", "mV"),
                       ("spike_width_us", "Width: the edge to the last tenth of a spike (median)", "us")))
    L.append("")

    # 7
    logic = rt.run_figures(a.run, "logic")
    lg = next(iter(logic.values()), {})
    L += ["## 7. Timing logic", "",
          "rtl/kedra_timing.sv, checked by its Icarus bench and reset test (bench logic) and taken through the kit's "
          "OpenROAD flow for ihp-sg13g2 (bench flow), both in the same run. The gain bench runs the logic itself "
          "during the chopped transient (ngspice d_cosim with Icarus, its outputs through bridges and kit inverters "
          "into the amplifier) at every corner; the chop, settle, electrode and zin_low benches keep timed sources with the "
          "logic's timing (benches/common/timed_clocks.inc), and the noise and pm benches freeze the choppers.", "",
          "| Figure | Value |", "|---|---|"]
    for k, v in sorted(lg.items()):
        L.append(f"| logic: {k} | {fmt(v, 6)} |")
    for k, v in sorted(fl.items()):
        L.append(f"| flow: {k} | {fmt(v, 6)} |")
    if "power_uw" in fl:
        L += ["", f"The logic's power at 20.48 MHz from the flow (typical Liberty at 1.2 V, every net's activity from a "
              f"gate-level run of the routed netlist): {fmt(fl['power_uw'])} uW in operation, apart from the "
              "amplifier's (the power row counts the amplifier and its clock inverters only)."]
    if "standby_uw" in fl and "leakage_uw" in fl:
        L += ["", f"The logic's standby with PD high: {fmt(fl['standby_uw'])} uW with the 20.48 MHz clock still "
              f"running at its input (its clock gate's own clock pin), {fmt(fl['leakage_uw'])} uW of leakage with "
              "the clock stopped (report_power at the typical Liberty over the gate-level run's PD window)."]
    L.append("")

    # 8
    L += ["## 8. Limits held and open items", "",
          "The specification's limits, held unchanged (signoff/kedra.limits.toml, an equal copy of the locked "
          "file):", "", "| Row | Figure | Limit | Corners |", "|---|---|---|---|"]
    for r in limits_rows():
        L.append(f"| {r['name']} | {r['figure']} | {rt.limit_text(r)} | {', '.join(r.get('corners', CORNERS))} |")
    L += ["", "What is not met or not built yet, from signoff/pending (rows with a colon are read by signoff):", "",
          "| Key | Reason |", "|---|---|"]
    for k, reason in pending_rows():
        L.append(f"| {k} | {reason.replace('|', '/')} |")
    L.append("")

    # 9
    L += ["## 9. Layout and curves", ""]
    for png, caption in PLOTS:
        if not os.path.exists(os.path.join("doc", "plots", png)):
            raise DatasheetError(f"doc/plots/{png} is missing")
        L += [f"![{png}](plots/{png})", "", caption, ""]
    return "\n".join(L) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default="build/signoff/kedra")
    ap.add_argument("--core-run", default="build/signoff/kedra_core")
    ap.add_argument("--commit", default=None)
    ap.add_argument("--out", default="doc/datasheet.md")
    a = ap.parse_args()
    try:
        text = build(a)
    except (DatasheetError, OSError, KeyError, ValueError) as e:
        sys.exit(f"datasheet: {e}")
    with open(a.out, "w") as f:
        f.write(text)
    print(f"datasheet: wrote {a.out}")


if __name__ == "__main__":
    main()
