#!/usr/bin/env python3
# ======================================================================================================================
# flow/sim_cells.py: the kit's standard-cell Verilog made fit for Icarus, for the gate-level power run
# ======================================================================================================================
"""Writes a copy of sg13g2_stdcell.v that Icarus reads: the specify blocks (which Icarus 13 rejects: "ifnone with an
edge-sensitive path") are dropped, the delayed_* nets that their timing checks drove become plain copies of their
pins, and the storage cells' outputs (Q, Q_N of flip-flops and latches) get 0.1 ns so that a zero-delay netlist with
gated clocks has no race between a clock edge and the data it launches. Functions are the kit's own.
Usage: python3 flow/sim_cells.py SRC.v OUT.v
"""
import re
import sys


def convert(src: str) -> str:
    src = re.sub(r"specify.*?endspecify", "", src, flags=re.S)

    def fix(match: re.Match) -> str:
        body = match.group(0)
        names = sorted(set(re.findall(r"\bdelayed_(\w+)", body)))
        if names:
            body = re.sub(r"wire\s+(delayed_\w+\s*,?\s*)+;", "", body)
            decl = "\twire " + ", ".join("delayed_" + n for n in names) + ";\n"
            assigns = "".join(f"\tassign delayed_{n} = {n};\n" for n in names)
            if "// Function" not in body:
                raise SystemExit(f"sim_cells.py: no '// Function' mark in {body.splitlines()[0]}")
            body = body.replace("// Function", decl + assigns + "// Function", 1)
        if re.search(r"\bihp_(dff|latch|dl)", body) or "ihp_latch" in body:
            body = re.sub(r"\bbuf \((Q|Q_N),", r"buf #0.1 (\1,", body)
        return body

    return re.sub(r"module .*?endmodule", fix, src, flags=re.S)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.splitlines()[-1])
    with open(sys.argv[1]) as fh:
        text = convert(fh.read())
    with open(sys.argv[2], "w") as fh:
        fh.write(text)
