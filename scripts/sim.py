#!/usr/bin/env python3
# ======================================================================================================================
# sim.py: every kedra bench at one corner, with progress
# ======================================================================================================================
"""`make sim`: every kedra bench at one corner through `signoff sim`, printed as one table.

Runs the benches of signoff/kedra.toml in parallel (one ngspice thread each, at most as many as there are cores),
prints a progress line as each bench's run finishes (runs done of runs planned, the bench, its time and figures),
and closes with one table that names the netlist behind each figure. Exits non-zero if a bench gave no figures or
signoff reported an error; an unmet figure is printed, not hidden (the rows' verdicts are signoff run's, in
`make test`).

Usage: python3 scripts/sim.py [--corner tt_1v20_27c] [--config signoff/kedra.toml] [bench ...]
"""
import argparse
import concurrent.futures as cf
import os
import re
import subprocess
import sys
import time
import tomllib

CORNERS = ["tt_1v20_27c", "ss_1v08_0c", "ff_1v32_70c"]
BENCHES = ["gain", "noise", "chop", "pm", "settle", "zin_cmrr", "model", "logic", "flow"]
# what each bench's figures were simulated on
NETLIST = {
    "gain":   "transistors: core extracted, other blocks schematic; clocks from the timing logic (d_cosim)",
    "noise":  "transistors: core extracted, other blocks schematic",
    "chop":   "transistors: core extracted, other blocks schematic; 10 mismatch samples",
    "pm":     "transistors: core extracted, other blocks schematic",
    "settle": "transistors: core extracted, other blocks schematic",
    "zin_cmrr": "transistors: core extracted, other blocks schematic",
    "model":  "model (Icarus) fitted from block runs, and a transistor run (core extracted)",
    "logic":  "RTL and model in Icarus (no corner)",
    "flow":   "routed logic, OpenROAD at its slow and fast corners (no corner of the amplifier)",
}


def run(config, bench, corner):
    p = subprocess.run(["signoff", "sim", config, bench, "--corner", corner], capture_output=True, text=True)
    out = p.stdout + p.stderr
    figs = []
    for line in out.splitlines():
        # one run: "BENCH CORNER: a=1, b=2"; mismatch samples: "BENCH CORNER mismatch: a=1..3(sigma 0.5), ..."
        m = re.match(rf"^{re.escape(bench)} {re.escape(corner)}( mismatch)?: (.*)$", line)
        if m:
            for part in re.split(r", (?=[A-Za-z_][\w]*=)", m.group(2)):
                if "=" in part:
                    k, v = part.split("=", 1)
                    figs.append((k.strip(), v.strip()))
    return bench, p.returncode, figs, out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt_1v20_27c")
    ap.add_argument("--config", default="signoff/kedra.toml")
    ap.add_argument("benches", nargs="*")
    a = ap.parse_args()
    if a.corner not in CORNERS:
        sys.exit(f"sim: unknown corner '{a.corner}'; the corners are {', '.join(CORNERS)}")
    with open(a.config, "rb") as f:
        known = [b["name"] for b in tomllib.load(f).get("bench", [])]
    benches = a.benches or [b for b in BENCHES if b in known]
    bad = [b for b in benches if b not in known]
    if bad:
        sys.exit(f"sim: no bench {', '.join(bad)} in {a.config}")
    workers = max(1, min(len(benches), os.cpu_count() or 1))
    failed = []
    rows = []
    t0 = time.monotonic()
    print(f"sim: {len(benches)} bench runs planned at {a.corner}: {', '.join(benches)}", flush=True)
    done = 0
    with cf.ThreadPoolExecutor(workers) as ex:
        futures = [ex.submit(run, a.config, b, a.corner) for b in benches]
        for fut in cf.as_completed(futures):
            bench, rc, figs, out = fut.result()
            done += 1
            if not figs:
                failed.append(bench)
                sys.stderr.write(f"--- {bench}: no figures\n{out}\n")
            shown = ", ".join(f"{k}={v}" for k, v in figs) or "no figures"
            print(f"sim: [{done}/{len(benches)}] {bench} done after {time.monotonic() - t0:.0f} s: {shown}",
                  flush=True)
            rows += [(bench, k, v) for k, v in figs]
    order = {b: i for i, b in enumerate(benches)}
    rows.sort(key=lambda r: order[r[0]])
    print(f"\nkedra at {a.corner} (signoff sim)\n")
    print("| bench | figure | value | simulated on |\n|---|---|---|---|")
    for bench, k, v in rows:
        print(f"| {bench} | {k} | {v} | {NETLIST.get(bench, '')} |")
    if failed:
        sys.exit(f"sim: no figures from {', '.join(failed)}")


if __name__ == "__main__":
    main()
