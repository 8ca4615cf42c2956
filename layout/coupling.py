#!/usr/bin/env python3
# ======================================================================================================================
# coupling.py: clock coupling and P/N symmetry of the extracted core
# ======================================================================================================================
"""Clock coupling and P/N symmetry of the extracted core (build/extracted/kedra_core.spice).

Run from the project root after `signoff extract signoff/kedra_core.toml kedra_core`:
    python3 layout/coupling.py [netlist]
Sums the extracted capacitors (C... n1 n2 value) per net pair and checks, in fF:
  - for every clock net c and every sensitive pair (p, n): |C(c,p) - C(c,n)| <= 0.5
    (a clock edge then kicks the two sides alike, a common-mode step, not an offset);
  - C(c,p), C(c,n) <= 5 for the high-impedance pairs and the output (FB, Y, GN, GP, O1, A2);
  - |C(p,VSS) - C(n,VSS)| <= 3 for GN, X, Y, FB, O1 (unequal loads turn common-mode steps differential).
Prints the tables and exits 1 if any goal is missed.
The internal nodes of the switched resistors (each rhigh is drawn in segments) are paired side P to side N by
their place along the resistor chain; floating resistor bodies by their mirrored x.
"""
import re
import sys
from collections import defaultdict

ROOT = __import__("os").path.dirname(__import__("os").path.dirname(__import__("os").path.abspath(__file__)))
NETLIST = sys.argv[1] if len(sys.argv) > 1 else f"{ROOT}/build/extracted/kedra_core.spice"
CLOCKS = ["PH1", "PH2", "PH1B", "PH2B", "RRLP", "RRLPB", "PRE", "PREB", "BST", "BSTB"]
PAIRS = [("FBP", "FBN"), ("YP", "YN"), ("GNP", "GNN"), ("GPP", "GPN"), ("XP", "XN"), ("INP", "INN"),
         ("O1P", "O1N"), ("A2P", "A2N"), ("RRP", "RRN"), ("RPP", "RPN"),
         ("ZP", "ZN"), ("BQP", "BQN"), ("BOP", "BON"), ("DP", "DN")]  # the boost's chopper and C_D's plates
HIGH_Z = {"FBP", "YP", "GNP", "GPP", "O1P", "A2P"}  # first members of the pairs held to 5 fF from any clock
VSS_PAIRS = [("GNP", "GNN"), ("XP", "XN"), ("YP", "YN"), ("FBP", "FBN"), ("O1P", "O1N"), ("ZP", "ZN")]
MAX_ASYM, MAX_CLOCK, MAX_VSS_ASYM = 0.5, 5.0, 3.0
RES_ENDS = [(("RGNPA", "RGNPB"), ("RGNNA", "RGNNB")), (("RGPPA", "RGPPB"), ("RGPNA", "RGPNB"))]


def si(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    return float(m[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}[m[2].lower()[:1]]


def read(path):
    cap, res, floating = defaultdict(float), defaultdict(set), set()
    for line in open(path):
        w = line.split()
        if not w or w[0][0] in "*.+":
            continue
        if w[0][0] in "cC":
            a, b = sorted((w[1].upper(), w[2].upper()))
            if a != b:
                cap[a, b] += si(w[3]) * 1e15
        elif w[0][0] in "xX" and "rhigh" in w:
            a, b = w[1].upper(), w[2].upper()
            res[a].add(b)
            res[b].add(a)
        elif w[0].startswith("Rfloat"):
            floating.add(w[1].upper())
    return cap, res, floating


def chain(res, start, end):
    """The nodes from start to end along the rhigh segments (a simple path)."""
    path, prev, node = [start], None, start
    while node != end:
        nxt = [n for n in res[node] if n != prev]
        if len(nxt) != 1:
            raise SystemExit(f"resistor chain from {start} branches or stops at {node}")
        prev, node = node, nxt[0]
        path.append(node)
    return path


def body_x(net):
    """x of a floating body from Magic's name net_<x>_<y>_0 (n for minus)."""
    m = re.fullmatch(r"NET_(N?)(\d+)_(\d+)_.*", net)
    return (-1 if m[1] else 1) * float(f"{m[2]}.{m[3]}")


def main():
    cap, res, floating = read(NETLIST)

    def c(a, b):
        return cap.get(tuple(sorted((a, b))), 0.0)

    pairs = list(PAIRS)
    for (pa, pb), (na, nb) in RES_ENDS:  # the RRL resistors' nodes, end to end
        pairs += list(zip(chain(res, pa, pb), chain(res, na, nb)))
    left = sorted((n for n in floating if body_x(n) < 0), key=lambda n: -body_x(n))
    right = sorted((n for n in floating if body_x(n) > 0), key=body_x)
    if len(left) == len(right):
        pairs += list(zip(left, right))
    else:
        print(f"floating bodies: {len(left)} left, {len(right)} right; not paired")
    missed = []
    print(f"clock to sensitive pair, fF (P / N / |P-N|; goal |P-N| <= {MAX_ASYM}, "
          f"high-Z <= {MAX_CLOCK}); pairs under 0.05 fF left out")
    worst_asym, worst_c = (0.0, ""), (0.0, "")
    for p, n in pairs:
        for k in CLOCKS:
            cp, cn = c(k, p), c(k, n)
            if max(cp, cn) < 0.05:
                continue
            flags = []
            if abs(cp - cn) > MAX_ASYM:
                flags.append("ASYM")
            if p in HIGH_Z and max(cp, cn) > MAX_CLOCK:
                flags.append("HIGH")
            if abs(cp - cn) > worst_asym[0]:
                worst_asym = (abs(cp - cn), f"{k}:{p}/{n}")
            if p in HIGH_Z and max(cp, cn) > worst_c[0]:
                worst_c = (max(cp, cn), f"{k}:{p}/{n}")
            line = f"  {k:6s} {p + '/' + n:32s} {cp:7.2f} {cn:7.2f} {abs(cp - cn):6.2f}  {' '.join(flags)}"
            print(line)
            if flags:
                missed.append(line.strip())
    print(f"to VSS, fF (goal |P-N| <= {MAX_VSS_ASYM})")
    for p, n in VSS_PAIRS + [("GPP", "GPN"), ("INP", "INN"), ("A2P", "A2N")]:
        cp, cn = c("VSS", p), c("VSS", n)
        goal = (p, n) in VSS_PAIRS
        flag = "ASYM" if goal and abs(cp - cn) > MAX_VSS_ASYM else ("" if goal else "(not a goal)")
        line = f"  VSS    {p + '/' + n:32s} {cp:7.2f} {cn:7.2f} {abs(cp - cn):6.2f}  {flag}"
        print(line)
        if flag == "ASYM":
            missed.append(line.strip())
    print("largest couplings between any two nets other than VSS/VDD, fF")
    top = sorted(((v, a, b) for (a, b), v in cap.items() if "VSS" not in (a, b) and "VDD" not in (a, b)),
                 reverse=True)[:12]
    print("  " + ", ".join(f"{a}-{b} {v:.1f}" for v, a, b in top))
    print(f"worst clock asymmetry {worst_asym[0]:.2f} fF ({worst_asym[1]}); "
          f"worst clock to high-Z {worst_c[0]:.2f} fF ({worst_c[1]})")
    if missed:
        print(f"COUPLING FAIL: {len(missed)} goal lines missed")
        return 1
    print("COUPLING PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
