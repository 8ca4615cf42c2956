#!/usr/bin/env python3
# ======================================================================================================================
# flow/report.py: the routed kedra_timing's figures, as name = number
# ======================================================================================================================
"""Prints the figures of the last flow run (flow/run.sh) for the signoff bench `flow`.

Each corner is loaded on its own in an openroad session of flow/report.tcl (its Liberty alone, the flow's SPEF, the
5 % derates of flow/constraint.sdc). The detailed router's count comes from its metrics; KLayout's DRC deck of the
kit runs on the routed GDS on one thread. Power (typical Liberty, 1.2 V, 25 C) takes every net's activity from a
gate-level Icarus run of the routed netlist (flow/power_tb.sv, the kit's cell functions through flow/sim_cells.py),
judged by rtl/tb/kedra_timing_chk.sv: power_uw in operation (after PRE and FS), standby_uw with pd high and the
clock still running at the input, leakage_uw the leakage part of standby_uw (the standby with the clock stopped).
Any step that fails, and any figure that can't be read, ends the script with a non-zero exit before anything is
printed: never a silent zero.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

# ---- settings --------------------------------------------------------------------------------------------------------
ROOT      = Path(__file__).resolve().parent.parent
DESIGN    = "kedra_timing"
PLATFORM  = "ihp-sg13g2"
LIB_DIR   = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM / "lib"
LIBS      = {                                                      # the flow's corners, and typical for power
    "slow": LIB_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIB_DIR / "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ":  LIB_DIR / "sg13g2_stdcell_typ_1p20V_25C.lib",
}
DRC_DECK  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PLATFORM / "libs.tech/klayout/tech/drc/run_drc.py"
FIGURE_RE = re.compile(r"^kedra_figure (\w+) = (\S+)$")


class ReportError(RuntimeError):
    """A step failed or a figure is missing."""


# ---- one openroad session --------------------------------------------------------------------------------------------
def openroad(results: Path, corner: str, what: str, log_dir: Path, vcd: Path = None) -> dict:
    """Runs flow/report.tcl at one corner and returns its figures; its log goes to log_dir."""
    env = dict(os.environ,
               KEDRA_RESULTS=str(results),
               KEDRA_SDC=str(ROOT / "flow" / "constraint.sdc"),
               KEDRA_LIB=str(LIBS[corner]),
               KEDRA_WHAT=what)
    tag = what
    if vcd is not None:
        env["KEDRA_VCD"] = str(vcd)
        tag = f"{what}_{vcd.stem}"
    log = log_dir / f"report_{tag}_{corner}.log"
    proc = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "report.tcl")],
                          env=env, capture_output=True, text=True, timeout=600)
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise ReportError(f"openroad ({what}, {corner}) exited {proc.returncode}; see {log}")
    figures = {}
    for line in proc.stdout.splitlines():
        match = FIGURE_RE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise ReportError(f"openroad ({what}, {corner}) printed no figure; see {log}")
    return figures


# ---- the gate-level run for the power's activities -------------------------------------------------------------------
def gate_sim(results: Path, sim_dir: Path) -> dict:
    """Simulates the routed netlist in both windows; returns {window: vcd path} and the checker's failures."""
    cells_src = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PLATFORM / "libs.ref/sg13g2_stdcell/verilog"
    sim_dir.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "flow" / "sim_cells.py"), str(cells_src / "sg13g2_stdcell.v"),
                    str(sim_dir / "cells.v")], check=True, timeout=120)
    comp = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(sim_dir / "power.vvp"),
                           str(ROOT / "flow" / "power_tb.sv"), str(ROOT / "rtl" / "tb" / "kedra_timing_chk.sv"),
                           str(results / "6_final.v"), str(sim_dir / "cells.v"), str(cells_src / "sg13g2_udp.v")],
                          capture_output=True, text=True, timeout=300)
    (sim_dir / "compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise ReportError(f"the gate-level run does not compile; see {sim_dir}/compile.log")
    out = {"failures": 0.0}
    for window in ("run", "pd"):
        proc = subprocess.run(["vvp", "-n", str(sim_dir / "power.vvp"), f"+window={window}"], cwd=sim_dir,
                              capture_output=True, text=True, timeout=600)
        (sim_dir / f"{window}.log").write_text(proc.stdout + proc.stderr)
        match = re.search(r"^RESULT gate_failures = (\d+)$", proc.stdout, re.M)
        vcd = sim_dir / f"{window}.vcd"
        if proc.returncode != 0 or match is None or not vcd.is_file():
            raise ReportError(f"the gate-level run ({window}) did not finish; see {sim_dir}/{window}.log")
        out["failures"] += float(match.group(1))
        out[window] = vcd
    return out


# ---- the detailed router's own count ---------------------------------------------------------------------------------
def route_drc(logs: Path) -> float:
    """The detailed router's final violation count, from its metrics."""
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        raise ReportError(f"no route metrics at {metrics}")
    value = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if value is None:
        raise ReportError(f"{metrics} holds no detailedroute__route__drc_errors")
    return float(value)


# ---- KLayout's DRC deck of the kit -----------------------------------------------------------------------------------
def klayout_drc(gds: Path, run_dir: Path) -> float:
    """Violations of the kit's deck on the routed GDS, density rules aside (the chip's top level fills)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [sys.executable, str(DRC_DECK), f"--path={gds}", f"--topcell={DESIGN}", f"--run_dir={run_dir}",
           "--mp=1",                                               # one thread: a shared machine
           "--no_density"]                                         # a block: density is the chip's
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=1800)
    (run_dir / "run_drc.out").write_text(proc.stdout + proc.stderr)
    if "Total DRC Run time" not in proc.stdout + proc.stderr:
        raise ReportError(f"KLayout's DRC did not finish (exit {proc.returncode}); see {run_dir}/run_drc.out")
    databases = sorted(run_dir.glob("*_full.lyrdb"))
    if len(databases) != 1:
        raise ReportError(f"{len(databases)} result databases in {run_dir}, 1 expected")
    return float(sum(1 for _ in ET.parse(databases[0]).getroot().iter("item")))


# ---- main ------------------------------------------------------------------------------------------------------------
def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow", help="the flow's WORK_HOME")
    parser.add_argument("--no-klayout", action="store_true", help="skip KLayout's DRC")
    args = parser.parse_args()

    results = args.work / "results" / PLATFORM / DESIGN / "base"
    logs    = args.work / "logs" / PLATFORM / DESIGN / "base"
    try:
        for needed in (results / "6_final.odb", results / "6_final.spef", results / "6_final.gds"):
            if not needed.is_file():
                raise ReportError(f"missing {needed}: run flow/run.sh first")
        slow   = openroad(results, "slow", "timing", args.work)
        fast   = openroad(results, "fast", "timing", args.work)
        layout = openroad(results, "slow", "layout", args.work)
        sim    = gate_sim(results, args.work / "power_sim")
        if sim["failures"] != 0:                                   # a netlist that fails gives no power figure
            raise ReportError(f"the routed netlist fails {sim['failures']:g} checks in its gate-level run; see "
                              f"{args.work}/power_sim")
        power  = openroad(results, "typ", "power", args.work, sim["run"])
        standby = openroad(results, "typ", "power", args.work, sim["pd"])
        figures = {
            "drc_violations":        route_drc(logs),
            "final_drc_violations":  layout["final_drc_violations"],
            "antenna_violations":    layout["antenna_violations"],
            "setup_ws_slow_ns":      slow["setup_ws_ns"],
            "hold_ws_slow_ns":       slow["hold_ws_ns"],
            "setup_ws_fast_ns":      fast["setup_ws_ns"],
            "hold_ws_fast_ns":       fast["hold_ws_ns"],
            "gate_setup_slow_ns":    slow["gate_setup_ns"],
            "gate_hold_fast_ns":     fast["gate_hold_ns"],
            "cell_count":            layout["cell_count"],
            "cell_area_um2":         layout["cell_area_um2"],
            "core_area_um2":         layout["core_area_um2"],
            "gate_sim_failures":     sim["failures"],
            "power_uw":              power["power_uw"],
            "standby_uw":            standby["power_uw"],
            "leakage_uw":            standby["leakage_uw"],
        }
        if not args.no_klayout:
            figures["klayout_drc_violations"] = klayout_drc(results / "6_final.gds", args.work / "klayout_drc")
    except (ReportError, KeyError, subprocess.TimeoutExpired, OSError, ET.ParseError) as err:
        print(f"flow/report.py: {err}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith(("_ns", "_uw")) else f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
