#!/usr/bin/env python3
# ======================================================================================================================
# kedra_core.py: draws kedra_core into build/layout/kedra_core.gds
# ======================================================================================================================
"""Draws kedra_core (ip/kedra_core.spice) into build/layout/kedra_core.gds.

Run from the project root: $PYTHON_EXE layout/kedra_core.py
Devices are the kit's PCells (SG13_dev, loaded without the GUI); the script places and wires them by
instance name. Sizes (w, l, ng, m) are read from the schematic, so a size change there is followed by
re-running this script.

Floorplan, bottom to top:
  NMOS row     NMOS devices and the rhigh resistors; P side left, N side mirrored right, the input pair
               (common centroid, dummies at the ends) in the centre between the two halves of the tail.
  channel      Metal4 tracks (see TRACK_ORDER); every device pin is a Metal3 stub straight to its net's track.
               Clocks at the edges behind supply shields; P/N pairs nested between VSS shields (layout/coupling.py).
  PMOS row     the same for the PMOS devices (mirrored in y), the PMOS pair in its own well (PS) in the centre.
  MIM arrays   left: C_S, C_F, C_D and C_B from one unit array (the unit read from the schematic, 9.24 um),
               with a ring of dummy units (both plates on VSS): the two sides' C_S rows interleaved for common
               centroid (UNIT_ROWS), C_D at the right end of two rows of each side (CD_ROWS, common centroid),
               and the centre row with C_F in the middle, C_B next to it on each side, a bay beyond each C_B
               holding its trim (a small cap_cmim, its size read from the schematic) and the stack that joins
               C_B's top plate (X) to its X strip; right: C_INT, top plate on GN, the two sides' rows
               interleaved ABBA BAAB (common centroid).
               Top plates are joined by TopMetal2 row strips, bottom plates by Metal4 row strips; collectors
               at the arrays' sides drop to the channel as Metal5 trunks: X/Y/Z (input, feedback, boost) at the
               far left, GN and then D (C_D's bottom plates, ports DP/DN) between the arrays (no Y wire beside a
               GN wire: C_F is one unit), GP at the far right.
"""
import math
import os
import re
import shutil
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "ip", "kedra_core.spice")
OUT = os.path.join(ROOT, "build", "layout", "kedra_core.gds")

# ---- the kit's PCell library, outside the GUI ----
sys.modules["pya"] = db
_KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [_KIT, os.path.join(_KIT, "pycell4klayout-api", "source", "python")]
# The library writes each preprocessed PCell module to <tmp>/<name>_pre.py and deletes it after loading: two runs
# at once (the planted faults' builds) removed each other's files. A private temporary folder per run
# (doc/failures/pcell-tmp-race.md).
_PCELL_TMP = tempfile.mkdtemp(prefix="kedra_pcells_")
tempfile.tempdir = _PCELL_TMP
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)
finally:
    tempfile.tempdir = None
    shutil.rmtree(_PCELL_TMP, ignore_errors=True)

LY = db.Layout()
LY.dbu = 0.001
TOP = LY.create_cell("kedra_core")
L = {name: LY.layer(*num) for name, num in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "M1": (8, 0), "M2": (10, 0), "pSD": (14, 0),
    "V1": (19, 0), "V2": (29, 0), "M3": (30, 0), "NWell": (31, 0), "V3": (49, 0), "M4": (50, 0), "M4txt": (50, 25),
    "V4": (66, 0), "M5": (67, 0), "MIM": (36, 0), "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0)}.items()}
METALS = ["M1", "M2", "M3", "M4", "M5"]
CUTS = ["V1", "V2", "V3", "V4"]


def r5(v):
    """On the 5 nm grid."""
    return round(v / 0.005) * 0.005


CUT_LAYERS = {"Cont", "V1", "V2", "V3", "V4", "TV1", "TV2"}


def box(cell, layer, x1, y1, x2, y2):
    """A rectangle on the 5 nm grid; a cut keeps its size and has its centre snapped."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    if layer in CUT_LAYERS:
        cx, cy, hx, hy = r5((x1 + x2) / 2), r5((y1 + y2) / 2), (x2 - x1) / 2, (y2 - y1) / 2
        x1, x2, y1, y2 = cx - hx, cx + hx, cy - hy, cy + hy
    else:
        x1, x2, y1, y2 = r5(x1), r5(x2), r5(y1), r5(y2)
    cell.shapes(L[layer]).insert(db.DBox(x1, y1, x2, y2))


def via(cell, x, y, lo, hi, pads=()):
    """Cuts from metal lo up to metal hi (names M1..M5) at (x, y); pads (0.38 um) on the metals listed."""
    for i in range(METALS.index(lo), METALS.index(hi)):
        box(cell, CUTS[i], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in pads:
        box(cell, m, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


# ---- the schematic ----
def si(text):
    """A SPICE number in um (lengths) or plain."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text.strip())
    scale = {"": 1, "u": 1, "n": 1e-3, "p": 1e-6, "m": 1e3}
    return float(m[1]) * scale[m[2].lower()[:1]]


def read_schematic(path):
    lines, ports, devices, inside = [], [], {}, False
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "kedra_core":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            values = dict(w.split("=") for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            model = nodes.pop()
            sizes = {k: si(values[k]) for k in ("w", "l") if k in values}
            sizes.update(ng=int(si(values.get("ng", "1"))), m=int(si(values.get("m", "1"))))
            devices[words[0].upper()] = dict(nodes=[n.upper() for n in nodes], model=model, **sizes)
    return [p.upper() for p in ports], devices


PORTS, DEV = read_schematic(SCHEMATIC)
# inner nets the benches name: the settle bench probes PS and TAIL; the frozen benches set nodesets on X, Y, Z and BQ
# and hang 1 Gohm on BQ (benches/common/frozen.inc). A layout fault's extraction keeps an inner net's name only where
# the net is labelled in the top cell (without these labels the CH3 and C_S faults' frozen runs stopped on a nodeset
# of a net that had lost its name)
PROBED = ["PS", "TAIL", "XP", "XN", "YP", "YN", "ZP", "ZN", "BQP", "BQN"]
PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:  # one PCell at a time, each variant once
        PCELLS[key] = LY.create_cell(name, "SG13_dev", {k: (f"{v:.3f}u" if isinstance(v, float) else v) for k, v in params.items()})
    return PCELLS[key]


# ---- devices: each in its own cell, pins facing +y (the channel); pins are (net, x, y) where a Metal3 stub starts ----
class Part:
    def __init__(self, name, cell, pins, well=None):
        self.name, self.cell, self.pins, self.well = name, cell, pins, well
        bb = cell.dbbox()
        self.x1, self.x2, self.y1, self.y2 = bb.left, bb.right, bb.bottom, bb.top


def mos(name, kind, w_total, l, ng, nets, suffix=""):
    """One PCell (fingers w_total/ng) with its sources joined below, drains above and gates by a poly strap.
    nets = (drain, gate, source); drains on the odd contact strips, sources on the even ones."""
    wf = r5(w_total / ng)
    if wf < 0.3 - 1e-9 and abs(wf / 0.01 - round(wf / 0.01)) > 1e-6:
        raise SystemExit(f"{name}: finger {wf} um is under 0.3 um and off the 10 nm grid; the PCell would draw it broken")
    cell = LY.create_cell(name + suffix)
    dev = pcell(kind, w=r5(wf * ng), l=l, ng=str(ng))
    cell.insert(db.DCellInstArray(dev.cell_index(), db.DTrans()))
    strips = sorted({round((s.dbbox().left + s.dbbox().right) / 2, 3) for s in dev.shapes(L["M1"]).each()})
    polys = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3)) for s in dev.shapes(L["GatPoly"]).each()})
    drain, gate, source = nets
    # gate: poly strap above the fingers, contact to the left of the first strip
    ys = wf + 0.18
    xg = -0.40
    box(cell, "GatPoly", xg - 0.15, ys, polys[-1][1], ys + 0.30)
    for a, b in polys:
        box(cell, "GatPoly", a, wf, b, ys + 0.30)
    yg = ys + 0.15
    box(cell, "Cont", xg - 0.08, yg - 0.08, xg + 0.08, yg + 0.08)
    box(cell, "M1", xg - 0.18, yg - 0.13, xg + 0.18, yg + 0.13)
    via(cell, xg, yg, "M1", "M3", pads=["M2"])
    pins = [(gate, xg, yg)]
    # drains: odd strips up to a Metal2 strap above the gate strap
    yd = ys + 0.30 + 0.45
    odd, even = strips[1::2], strips[0::2]
    for x in odd:
        box(cell, "M1", x - 0.08, wf - 0.01, x + 0.08, yd + 0.145)
        box(cell, "M1", x - 0.105, yd - 0.145, x + 0.105, yd + 0.145)
        via(cell, x, yd, "M1", "M2")
    box(cell, "M2", odd[0] - 0.145, yd - 0.15, odd[-1] + 0.40, yd + 0.15)
    via(cell, odd[0], yd, "M2", "M3")
    pins.append((drain, odd[0], yd))
    # sources: even strips down to a Metal2 strap below the device
    yb = -0.18 - 0.45
    for x in even:
        box(cell, "M1", x - 0.08, yb - 0.145, x + 0.08, 0.01)
        box(cell, "M1", x - 0.105, yb - 0.145, x + 0.105, yb + 0.145)
        via(cell, x, yb, "M1", "M2")
    box(cell, "M2", even[0] - 0.145, yb - 0.15, max(even[-1] + 0.145, even[0] + 0.40), yb + 0.15)
    via(cell, even[0], yb, "M2", "M3")
    pins.append((source, even[0], yb))
    return Part(name + suffix, cell, pins)


def resistor(name, w, l, nets, segments=12):
    """rhigh as straight segments in series joined by Metal1 (LVS merges series resistors); both ends at the top."""
    seg = r5(l / segments)
    if abs(seg * segments - l) > 1e-6:
        raise SystemExit(f"{name}: l={l} does not split into {segments} segments on the 5 nm grid")
    cell = LY.create_cell(name)
    dev = pcell("rhigh", w=w, l=seg)
    pitch = 1.40
    heads = [s.dbbox() for s in dev.shapes(L["M1"]).each()]
    lo, hi = min(heads, key=lambda b: b.bottom), max(heads, key=lambda b: b.top)
    for i in range(segments):
        cell.insert(db.DCellInstArray(dev.cell_index(), db.DTrans(i * pitch, 0)))
    for i in range(segments - 1):  # bottom joins 0-1, 2-3...; top joins 1-2, 3-4...
        h = lo if i % 2 == 0 else hi
        box(cell, "M1", i * pitch + h.left, h.bottom, (i + 1) * pitch + h.right, h.top)
    yc = (hi.bottom + hi.top) / 2
    pins = []
    for i, net in ((0, nets[0]), (segments - 1, nets[1])):
        x = i * pitch + (hi.left + hi.right) / 2
        via(cell, x, yc, "M1", "M3", pads=["M2"])
        pins.append((net, x, yc))
    return Part(name, cell, pins)


def tie(name, kind, net, height):
    """A substrate (ptap1) or well (ntap1, 1 um wide: NBL.a) tie, as tall as the devices beside it."""
    cell = LY.create_cell(name)
    h = max(1.0, r5(height))
    dev = pcell(kind, w=1.0, l=h)
    cell.insert(db.DCellInstArray(dev.cell_index(), db.DTrans()))
    via(cell, 0.5, h - 0.3, "M1", "M3", pads=["M2"])
    return Part(name, cell, [(net, 0.5, h - 0.3)])


def mos_of(inst, parts=1, part=0, dummy_net=None):
    """The schematic's device inst, or one of `parts` equal parts of it (its fingers split among them)."""
    d = DEV[inst]
    kind = "nmos" if d["model"].endswith("nmos") else "pmos"
    w, ng = d["w"] * d["m"], d["ng"] * d["m"]
    if parts > 1:
        if ng % parts:
            raise SystemExit(f"{inst}: ng={ng} does not split into {parts} equal parts for the common-centroid layout")
        w, ng = w / parts, ng // parts
    # switches: fingers of at most 4 um keep the rows low (LVS adds parallel fingers up)
    if parts == 1 and w / ng > 4.0:
        ng = math.ceil(w / 4.0 / ng) * ng
    nets = (d["nodes"][0], d["nodes"][1], d["nodes"][2])
    if dummy_net:
        nets = (dummy_net,) * 3
    return mos(inst, kind, w, d["l"], ng, nets, suffix=(f"_{part}" if parts > 1 else "") + ("_DUM" if dummy_net else ""))


def dummy_of(inst, net, side):
    """A one-finger dummy of the pair's finger, drain, gate and source on net (LVS drops shorted dummies)."""
    d = DEV[inst]
    kind = "nmos" if d["model"].endswith("nmos") else "pmos"
    wf = d["w"] * d["m"] / (d["ng"] * d["m"])
    return mos(inst, kind, wf, d["l"], 1, (net, net, net), suffix=f"_DUM{side}")


# ---- rows ----
GAP = 0.9  # between parts in a row: Activ, Metal and stub spacing


class Row:
    """Parts placed symmetrically about x = 0: a centre group, then (left, right) pairs outward."""

    def __init__(self):
        self.placed = []  # (part, x of local origin, mirrored)
        self.left, self.right = 0.0, 0.0

    def centre(self, parts):
        width = sum(p.x2 - p.x1 for p in parts) + GAP * (len(parts) - 1)
        x = r5(-width / 2)
        for p in parts:
            self.placed.append((p, x - p.x1, False))
            x += p.x2 - p.x1 + GAP
        self.left, self.right = r5(-width / 2), r5(-width / 2) + width

    def pair(self, left, right, fits=None):
        """left part to the left of the row, right part mirrored to the right (x -> -x) at the same distance."""
        shift = 0.0
        while True:
            xl = r5(self.left - GAP - shift - left.x2)
            xr = r5(self.right + GAP + shift + right.x2)  # mirrored: local x maps to xr - x
            if fits is None or fits(left, xl, False) and fits(right, xr, True):
                break
            shift += 0.05
        self.placed += [(left, xl, False), (right, xr, True)]
        self.left = xl + left.x1
        self.right = xr - right.x1

    def one(self, part, side, fits=None):
        """A part with no partner at one end of the row: left (side -1) as is, right (side 1) mirrored."""
        shift = 0.0
        while True:
            x = r5(self.left - GAP - shift - part.x2) if side < 0 else r5(self.right + GAP + shift + part.x2)
            if fits is None or fits(part, x, side > 0):
                break
            shift += 0.05
        self.placed.append((part, x, side > 0))
        if side < 0:
            self.left = x + part.x1
        else:
            self.right = x - part.x1


def pins_of(part, x0, mirrored, y0, flip):
    """Pins in top-cell coordinates."""
    return [(net, x0 - x if mirrored else x0 + x, y0 - y if flip else y0 + y) for net, x, y in part.pins]


# ---- the channel: one Metal4 track a net, and supply shields ----
# Bottom (NMOS row) to top (PMOS row). The clocks of NMOS gates run at the bottom, those of PMOS gates at the top,
# each group fenced off by a supply shield (VSS below, VDD above), so that a clock track has no sensitive neighbour
# and its gate stubs stay short; only the four clock inverters' stubs cross the channel. The sensitive tracks sit
# in groups between VSS shields, each group nested P..N (outer P, inner P, inner N, outer N), so that the two
# members of a pair have mirrored neighbours (the same kinds of net at the same distances). GNP and GNN have a VSS
# shield between them. Every track is drawn over the mirror image of its pair partner's reach too, so that the two
# members of a pair are equally long and cross the same stubs at mirrored places.
TRACK_ORDER = ["VSS",                                     # main VSS (the ties' stubs end here)
               "PH1", "PH2", "RRLP", "PRE", "BST",        # NMOS gates' clocks (BST: the boost's mode)
               "PH1B", "PH2B", "RRLPB", "PREB", "BSTB",   # the NMOS halves of the clock inverters
               "VSS",
               "FBP", "YP", "YN", "FBN",
               "VSS",
               "BOP", "BQP", "ZP", "ZN", "BQN", "BON",    # the boost: output, series gates, CHB into C_B
               "VSS",
               "INP", "XP", "XN", "INN",
               "VSS",
               "O1P", "A2P", "A2N", "O1N",
               "VSS",
               "CMC1", "TAIL", "VGN", "VBP",
               "VSS",
               "RRP", "RPP", "RGNPA", "RGNPB", "RGPPA", "RGPPB", "RGPNB", "RGPNA", "RGNNB", "RGNNA", "RPN", "RRN",
               "VSS",
               "GPP", "GNP", "VSS", "GNN", "GPN",
               "VSS",
               "DP", "DN",                                # C_D's bottom plates (ports; pads at their trunks)
               "PS", "PBT",
               "VDD",
               "BSTB^", "PRE^", "RRLP^", "PH2^", "PH1^",  # the PMOS halves of the clock inverters
               "BST^", "PREB^", "RRLPB^", "PH2B^", "PH1B^",  # PMOS gates' clocks
               "VDD"]                                     # main VDD (the PMOS row's ties)
# A clock has a track in each clock group (NET for the NMOS row's stubs, NET^ for the PMOS row's), joined by a
# Metal3 riser beyond the channel's end on the side of its inverter: no clock stub crosses the sensitive tracks.
CLOCKS = ["PH1", "PH2", "PH1B", "PH2B", "RRLP", "RRLPB", "PRE", "PREB", "BST", "BSTB"]
RISER_SIDE = {"PH1": -1, "PH1B": -1, "PH2": -1, "PH2B": -1, "RRLP": 1, "RRLPB": 1, "PRE": 1, "PREB": 1,
              "BST": 1, "BSTB": 1}
MAIN_TRACK = {"VSS": 0, "VDD": len(TRACK_ORDER) - 1}      # the other VSS and VDD tracks are shields
PAIRS = [("FBP", "FBN"), ("YP", "YN"), ("INP", "INN"), ("XP", "XN"), ("O1P", "O1N"), ("A2P", "A2N"),
         ("RRP", "RRN"), ("RPP", "RPN"), ("RGNPA", "RGNNA"), ("RGNPB", "RGNNB"), ("RGPPA", "RGPNA"),
         ("RGPPB", "RGPNB"), ("GPP", "GPN"), ("GNP", "GNN"), ("BOP", "BON"), ("BQP", "BQN"), ("ZP", "ZN")]
PITCH_T = 0.50
PADS = {"DP", "DN"}  # ports on a MIM plate alone (C_D's bottom plates): a Metal4 pad at their trunk carries the label


def build():
    # --- NMOS row: P side left, N side mirrored right; matched pairs in the centre ---
    nrow = Row()
    npair = [dummy_of("XMNP", "VSS", "L"), mos_of("XMNP", 2, 0), mos_of("XMNN", 2, 0),
             mos_of("XMNN", 2, 1), mos_of("XMNP", 2, 1), dummy_of("XMNP", "VSS", "R")]
    hpair = max(p.y2 for p in npair)
    # ABBA: P, N, N, P between dummies, ties at the ends and in the middle (latch-up: LU.b)
    tiles = [tie("PTAP_NP0", "ptap1", "VSS", hpair - 1)] + npair[:3] + [tie("PTAP_NP1", "ptap1", "VSS", hpair - 1)] \
        + npair[3:] + [tie("PTAP_NP2", "ptap1", "VSS", hpair - 1)]
    nrow.centre(tiles)
    # the tail's two halves either side of the pair, then the switches; P side's device left, N side's right
    npairs = [("XMT", "XMT")]
    npairs += [("XRGNP", "XRGNN"), ("XRGPP", "XRGPN"),
               ("XSGNPC", "XSGNNC"), ("XSGNPA", "XSGNNA"), ("XSGPPC", "XSGPNC"), ("XSGPPA", "XSGPNA"),
               ("XPGNP", "XPGNN"), ("XPGPP", "XPGPN"),
               ("XC2AN", "XC2BN"), ("XC2CN", "XC2DN"),
               ("XC1AN", "XC1BN"), ("XC1DN", "XC1CN"),
               ("XC3AN", "XC3BN"), ("XC3DN", "XC3CN"),
               ("XBSPN", "XBSNN"), ("XCBAN", "XCBBN"), ("XCBDN", "XCBCN"),
               (None, "XI5N"), ("XI1N", "XI3N"), ("XI2N", "XI4N")]
    tie_count = [0]

    def ntie(h):
        tie_count[0] += 1
        return tie(f"PTAP{tie_count[0]}", "ptap1", "VSS", h)

    last_tie = 0.0
    for i, (a, b) in enumerate(npairs):
        if a is None:  # BST's inverter: one part, at the right end (BST's riser side)
            pa = pb = mos_of(b)
            nrow.one(pb, 1)
        elif a == "XMT":
            pa, pb = mos_of("XMT", 2, 0), mos_of("XMT", 2, 1)
        elif DEV[a]["model"] == "rhigh":
            pa = resistor(a, DEV[a]["w"], DEV[a]["l"], DEV[a]["nodes"][:2])
            pb = resistor(b, DEV[b]["w"], DEV[b]["l"], DEV[b]["nodes"][:2])
        else:
            pa, pb = mos_of(a), mos_of(b)
        if a is not None:
            nrow.pair(pa, pb)
        if nrow.right - last_tie > 14 or i == len(npairs) - 1:  # a substrate tie every 14 um or so
            h = max(pa.y2, 2.0) - 1
            if a is None:  # after a lone part: a tie on its side only
                nrow.one(ntie(h), 1)
            else:
                nrow.pair(ntie(h), ntie(h))
            last_tie = nrow.right
    # --- PMOS row: the pair in its own well (PS) ---
    ppair = [dummy_of("XMPP", "PS", "L"), mos_of("XMPP", 2, 0), mos_of("XMPN", 2, 0),
             mos_of("XMPN", 2, 1), mos_of("XMPP", 2, 1), dummy_of("XMPP", "PS", "R")]
    hp = max(p.y2 for p in ppair)
    ptiles = [tie("NTAP_PS0", "ntap1", "PS", hp - 1)] + ppair[:3] + [tie("NTAP_PS1", "ntap1", "PS", hp - 1)] \
        + ppair[3:] + [tie("NTAP_PS2", "ntap1", "PS", hp - 1)]
    ppairs = [("XMPT", "XMPT"),
              ("XSGNPD", "XSGNND"), ("XSGNPB", "XSGNNB"), ("XSGPPD", "XSGPND"), ("XSGPPB", "XSGPNB"),
              ("XPGNPP", "XPGNNP"), ("XPGPPP", "XPGPNP"),
              ("XC2AP", "XC2BP"), ("XC2CP", "XC2DP"),
              ("XC1AP", "XC1BP"), ("XC1DP", "XC1CP"),
              ("XC3AP", "XC3BP"), ("XC3DP", "XC3CP"),
              ("XBSPP", "XBSNP"), ("XCBAP", "XCBBP"), ("XCBDP", "XCBCP"),
              (None, "XI5P"), ("XI1P", "XI3P"), ("XI2P", "XI4P")]

    # vertical plan: NMOS row at y 0 up; channel; PMOS row (flipped) above
    ytop_n = max(p.y2 for p, *_ in nrow.placed)
    ch0 = r5(ytop_n + 1.0)
    track_y = {net: ch0 + 0.3 + i * PITCH_T for i, net in enumerate(TRACK_ORDER) if net not in MAIN_TRACK}
    track_y.update({net: ch0 + 0.3 + i * PITCH_T for net, i in MAIN_TRACK.items()})
    shields = [(net, ch0 + 0.3 + i * PITCH_T) for i, net in enumerate(TRACK_ORDER)
               if net in MAIN_TRACK and i != MAIN_TRACK[net]]
    ch1 = ch0 + 0.6 + len(TRACK_ORDER) * PITCH_T

    def up(net):
        """The track of net that the PMOS row's stubs and the MIM trunks reach."""
        return net + "^" if net in CLOCKS else net
    prow = Row()
    prow.centre(ptiles)
    ybase_p = ch1 + 1.0 + max(-p.y1 for p in ptiles)  # filled in once all parts are known

    nstubs = []
    for part, x0, mir in nrow.placed:
        for net, x, y in pins_of(part, x0, mir, 0.0, False):
            nstubs.append((net, x, y))

    PMOS_PARTS = {}

    def fits(part, x0, mir):
        """No stub of this PMOS part crosses an NMOS stub (both are Metal3)."""
        for net, x, y in pins_of(part, x0, mir, 0.0, True):
            yb = track_y[up(net)]
            for n2, x2, y2 in nstubs:
                if abs(x2 - x) < 0.45 and track_y[n2] + 0.2 > yb - 0.2 and n2 != net:
                    return False
        return True

    # centre group of the PMOS row must fit too
    shift = 0.0
    while not all(fits(p, x0 + shift, m) for p, x0, m in prow.placed):
        shift += 0.05
    prow.placed = [(p, x0 + shift, m) for p, x0, m in prow.placed]
    prow.left += shift
    prow.right += shift
    ps_well = (prow.left, prow.right)
    wells_vdd = []
    last_tie = prow.right
    prow.left -= 4.0  # NW.b1 and NBL.c/d: the PS well apart from the VDD wells
    prow.right += 4.0
    pt = [0]

    def ptie(h):
        pt[0] += 1
        return tie(f"NTAP{pt[0]}", "ntap1", "VDD", h)

    t0, t1 = ptie(6.0), ptie(6.0)
    prow.pair(t0, t1, fits)
    vdd_inner = (prow.left, prow.right)
    last_tie = prow.right
    for i, (a, b) in enumerate(ppairs):
        if a is None:
            pa = pb = mos_of(b)
            prow.one(pb, 1, fits)
        elif a == "XMPT":
            pa, pb = mos_of("XMPT", 2, 0), mos_of("XMPT", 2, 1)
        else:
            pa, pb = mos_of(a), mos_of(b)
        if a is not None:
            prow.pair(pa, pb, fits)
        if prow.right - last_tie > 14 or i == len(ppairs) - 1:
            h = max(pa.y2, 2.0) - 1
            if a is None:
                prow.one(ptie(h), 1, fits)
            else:
                prow.pair(ptie(h), ptie(h), fits)
            last_tie = prow.right
    ybase_p = r5(ch1 + 1.0 + max(max(p.y2 for p, *_ in prow.placed), 0))
    # PMOS parts are flipped: local y -> ybase_p - y; their tallest reaches ybase_p + 1.2 (sources' strap)
    pstubs = []
    for part, x0, mir in prow.placed:
        for net, x, y in pins_of(part, x0, mir, ybase_p, True):
            pstubs.append((net, x, y))
    # wells: the PS well round the centre group, VDD wells left and right of it
    ptop = ybase_p + max(-p.y1 for p, *_ in prow.placed) + 0.2
    pbot = ybase_p - max(p.y2 for p, *_ in prow.placed) - 0.2
    box(TOP, "NWell", ps_well[0] - 0.6, pbot, ps_well[1] + 0.6, ptop)
    box(TOP, "NWell", prow.left - 0.6, pbot, ps_well[0] - 4.3, ptop)
    box(TOP, "NWell", ps_well[1] + 4.3, pbot, prow.right + 0.6, ptop)

    # --- MIM arrays above the PMOS row ---
    y_arr = r5(ptop + 6.0)
    x_dev_left = min(nrow.left, prow.left)
    x_dev_right = max(nrow.right, prow.right)
    trunks = []  # (net, x, y_top): Metal5 trunks down to the channel
    cs_x0 = r5(x_dev_left + 2.0 + 8 * 2.0 + 1.0)  # room for the VSS band and the X/Y/Z collectors at the far left
    right_of_cs = unit_array(cs_x0, y_arr, trunks)
    cint_x0 = right_of_cs + 8.0
    right_of_cint = cint_array(cint_x0, y_arr, trunks)

    # --- channel: stubs, trunks and tracks ---
    extent = {}

    def reach(net, x):
        a, b = extent.get(net, (x, x))
        extent[net] = (min(a, x), max(b, x))

    for net, x, y in nstubs:
        yt = track_y[net]
        box(TOP, "M3", x - 0.1, y - 0.145, x + 0.1, yt + 0.145)
        via(TOP, x, yt, "M3", "M4")
        reach(net, x)
    for net, x, y in pstubs:
        yt = track_y[up(net)]
        box(TOP, "M3", x - 0.1, yt - 0.145, x + 0.1, y + 0.145)
        via(TOP, x, yt, "M3", "M4")
        reach(up(net), x)
    for net, x, ytop in trunks:
        yt = track_y[up(net)]
        box(TOP, "M5", x - 0.5, yt - 0.3, x + 0.5, ytop)
        via(TOP, x, yt, "M4", "M5")
        reach(up(net), x)
    # each track over its own reach and the mirror image of its partner's (or its own): see TRACK_ORDER
    mirror = {}
    for p, n in PAIRS:
        mirror[p], mirror[n] = n, p
    reach_sym = {}
    for net, (a, b) in extent.items():  # mirrored reach held within the device rows (GP's trunks are far right)
        pa, pb = extent.get(mirror.get(net, net), (a, b))
        if net in PADS:  # a trunk's end and its label, no device pin: a pad, not a track
            reach_sym[net] = (a, b)
            continue
        reach_sym[net] = (min(a, max(-pb, x_dev_left)), max(b, min(-pa, x_dev_right)))
    extent = reach_sym
    # supplies: main tracks and shields over the whole channel, joined at both ends by Metal3 ladders
    xl = min(a for a, _ in extent.values()) - 1.5
    xr = max(b for _, b in extent.values()) + 1.5
    for i, net in enumerate(CLOCKS):  # the clocks' risers, outside the ladders
        side = RISER_SIDE[net]
        x = r5(xl - 1.0 - 0.5 * i) if side < 0 else r5(xr + 1.0 + 0.5 * i)
        ya, yb = sorted((track_y[net], track_y[net + "^"]))
        box(TOP, "M3", x - 0.1, ya - 0.145, x + 0.1, yb + 0.145)
        for key in (net, net + "^"):
            via(TOP, x, track_y[key], "M3", "M4")
            reach(key, x)
    for net in MAIN_TRACK:
        extent[net] = (xl, xr)
        ys = [track_y[net]] + [y for n, y in shields if n == net]
        for y in ys[1:]:
            box(TOP, "M4", xl - 0.3, y - 0.1, xr + 0.3, y + 0.1)
        for x in (xl, xr):
            box(TOP, "M3", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)
            for y in ys:
                via(TOP, x, y, "M3", "M4")
    for net, (a, b) in extent.items():
        if b - a < 1.0:  # a pad at a lone trunk (DP, DN): Metal4's minimum area (M4.d)
            a, b = a - 0.5, b + 0.5
            extent[net] = (a, b)
        yt = track_y[net]
        box(TOP, "M4", a - 0.3, yt - 0.1, b + 0.3, yt + 0.1)
    # labels: every port, and the inner nets that the benches name (PROBED: a name of an inner net survives a layout
    # fault only where the net is labelled in the top cell)
    for net in PORTS + PROBED:
        if net not in extent:
            raise SystemExit(f"net {net} has no pin in the drawing")
        a, _ = extent[net]
        TOP.shapes(L["M4txt"]).insert(db.DText(net, db.DTrans(db.DVector(a - 0.2, track_y[net]))))
    missing = {n for d in DEV.values() for n in d["nodes"][:3]} - {k.rstrip("^") for k in extent} - {"VSS"}
    if missing:
        raise SystemExit(f"nets with no track: {sorted(missing)}")

    # --- place the parts ---
    for part, x0, mir in nrow.placed:
        TOP.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(db.DTrans.M90 if mir else db.DTrans.R0, x0, 0)))
    for part, x0, mir in prow.placed:
        TOP.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(db.DTrans.R180 if mir else db.DTrans.M0, x0, ybase_p)))
    return TOP.dbbox()


# ---- the unit array: C_S, C_F, C_D and C_B ----
# Rows of the unit array below and above the centre row (A: side P's units, top plates on GNP; B: side N's), bottom
# to top. 9 rows a side hold C_S (100 units) and C_D (8 units). Chosen for common centroid (the A rows' and the B
# rows' numbers sum alike, so both sides' centroids are on the centre row), one edge row on the ring for each side
# (row 0 A, the top row B), an A row under the centre row and a B row over it (the centre row's GNP strip is low
# and its GNN strip high), and few A/B row boundaries (four: the two sides' top plates meet there).
UNIT_ROWS = "AABBBBBAA" + "C" + "BAAAAABBB"
# C_D: half a side's units at the right end (the last columns) of each of two rows of its side, rows chosen so that
# C_D's two sides have one centroid (7 + 11 = 2 + 16: the centre row, in the last columns); its bottom-plate strips
# run to collectors at the array's right, so that no X strip runs under a C_D plate.
CD_ROWS = {"A": (7, 11), "B": (2, 16)}
GNP_COLLECTOR = 2.0  # GNP's TopMetal1 collector from the ring's right MIM edge (see unit_array)


def unit_array(x0, y0, trunks):
    """C_S (100 units a side), C_F (1 unit a side), C_D (8 units a side) and C_B (1 unit a side) from one cap_cmim
    unit, with a ring of dummy units, and C_B's trims (small cap_cmim) beside their C_B units.
    x0, y0: the lower left of the ring's Metal5. Returns the x right of its collectors."""
    for a, b, top, bot in (("XCSP", "XCSN", "GN", "X"), ("XCFP", "XCFN", "GN", "Y"), ("XCDP", "XCDN", "GN", "D"),
                           ("XCBP", "XCBN", "X", "Z"), ("XCBTP", "XCBTN", "X", "Z")):
        da, dn = DEV[a], DEV[b]
        if (da["w"], da["l"], da["m"]) != (dn["w"], dn["l"], dn["m"]):
            raise SystemExit(f"unit array: {a} and {b} differ")
        if da["nodes"][:2] != [top + "P", bot + "P"] or dn["nodes"][:2] != [top + "N", bot + "N"]:
            raise SystemExit(f"unit array: {a}/{b} are not on {top}P {bot}P / {top}N {bot}N (top plate first)")
    cs, cf, cd, cb, ct = (DEV[k] for k in ("XCSP", "XCFP", "XCDP", "XCBP", "XCBTP"))
    for d in (cf, cd, cb):
        if (d["w"], d["l"]) != (cs["w"], cs["l"]):
            raise SystemExit("unit array: C_S, C_F, C_D and C_B must share one unit")
    u, ms, md = cs["w"], cs["m"], cd["m"]
    if cf["m"] != 1 or cb["m"] != 1 or ct["m"] != 1:
        raise SystemExit("unit array: C_F, C_B and the trim are drawn as one unit a side")
    if not (1.5 <= ct["w"] <= 5.0 and 1.5 <= ct["l"] <= 5.0):
        raise SystemExit(f"unit array: the trim {ct['w']} x {ct['l']} um is outside the 1.5 to 5 um it is drawn for")
    p = r5(u + 1.2 + 0.6)  # Metal5 enclosure 0.6 each side (MIM.c); the plates, over 10 um wide, 0.6 apart (M5.f)
    nc = 12
    nr = len(UNIT_ROWS)
    rc = UNIT_ROWS.index("C")
    side_rows = {s: [r for r in range(nr) if UNIT_ROWS[r] == s] for s in "AB"}
    nd = md // 2  # C_D units in each of its rows
    if (ms + md != nc * len(side_rows["A"]) or len(side_rows["A"]) != len(side_rows["B"]) or md % 2
            or sum(side_rows["A"]) != sum(side_rows["B"]) or sum(CD_ROWS["A"]) != sum(CD_ROWS["B"])
            or any(UNIT_ROWS[r] != s for s in "AB" for r in CD_ROWS[s]) or UNIT_ROWS[0] != "A"):
        raise SystemExit(f"unit array: rows {UNIT_ROWS} do not hold C_S = {ms} and C_D = {md} units a side in "
                         f"common centroid; change UNIT_ROWS and CD_ROWS")
    kind = {}
    for r in range(nr):
        for c in range(nc):
            s = UNIT_ROWS[r]
            if s == "C":
                kind[c, r] = "D"
            else:
                kind[c, r] = ("D" + s) if r in CD_ROWS[s] and c >= nc - nd else s
    # The centre row: C_F in the middle (FA FB), C_B next to it on each side (BA, BB), then a bay for each side
    # (EA, EB: no unit; C_B's trim, and the Via4/TopVia1 stack that joins C_B's top plate to its X strip), and
    # dummies to the ring. Side N's centre-row drawing is side P's turned by 180 degrees about the row's centre.
    cfa, cfb = nc // 2 - 1, nc // 2
    for c, k in ((cfa, "FA"), (cfb, "FB"), (cfa - 1, "BA"), (cfb + 1, "BB"), (cfa - 2, "EA"), (cfb + 2, "EB")):
        kind[c, rc] = k
    counts = {k: sum(1 for v in kind.values() if v == k) for k in ("A", "B", "DA", "DB")}
    if (counts["A"], counts["B"], counts["DA"], counts["DB"]) != (ms, ms, md, md):
        raise SystemExit(f"unit array: {counts} does not give C_S = {ms} and C_D = {md} units a side")
    for c in range(-1, nc + 1):
        for r in range(-1, nr + 1):
            if not (0 <= c < nc and 0 <= r < nr):
                kind[c, r] = "D"
    unit = pcell("cmim", w=u, l=u)
    bx = x0 + 0.6  # MIM of column -1

    def org(c, r):
        return bx + (c + 1) * p, y0 + 0.6 + (r + 1) * p

    top_net = {"A": "GNP", "FA": "GNP", "DA": "GNP", "B": "GNN", "FB": "GNN", "DB": "GNN"}
    bot_net = {"A": "XP", "B": "XN", "FA": "YP", "FB": "YN", "DA": "DP", "DB": "DN", "BA": "ZP", "BB": "ZN"}
    # Metal4 strips of the bottom plates: 1 um from the unit's lower edge below the centre row and from its upper
    # edge above it (mirror images, P and N exchanged); the centre row has six, X outside, then Y, then Z.
    strip_y = {"XP": 1.0, "YP": 2.0, "ZP": 3.0, "ZN": u - 3.0, "YN": u - 2.0, "XN": u - 1.0}
    low, high = (0.8, 2.8), (u - 2.8, u - 0.8)

    def row_net(r):
        return {"A": "GNP", "B": "GNN"}[UNIT_ROWS[r]]

    # A row's TopMetal2 strip lies along the edge that faces a row of its own side (or the ring), so that no two
    # strips of GNP and GNN (thick metal, the gate nodes) face each other across a row boundary. The centre row has
    # GNP's strip low and GNN's high.
    tm2_rows = {rc: {"GNP": low, "GNN": high}}
    for r in range(nr):
        if r == rc:
            continue
        n = row_net(r)
        above = "GNP" if r + 1 == rc else (row_net(r + 1) if r + 1 < nr else None)
        below = "GNN" if r - 1 == rc else (row_net(r - 1) if r > 0 else None)
        up = above == n or (below != n and r == nr - 1)
        tm2_rows[r] = {n: high if up else low}
    # collectors at the far left: the VSS band against the ring, then XP YP YN XN, a VSS strip, ZP ZN and a VSS
    # strip (Metal5, 1 um), nested so that the P and N collectors have mirrored neighbours; C_D's (DP, DN) at the
    # right
    coll_x = {"XP": x0 - 2.5, "YP": x0 - 4.5, "YN": x0 - 6.5, "XN": x0 - 8.5, "ZP": x0 - 12.3, "ZN": x0 - 14.3}
    xr_right = org(nc, 0)[0] + u  # the ring's right MIM edge
    # GNP's and GNN's TopMetal1 collectors (clear of MIM by 0.6, MIM.e) with C_D's Metal5 collectors between them,
    # DP beside GNP's and DN beside GNN's: each GN collector then couples to its own C_D plate (a collector beside
    # both D collectors gave GNN 6.6 fF more to D than GNP). GNP's 2.0 um from the ring's MIM edge: there the two GN
    # nets' loads to VSS agree (layout/coupling.py).
    ctm1 = xr_right + GNP_COLLECTOR
    coll_d = {"DP": ctm1 + 3.5, "DN": ctm1 + 5.5}
    ctm2 = ctm1 + 7.0  # GNN's strips cross GNP's collector and C_D's on TopMetal2
    rows_reach = {}
    for (c, r), k in kind.items():
        ox, oy = org(c, r)
        if k in ("EA", "EB"):
            continue
        TOP.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(ox, oy)))
        if k == "D":
            continue
        # top plate: TopVia2 to its side's TopMetal2 strip (C_B's top plate is X: joined in its bay, below)
        if k in top_net:
            ya = oy + sum(tm2_rows[r][top_net[k]]) / 2
            for dx in (-1.0, 1.0):
                xc = ox + u / 2 + dx
                box(TOP, "TV2", xc - 0.45, ya - 0.45, xc + 0.45, ya + 0.45)
        # bottom plate: Via4 to its net's Metal4 strip
        b = bot_net[k]
        yb = oy + (strip_y[b] if r == rc else 1.0 if r < rc else u - 1.0)
        for i in range(-4, 5):
            xc = ox + u / 2 + i * 0.6
            box(TOP, "V4", xc - 0.095, yb - 0.095, xc + 0.095, yb + 0.095)
        edge = (ox + u / 2 - 2.7) if b in coll_d else (ox + u / 2 + 2.7)
        old = rows_reach.get((r, b), edge)
        rows_reach[r, b] = min(old, edge) if b in coll_d else max(old, edge)

    # --- the bays: C_B's trim and its top plate's way down to X (side P drawn, side N its image) ---
    ocx, ocy = org(0, rc)
    xmid = (ocx + org(nc - 1, rc)[0] + u) / 2
    cy = ocy + u / 2

    def sbox(layer, x1, y1, x2, y2):
        box(TOP, layer, x1, y1, x2, y2)
        box(TOP, layer, 2 * xmid - x1, 2 * cy - y1, 2 * xmid - x2, 2 * cy - y2)

    trim = pcell("cmim", w=ct["w"], l=ct["l"])
    mim = trim.dbbox_per_layer(L["MIM"])
    tw, th = mim.width(), mim.height()
    ex = org(cfa - 2, rc)[0]  # the bay's unit origin
    cbx = org(cfa - 1, rc)[0]  # C_B's MIM left edge
    tx, ty = r5(cbx - 1.0 - tw), r5(cy - th / 2)  # the trim's MIM, 1 um from C_B's (MIM.b 0.6)
    TOP.insert(db.DCellInstArray(trim.cell_index(), db.DTrans(tx - mim.left, ty - mim.bottom)))
    TOP.insert(db.DCellInstArray(trim.cell_index(), db.DTrans(db.DTrans.R180, 2 * xmid - tx + mim.left,
                                                              2 * cy - ty + mim.bottom)))
    # bottom plates (Z): the trim's Metal5 joined to C_B's
    sbox("M5", tx + tw, ty - 0.6, cbx, ty + th + 0.6)
    # top plates (X): TopMetal1 over the trim into C_B's top plate, TopVia1 down to a Metal5 island, Via4 to the
    # X strip at the row's edge (y 1.0: XP's strip, turned: XN's)
    xv = ex + 1.2
    h = max(0.85, th / 2 + 0.3)
    sbox("TM1", ex + 0.5, cy - h, cbx + 1.0, cy + h)
    sbox("TV1", xv - 0.21, cy - 0.21, xv + 0.21, cy + 0.21)
    sbox("M5", ex + 0.5, ocy + 0.65, ex + 1.9, cy + 0.55)
    sbox("V4", xv - 0.095, ocy + strip_y["XP"] - 0.095, xv + 0.095, ocy + strip_y["XP"] + 0.095)
    # the X strips of the centre row reach both bays' islands (equal lengths; each passes under the same plates)
    for b in ("XP", "XN"):
        rows_reach[rc, b] = 2 * xmid - xv + 0.3

    for (r, b), xend in rows_reach.items():
        oy = org(0, r)[1]
        yb = oy + (strip_y[b] if r == rc else 1.0 if r < rc else u - 1.0)
        if b in coll_d:  # C_D: from its units to the outer of the two collectors at the right
            xc = coll_d[b]
            box(TOP, "M4", xend, yb - 0.15, max(coll_d.values()) + 0.45, yb + 0.15)
        else:
            xc = coll_x[b]
            # P's and N's strips equally long: each starts at the outer collector of its pair (X, Y or Z)
            x_start = min(coll_x[n] for n in (b[0] + "P", b[0] + "N")) - 0.45
            box(TOP, "M4", x_start, yb - 0.15, xend, yb + 0.15)
        via(TOP, xc - 0.25, yb, "M4", "M5")
        via(TOP, xc + 0.25, yb, "M4", "M5")
    for r in range(nr):
        oy = org(0, r)[1]
        for t, (a, b) in tm2_rows[r].items():
            xc = ctm1 if t == "GNP" else ctm2
            box(TOP, "TM2", org(-1, r)[0], oy + a, xc + 2.0, oy + b)
            box(TOP, "TV2", xc + 0.55, oy + (a + b) / 2 - 0.45, xc + 1.45, oy + (a + b) / 2 + 0.45)
    ylo = y0 + 0.6 + p  # first real row's MIM bottom
    yhi = y0 + 0.6 + nr * p + u
    box(TOP, "TM1", ctm1, y0 - 6.0, ctm1 + 2.0, yhi)
    box(TOP, "TM1", ctm2, y0 - 6.0, ctm2 + 2.0, yhi)
    y_centre_top = org(0, rc)[1] + u - 1.5  # the Y and Z collectors reach only the centre row (C_F, C_B)
    for b, xc in coll_x.items():
        box(TOP, "M5", xc - 0.5, y0 - 0.5, xc + 0.5, ylo + nr * p if b[0] == "X" else y_centre_top)
        trunks.append((b, xc, y0))
    y_d_top = org(0, max(max(v) for v in CD_ROWS.values()))[1] + u - 0.5
    for b, xc in coll_d.items():
        box(TOP, "M5", xc - 0.5, y0 - 0.5, xc + 0.5, y_d_top)
        trunks.append((b, xc, y0))
    xv = x0 - 10.3  # the outer VSS strip, 0.8 um from XN as the band is from XP
    box(TOP, "M5", xv - 0.5, y0 - 0.5, xv + 0.5, ylo + nr * p)
    trunks.append(("VSS", xv, y0))
    xv = x0 - 16.1  # and one outside ZN, 0.8 um from it as the strip above is from ZP
    box(TOP, "M5", xv - 0.5, y0 - 0.5, xv + 0.5, y_centre_top)
    trunks.append(("VSS", xv, y0))
    # dummies: one ring, plates joined by Metal5 and top plates by TopMetal1, tied by TopVia1 in the gaps
    for (c, r), k in kind.items():
        if k != "D":
            continue
        ox, oy = org(c, r)
        for dc, dr in ((1, 0), (0, 1)):
            if kind.get((c + dc, r + dr)) != "D":
                continue
            if dc:
                box(TOP, "M5", ox + u + 0.5, oy - 0.6, ox + p + 0.1, oy + u + 0.6)
                box(TOP, "TM1", ox + u - 0.5, oy + 2.0, ox + p + 0.5, oy + u - 2.0)
                xv, yv = ox + u + (p - u) / 2, oy + u / 2
            else:
                box(TOP, "M5", ox - 0.6, oy + u + 0.5, ox + u + 0.6, oy + p + 0.1)
                box(TOP, "TM1", ox + 2.0, oy + u - 0.5, ox + u - 2.0, oy + p + 0.5)
                xv, yv = ox + u / 2, oy + u + (p - u) / 2
            box(TOP, "TV1", xv - 0.21, yv - 0.21, xv + 0.21, yv + 0.21)
    # the ring's Metal5 against the VSS band, which drops to the channel
    box(TOP, "M5", x0 - 1.2, y0, x0 + 0.1, y0 + 1.2 + (nr + 1) * p + u)
    trunks.append(("VSS", x0 - 0.7, y0))
    # GN trunks from the collectors' lower ends
    for xc, net in ((ctm1, "GNP"), (ctm2, "GNN")):
        yv = y0 - 5.0
        box(TOP, "TV1", xc + 0.79, yv - 0.21, xc + 1.21, yv + 0.21)
        box(TOP, "M5", xc + 0.3, yv - 0.5, xc + 1.7, yv + 0.5)
        trunks.append((net, xc + 1.0, yv + 0.5))
    return ctm2 + 2.0  # C_D's collectors (Metal5) lie in the 8 um before C_INT's first TopMetal1 collector


def cint_array(x0, y0, trunks):
    """C_INT: 20 units of 25.8 um a side, top plate (PLUS) on GN, bottom plate (MINUS) on GP; the sides
    interleaved by rows (ABBA BAAB: common centroid, one edge row each), so that each row needs one top strip
    (GN, TopMetal2) and one bottom strip (GP, Metal4) and the two sides' GN plates meet only at row boundaries,
    2 um apart (their coupling loads the differential gate node). The GN collectors (TopMetal1) are at the left,
    next to C_S's, the GP collectors (Metal5) at the right; x0 is the left edge. Returns the x right of them."""
    d, dn = DEV["XCIP"], DEV["XCIN"]
    assert (d["w"], d["l"], d["m"]) == (dn["w"], dn["l"], dn["m"])
    assert d["nodes"][:2] == ["GNP", "GPP"] and dn["nodes"][:2] == ["GNN", "GPN"], "C_INT: top plate on GN"
    u, m = d["w"], d["m"]
    p = r5(u + 1.2 + 0.6)  # along a row: Metal5 plates over 10 um wide, 0.6 apart (M5.f)
    py = r5(u + 1.2 + 2.0)  # between rows
    nc = 5
    nr = math.ceil(2 * m / nc)
    if nc * nr != 2 * m or nr % 8:
        raise SystemExit(f"C_INT: {2 * m} units do not fill {nc} columns in a multiple of 8 rows")
    unit = pcell("cmim", w=u, l=u)
    ctm = {"GNN": x0, "GNP": x0 + 4.5}  # TopMetal1, 2 um; GNN's strips cross GNP's collector
    bx = x0 + 4.5 + 2.0 + 2.0  # MIM of column 0 (clear of TopMetal1 by 0.6, MIM.e)
    xr = bx + (nc - 1) * p + u
    coll = {"GPP": xr + 2.1, "GPN": xr + 4.1}  # Metal5 collectors of the bottom plates, GPP next to the array

    def row_net(r):  # ABBA in the lower half, BAAB in the upper: the two edge rows are one of each side
        return "GNP" if (r % 4 in (0, 3)) != (r >= nr // 2) else "GNN"

    for r in range(nr):
        t = row_net(r)
        b = "GPP" if t == "GNP" else "GPN"
        # the strips lie along the edge that faces a row of the same side (see unit_array)
        up = (r + 1 < nr and row_net(r + 1) == t) or (r == nr - 1 and row_net(r - 1) != t)
        oy = y0 + 0.6 + r * py
        ya = oy + (u - 2.5 if up else 2.5)  # TopMetal2 strip (3 um) centre
        yb = oy + (u - 2.0 if up else 2.0)  # Metal4 strip centre
        for c in range(nc):
            ox = bx + c * p
            TOP.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(ox, oy)))
            for i in range(-5, 6):
                xc = ox + u / 2 + i * 2.0
                box(TOP, "TV2", xc - 0.45, ya - 0.45, xc + 0.45, ya + 0.45)
            for i in range(-20, 21):
                xc = ox + u / 2 + i * 0.6
                box(TOP, "V4", xc - 0.095, yb - 0.095, xc + 0.095, yb + 0.095)
        box(TOP, "M4", bx + u / 2 - 12.3, yb - 0.15, coll["GPN"] + 0.45, yb + 0.15)  # equal for GPP and GPN
        via(TOP, coll[b] - 0.25, yb, "M4", "M5")
        via(TOP, coll[b] + 0.25, yb, "M4", "M5")
        box(TOP, "TM2", ctm[t], ya - 1.5, xr, ya + 1.5)
        box(TOP, "TV2", ctm[t] + 0.55, ya - 0.45, ctm[t] + 1.45, ya + 0.45)
    ytop = y0 + 0.6 + (nr - 1) * py + u
    for b, xc in coll.items():
        box(TOP, "M5", xc - 0.5, y0 - 0.5, xc + 0.5, ytop)
        trunks.append((b, xc, y0))
    for net, xc in ctm.items():
        box(TOP, "TM1", xc, y0 - 6.0, xc + 2.0, ytop)
        yv = y0 - 5.0
        box(TOP, "TV1", xc + 0.79, yv - 0.21, xc + 1.21, yv + 0.21)
        box(TOP, "M5", xc + 0.3, yv - 0.5, xc + 1.7, yv + 0.5)
        trunks.append((net, xc + 1.0, yv + 0.5))
    return coll["GPN"] + 0.5


if __name__ == "__main__":
    bb = build()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    LY.write(OUT)
    print(f"wrote {os.path.relpath(OUT, ROOT)}: {bb.width():.1f} x {bb.height():.1f} um = {bb.width() * bb.height():.0f} um2")
