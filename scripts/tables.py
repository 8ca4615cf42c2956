#!/usr/bin/env python3
# ======================================================================================================================
# tables.py: gm/ID tables of sg13_lv NMOS and PMOS
# ======================================================================================================================
"""gm/ID tables of sg13_lv NMOS and PMOS, swept in ngspice on the kit's own models.

For each device and corner, one deck holds a 10 um wide transistor at each channel length, drain at
VDS = 0.6 V (vdd/2), source and bulk at the rail, and sweeps VGS from 0 to 1.2 V. Each row of the table is

    gm/ID [1/V], gm/gds, ID/W [A/m], fT = gm/(2 pi cgg) [Hz], and the drain current's thermal noise
    gamma = S_id/(4 k T gm),

which is what the blocks in ip/ are sized from (see the comment beside each device). Writes
build/tables/{nmos,pmos}_{corner}.csv and a short summary build/tables/summary.txt; nothing is committed.

Usage: python3 scripts/tables.py [--out build/tables]
"""
import argparse
import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
OSDI = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")

# The three corners of the specification: process, temperature (C). VDS is held at 0.6 V in each, so the
# tables describe the device, not the supply; headroom is checked in the benches.
CORNERS = {"tt_1v20_27c": ("tt", 27.0), "ss_1v08_0c": ("ss", 0.0), "ff_1v32_70c": ("ff", 70.0)}
LENGTHS_UM = [0.13, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0]
W_UM = 10.0
VDS = 0.6
KB = 1.380649e-23


def deck(kind, process, temp, raw):
    """One ngspice deck: a device at each L, VGS swept, op values saved for each."""
    dev = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    lines = [f"* gm/ID table, {kind}, {process}, {temp} C",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".temp {temp}",
             "VG g 0 0", f"VD d 0 {VDS}"]
    saves = []
    for i, l_um in enumerate(LENGTHS_UM):
        if kind == "nmos":
            lines.append(f"XM{i} d g 0 0 {dev} w={W_UM}u l={l_um}u")
        else:  # PMOS measured with its source at 0 and gate/drain negative, same magnitudes
            lines.append(f"XM{i} dn gn 0 0 {dev} w={W_UM}u l={l_um}u")
        inst = f"n.xm{i}.n{dev}"
        saves += [f"@{inst}[{p}]" for p in ("ids", "gm", "gds", "cgg", "sid")]
    if kind == "pmos":
        lines += ["EG gn 0 g 0 -1", "ED dn 0 d 0 -1"]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              "dc VG 0 1.2 0.01", f"wrdata {raw} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", len(saves)


def run_one(kind, corner, outdir):
    process, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory() as tmp:
        raw = os.path.join(tmp, "table.txt")
        text, ncol = deck(kind, process, temp, raw)
        path = os.path.join(tmp, "table.sp")
        with open(path, "w") as f:
            f.write(text)
        with open(os.path.join(tmp, ".spiceinit"), "w") as f:
            for name in ("psp103.osdi", "r3_cmc.osdi"):
                f.write(f"osdi '{OSDI}/{name}'\n")
        res = subprocess.run(["ngspice", "-b", path], cwd=tmp, capture_output=True, text=True, timeout=600)
        if res.returncode != 0 or not os.path.exists(raw):
            sys.stderr.write(res.stdout[-2000:] + res.stderr[-2000:])
            raise SystemExit(f"tables: ngspice failed for {kind} at {corner}")
        data = np.loadtxt(raw)
    # wrdata writes (x, y) pairs for each vector: columns 0,1 then 2,3 ...
    vgs = data[:, 0]
    vals = data[:, 1::2]
    if vals.shape[1] != ncol:
        raise SystemExit(f"tables: expected {ncol} columns, read {vals.shape[1]}")
    rows = []
    t_k = temp + 273.15
    for i, l_um in enumerate(LENGTHS_UM):
        ids, gm, gds, cgg, sid = (np.abs(vals[:, 5 * i + k]) for k in range(5))
        for j in range(len(vgs)):
            if ids[j] < 1e-12 or gm[j] <= 0:
                continue
            rows.append({
                "l_um": l_um, "vgs": round(vgs[j], 4), "id_a": ids[j],
                "gm_id": gm[j] / ids[j], "gm_gds": gm[j] / max(gds[j], 1e-30),
                "id_w_a_per_um": ids[j] / W_UM, "ft_hz": gm[j] / (2 * np.pi * max(cgg[j], 1e-30)),
                "cgg_f_per_um": cgg[j] / W_UM, "gamma": sid[j] / (4 * KB * t_k * gm[j]),
            })
    out = os.path.join(outdir, f"{kind}_{corner}.csv")
    with open(out, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0].keys()))
        w.writeheader()
        w.writerows(rows)
    return out, rows


def summary_lines(kind, corner, rows):
    """At gm/ID = 10, 15, 20, 23: ID/W and gm/gds for each L (the design points used in ip/)."""
    out = []
    for l_um in LENGTHS_UM:
        r = [x for x in rows if x["l_um"] == l_um]
        gmid = np.array([x["gm_id"] for x in r])
        parts = []
        for target in (10, 15, 20, 23):
            # the weak-inversion side: the highest VGS at which gm/ID still reaches the target
            idx = np.where(gmid >= target)[0]
            if len(idx) == 0:
                parts.append(f"{target}: --")
                continue
            x = r[idx[-1]]
            parts.append(f"{target}: {x['id_w_a_per_um']*1e9:.2f} nA/um gm/gds {x['gm_gds']:.0f} "
                         f"vgs {x['vgs']:.2f} fT {x['ft_hz']/1e6:.1f} MHz")
        out.append(f"{kind} {corner} L={l_um} um  max gm/ID {gmid.max():.1f} | " + " | ".join(parts))
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/tables")
    args = ap.parse_args()
    os.makedirs(args.out, exist_ok=True)
    summ = []
    for corner in CORNERS:
        for kind in ("nmos", "pmos"):
            path, rows = run_one(kind, corner, args.out)
            summ += summary_lines(kind, corner, rows)
            print(f"tables: wrote {path} ({len(rows)} rows)")
    with open(os.path.join(args.out, "summary.txt"), "w") as f:
        f.write("# generated by scripts/tables.py; gm/ID design points\n" + "\n".join(summ) + "\n")
    print("\n".join(summ))


if __name__ == "__main__":
    main()
