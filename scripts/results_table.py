#!/usr/bin/env python3
# ======================================================================================================================
# results_table.py: the README's table of results from signoff runs
# ======================================================================================================================
"""The README's table of results, made from signoff runs' spec/values.csv.

For each row of the specification and the project's own rows (signoff/kedra.toml, then the drawn core's
signoff/kedra_core.toml) it prints the limit, the netlist the figure was simulated on, and, at each corner, the worst
value that the run measured (over the mismatch samples where the row has them), marking a value outside its limit.
The table names the run folders and the commit it was made from; the README says that this script made it.

Usage: python3 scripts/results_table.py [--run build/signoff/kedra] [--core-run build/signoff/kedra_core] [--commit H]
"""
import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib

CORNERS = ["tt_1v20_27c", "ss_1v08_0c", "ff_1v32_70c"]


def rows_and_limits(config):
    rows = []
    with open(config, "rb") as f:
        top = tomllib.load(f)
    files = [top]
    inc = top.get("include")
    for path in ([inc] if isinstance(inc, str) else inc or []):
        with open(path, "rb") as f:
            files.insert(0, tomllib.load(f))
    for doc in files:
        rows += doc.get("spec", [])
    return rows


def limit_text(r):
    lo, hi, u = r.get("min"), r.get("max"), r.get("unit", "")
    if lo is not None and hi is not None:
        t = f"{lo:g} to {hi:g}"
    elif lo is not None:
        t = f">= {lo:g}"
    else:
        t = f"<= {hi:g}"
    return (t + f" {u}").strip() + (" (stretch)" if r.get("stretch") else "")


# what each bench's figures are simulated on
BENCH_NETLIST = {
    "gain":       "core extracted, other blocks schematic; clocks from the timing logic (d_cosim)",
    "model":      "model (Icarus) against transistors (core extracted)",
    "logic":      "RTL (Icarus)",
    "flow":       "routed logic (OpenROAD)",
    "core_ratio": "core extracted",
    "electrode":  "core extracted, other blocks schematic; 51 kohm a side, BST high",
    "zin_low":    "core extracted, other blocks schematic; BST low",
    "boost":      "core extracted, other blocks schematic; choppers frozen, inputs open",
}
DEFAULT_NETLIST = "core extracted, other blocks schematic"


def run_label(path):
    """A run folder as the project names it (build/signoff/NAME), whichever clone it lies in."""
    path = os.path.normpath(path)
    i = path.find("build" + os.sep)
    return path[i:] if i >= 0 else path


def run_figures(run, bench):
    """{corner: {name: value}} from the `name = number` lines of a bench's runs (run.log, post.log, command.log)."""
    base = os.path.join(run, "spec", bench)
    out = {}
    if not os.path.isdir(base):
        return out
    for corner in sorted(os.listdir(base)):
        figs = {}
        for root, _, files in os.walk(os.path.join(base, corner)):
            for f in ("run.log", "post.log", "command.log"):
                if f in files:
                    for line in open(os.path.join(root, f), errors="replace"):
                        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
                        if m:
                            try:
                                figs.setdefault(m.group(1), float(m.group(2)))
                            except ValueError:
                                pass
        out[corner] = figs
    return out


def model_cell(r, model):
    """The model's column: the model's own figure for a row that the model predicts (the closed-loop gain)."""
    if r["figure"] != "gain.gain_db":
        return ""
    xs = [model.get(c, {}).get("model_gain_db") for c in CORNERS if r.get("corners") is None or c in r["corners"]]
    return " / ".join("not run" if x is None else f"{x:.4g}" for x in xs)


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.exists(path):
        sys.exit(f"results_table: {path} is missing: run signoff first")
    values = {}
    with open(path) as f:
        for v in csv.DictReader(f):
            corner = v["where"].split()[0]
            try:
                x = float(v["value"])
            except ValueError:
                continue
            values.setdefault((v["row"], corner), []).append(x)
    return values


RIPPLE_TEXT = ("Ripple is half the peak-to-peak of OUTP-OUTN over periods 61 to 100, the 2 kHz tone fitted "
               "out, referred to the input (over the gain of 100): an amplitude, which read as peak-to-peak doubles.")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default="build/signoff/kedra")
    ap.add_argument("--core-run", default="build/signoff/kedra_core")
    ap.add_argument("--commit", default=None)
    a = ap.parse_args()
    commit = a.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                        text=True).stdout.strip()
    model = run_figures(a.run, "model")
    print(f"| Row | Limit | Netlist | {' | '.join(CORNERS)} | Model |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for config, run in (("signoff/kedra.toml", a.run), ("signoff/kedra_core.toml", a.core_run)):
        values = read_values(run)
        for r in rows_and_limits(config):
            bench = "core_ratio" if config.endswith("kedra_core.toml") else r["figure"].split(".")[0]
            print_row(r, values, BENCH_NETLIST.get(bench, DEFAULT_NETLIST), model_cell(r, model))
    print(f"\nMade by scripts/results_table.py from `signoff run signoff/kedra.toml` ({run_label(a.run)}) and `signoff"
          f" run signoff/kedra_core.toml` ({run_label(a.core_run)}) at commit {commit}. Worst value over the mismatch samples where a"
          " row has them; **unmet** marks a value outside its limit. Model: the model's closed-loop gain at the"
          " corners the row is judged at (the model bench), beside the transistors'. " + RIPPLE_TEXT)


def row_cells(r, values):
    """The worst value at each corner of one row, as table cells."""
    cells = []
    for c in CORNERS:
        xs = values.get((r["name"], c))
        if not xs:
            cells.append("not run" if r.get("corners") is None or c in r.get("corners", []) else "-")
            continue
        worst = max(xs) if r.get("max") is not None and r.get("min") is None else min(xs)
        if r.get("min") is not None and r.get("max") is not None:
            worst = max(xs, key=lambda x: max(r["min"] - x, x - r["max"]))
        bad = (r.get("max") is not None and worst > r["max"]) or (r.get("min") is not None and worst < r["min"])
        n = f" ({len(xs)} samples)" if len(xs) > 1 else ""
        cells.append(f"{'**' if bad else ''}{worst:.4g}{' unmet**' if bad else ''}{n}")
    return cells


def print_row(r, values, netlist, model_cell):
    print(f"| {r['name']} | {limit_text(r)} | {netlist} | {' | '.join(row_cells(r, values))} | {model_cell} |")

if __name__ == "__main__":
    main()
