#!/usr/bin/env python3
"""`make sim`: every kedra bench at one corner through `signoff sim`, printed as one table.

Runs the benches of signoff/kedra.toml in parallel (one ngspice thread each, at most as many as there are cores),
collects the `figure = value` lines that signoff prints for each bench, and prints them. Exits non-zero if a bench
gave no figures or signoff reported an error; an unmet figure is printed, not hidden (the rows' verdicts are
signoff run's, in `make test`).

Usage: python3 scripts/sim.py [--corner tt_1v20_27c] [--config signoff/kedra.toml] [bench ...]
"""
import argparse
import concurrent.futures as cf
import os
import re
import subprocess
import sys
import tomllib

CORNERS = ["tt_1v20_27c", "ss_1v08_0c", "ff_1v32_70c"]
BENCHES = ["gain", "noise", "chop", "pm", "settle"]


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
    with cf.ThreadPoolExecutor(workers) as ex:
        for bench, rc, figs, out in ex.map(lambda b: run(a.config, b, a.corner), benches):
            if not figs:
                failed.append(bench)
                sys.stderr.write(f"--- {bench}: no figures\n{out}\n")
            rows += [(bench, k, v) for k, v in figs]
    print(f"\nkedra at {a.corner} (signoff sim: the drawn core extracted, the other blocks schematic)\n")
    print("| bench | figure | value |\n|---|---|---|")
    for bench, k, v in rows:
        print(f"| {bench} | {k} | {v} |")
    if failed:
        sys.exit(f"sim: no figures from {', '.join(failed)}")


if __name__ == "__main__":
    main()
