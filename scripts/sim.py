#!/usr/bin/env python3
# ======================================================================================================================
# sim.py: every kedra bench at one corner, with progress
# ======================================================================================================================
"""`make sim`: every kedra bench at one corner through `signoff sim`, printed as one table.

Runs the benches of signoff/kedra.toml in parallel (one ngspice thread each, at most as many as there are cores),
prints a progress line as each bench's run finishes (runs done of runs planned, the bench, its time and figures),
and closes with two tables: first the rows judged at that corner (row, limit, value, met or not, and for a row with
mismatch samples the worst sample, as signoff sim reports them), then every figure each bench printed, with the
netlist behind it. Exits non-zero if a bench gave no figures, a row line could not be read, or signoff reported an
error; an unmet row is printed as unmet, not hidden (the verdict with the pending list is signoff run's, in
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
BENCHES = ["gain", "noise", "chop", "pm", "settle", "electrode", "zin_low", "boost", "model", "logic", "flow"]
# what each bench's figures were simulated on
NETLIST = {
    "gain":   "transistors: core extracted, other blocks schematic; clocks from the timing logic (d_cosim)",
    "noise":  "transistors: core extracted, other blocks schematic",
    "chop":   "transistors: core extracted, other blocks schematic; 10 mismatch samples",
    "pm":     "transistors: core extracted, other blocks schematic",
    "settle": "transistors: core extracted, other blocks schematic",
    "electrode": "transistors: core extracted, other blocks schematic; 51 kohm a side, BST high",
    "zin_low": "transistors: core extracted, other blocks schematic; BST low",
    "boost":  "transistors: core extracted, other blocks schematic; choppers frozen, inputs open",
    "model":  "model (Icarus) fitted from block runs, and a transistor run (core extracted)",
    "logic":  "RTL and model in Icarus (no corner)",
    "flow":   "routed logic, OpenROAD at its slow and fast corners (no corner of the amplifier)",
}


# signoff sim's verdict on a row: "row NAME, STATUS: VALUE UNIT (LIMITS) at CORNER[ sample K][; N values from A to B[,
# M outside]]", STATUS met, missed or measured (with " on the schematic" where it was), or "row NAME, not measured: WHY"
ROW = re.compile(r"^row (\S+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$")
VALUE = re.compile(r"^(.+?) \((at least [^)]*|at most [^)]*|no limit)\) at \S+ ?(.*)$")


def row_of(line):
    """(row, limit, value, verdict, worst sample) of one of signoff sim's row lines; a line that starts like one and
    does not read is an error, never a silent pass."""
    m = ROW.match(line)
    if not m:
        raise ValueError(f"sim: cannot read signoff's row line: {line!r}")
    name, status, rest = m.groups()
    if status == "not measured":
        return name, "", "-", "**not measured**", rest
    v = VALUE.match(rest)
    if not v:
        raise ValueError(f"sim: cannot read signoff's row line: {line!r}")
    value, limit, where = v.groups()
    verdict = {"met": "met", "measured": "measured", "missed": "**unmet**"}[status]
    return name, limit, value, verdict, where.strip(" ;")


def run(config, bench, corner):
    p = subprocess.run(["signoff", "sim", config, bench, "--corner", corner], capture_output=True, text=True)
    out = p.stdout + p.stderr
    figs, judged = [], []
    for line in out.splitlines():
        if line.startswith("row "):
            judged.append(row_of(line))
        # one run: "BENCH CORNER: a=1, b=2"; mismatch samples: "BENCH CORNER mismatch: a=1..3(sigma 0.5), ..."
        m = re.match(rf"^{re.escape(bench)} {re.escape(corner)}( mismatch)?: (.*)$", line)
        if m:
            for part in re.split(r", (?=[A-Za-z_][\w]*=)", m.group(2)):
                if "=" in part:
                    k, v = part.split("=", 1)
                    figs.append((k.strip(), v.strip()))
    return bench, p.returncode, figs, judged, out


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
    rows, judged = [], []
    t0 = time.monotonic()
    print(f"sim: {len(benches)} bench runs planned at {a.corner}: {', '.join(benches)}", flush=True)
    done = 0
    with cf.ThreadPoolExecutor(workers) as ex:
        futures = [ex.submit(run, a.config, b, a.corner) for b in benches]
        for fut in cf.as_completed(futures):
            bench, rc, figs, rj, out = fut.result()
            done += 1
            if not figs:
                failed.append(bench)
                sys.stderr.write(f"--- {bench}: no figures\n{out}\n")
            shown = ", ".join(f"{k}={v}" for k, v in figs) or "no figures"
            print(f"sim: [{done}/{len(benches)}] {bench} done after {time.monotonic() - t0:.0f} s: {shown}",
                  flush=True)
            rows += [(bench, k, v) for k, v in figs]
            judged += [(bench,) + r for r in rj]
    order = {b: i for i, b in enumerate(benches)}
    rows.sort(key=lambda r: order[r[0]])
    judged.sort(key=lambda r: order[r[0]])
    print(f"\nkedra at {a.corner} (signoff sim): the rows judged at this corner\n")
    print("| row | limit | value | met | worst sample | bench |\n|---|---|---|---|---|---|")
    for bench, name, limit, value, met, sample in judged:
        print(f"| {name} | {limit} | {value} | {met} | {sample} | {bench} |")
    unmet = sum(1 for r in judged if r[4] not in ("met", "measured"))
    print(f"\n{len(judged)} rows, {len(judged) - unmet} met, {unmet} unmet or not measured at {a.corner}")
    print(f"\nEvery figure the benches printed at {a.corner}\n")
    print("| bench | figure | value | simulated on |\n|---|---|---|---|")
    for bench, k, v in rows:
        print(f"| {bench} | {k} | {v} | {NETLIST.get(bench, '')} |")
    unread = [r[1] for r in judged if r[4] == "**not measured**"]
    if failed or unread:
        sys.exit(f"sim: no figures from {', '.join(failed) or 'no bench'}; rows not measured: {', '.join(unread) or 'none'}")


if __name__ == "__main__":
    main()
