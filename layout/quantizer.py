# ----------------------------------------------------------------------
# quantizer.py         Quantizer layout from the kit's PCells
# ----------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/layout/quantizer.gds"

# ======================================================================
# Comparator devices
# ======================================================================
# Sizes follow spice/comparator.spice. A device drawn in several units
# is split into equal PCells that LVS merges again. Dummies are shorted
# to AVSS, so LVS drops them.
#  name     kind  w      l      ng  units  drain  gate   source
COMPARATOR = """
XMTA      nmos  3u     0.5u   1   1      TA     CLK    AVSS
XMTB      nmos  3u     0.5u   1   1      TB     CLK    AVSS
XMINP     nmos  10u    0.6u   2   2      DL     INP    TA
XMREFP    nmos  10u    0.6u   2   2      DR     REFP   TA
XMREFN    nmos  10u    0.6u   2   2      DL     REFN   TB
XMINN     nmos  10u    0.6u   2   2      DR     INN    TB
XMKP      nmos  2.5u   0.6u   1   1      CLK    REFP   CLK
XMKN      nmos  2.5u   0.6u   1   1      CLK    REFN   CLK
XMLNL     nmos  10u    0.3u   2   1      OL     OR     DL
XMLNR     nmos  10u    0.3u   2   1      OR     OL     DR
XMLPL     pmos  4u     0.18u  2   1      OL     OR     AVDD
XMLPR     pmos  4u     0.18u  2   1      OR     OL     AVDD
XMRSOL    pmos  1u     0.13u  1   1      OL     CLK    AVDD
XMRSOR    pmos  1u     0.13u  1   1      OR     CLK    AVDD
XMRSDL    pmos  1u     0.13u  1   1      DL     CLK    AVDD
XMRSDR    pmos  1u     0.13u  1   1      DR     CLK    AVDD
XMBLN     nmos  0.5u   0.13u  1   1      OLB    OL     AVSS
XMBLP     pmos  1u     0.13u  1   1      OLB    OL     AVDD
XMBRN     nmos  0.5u   0.13u  1   1      ORB    OR     AVSS
XMBRP     pmos  1u     0.13u  1   1      ORB    OR     AVDD
XMSPA     pmos  2u     0.13u  1   1      SP     ORB    AVDD
XMSPB     pmos  2u     0.13u  1   1      OUT    OUTB   SP
XMSNA     nmos  1u     0.13u  1   1      OUT    ORB    AVSS
XMSNB     nmos  1u     0.13u  1   1      OUT    OUTB   AVSS
XMRPA     pmos  2u     0.13u  1   1      RP     OLB    AVDD
XMRPB     pmos  2u     0.13u  1   1      OUTB   OUT    RP
XMRNA     nmos  1u     0.13u  1   1      OUTB   OLB    AVSS
XMRNB     nmos  1u     0.13u  1   1      OUTB   OUT    AVSS
XDPA      nmos  10u    0.6u   2   2      AVSS   AVSS   AVSS
XDPB      nmos  10u    0.6u   2   2      AVSS   AVSS   AVSS
"""

# Rows from the bottom, each name once for every unit. Each pair is
# interdigitated about its centre, with a dummy at either end.
COMPARATOR_ROWS = [
    "XDPA XMINP XMREFP XMREFP XMINP XDPA XDPB XMREFN XMINN XMINN XMREFN XDPB",
    "XMKP XMTA XMLNL XMBLN XMSNA XMSNB XMRNA XMRNB XMBRN XMLNR XMTB XMKN",
    "XMRSDL XMRSOL XMLPL XMBLP XMSPA XMSPB XMRPA XMRPB XMBRP XMLPR XMRSOR XMRSDR",
]

# Nets that leave the comparator, at its bottom or its top
COMPARATOR_EXITS = {"REFP": "bottom", "REFN": "bottom", "AVSS": "bottom",
                    "INP": "top", "INN": "top", "CLK": "top", "OUT": "top", "AVDD": "top"}

# The bottom exits cross the reference channel beside the matrix's own
# REFP and REFN columns, which stand 0.88 and 3.48 um into every 5 um
# cell. These places keep 1 um clear of them.
BOTTOM_EXITS = {"REFP": 2.0, "REFN": 4.5, "AVSS": 7.0}

# ======================================================================
# Ladder and matrix
# ======================================================================
LADDER_UNIT  = {"w": "12u", "l": "2u", "b": 0}
LADDER_UNITS = 32
LADDER_PITCH = 3.6
TAP_NODES    = [9 + 2 * k for k in range(8)]

SWITCH_N        = {"w": "4u", "l": "0.35u", "ng": 2}
SWITCH_P        = {"w": "7u", "l": "0.35u", "ng": 2}
CELL_PITCH      = 5.0
CELLS_PER_GROUP = 8

# Select and complement columns of a cell, clear of its tap columns
SELECT_X   = 2.18
SELECT_B_X = 1.6

# ======================================================================
# Layers and rules
# ======================================================================
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
VIA1, METAL2, VIA2, METAL3 = (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, PSD = (31, 0), (14, 0)

GRID       = 0.005
WIRE       = 0.2    # Metal2 and Metal3
TRACK      = 0.5    # Metal2 track pitch
SPINE      = 0.6    # Metal3 column pitch
DEVICE_GAP = 0.7

layout = db.Layout()
layout.dbu = 0.001


def add(cell, layer, x1, y1, x2, y2):
    """A box on the 5 nm grid: cuts keep their size, other shapes grow outwards."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    if layer in (CONT, VIA1, VIA2):
        dx, dy = round(x1 / GRID) * GRID - x1, round(y1 / GRID) * GRID - y1
        x1, x2, y1, y2 = x1 + dx, x2 + dx, y1 + dy, y2 + dy
    else:
        x1, y1 = math.floor(x1 / GRID + 1e-6) * GRID, math.floor(y1 / GRID + 1e-6) * GRID
        x2, y2 = math.ceil(x2 / GRID - 1e-6) * GRID, math.ceil(y2 / GRID - 1e-6) * GRID
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def hwire(cell, layer, y, x1, x2, width=WIRE):
    middle, half = (x1 + x2) / 2, max(abs(x2 - x1) / 2 + 0.15, 0.4)
    add(cell, layer, middle - half, y - width / 2, middle + half, y + width / 2)


def vwire(cell, layer, x, y1, y2, width=WIRE):
    add(cell, layer, x - width / 2, min(y1, y2) - 0.15, x + width / 2, max(y1, y2) + 0.15)


def via1(cell, x, y, metal1="v"):
    """Via1 with a Metal1 landing along a vertical (v) or horizontal (h) wire."""
    add(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if metal1 == "v":
        add(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    elif metal1 == "h":
        add(cell, METAL1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    else:
        add(cell, METAL1, x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def via2(cell, x, y):
    add(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(cell, x, y):
    """Metal1 to Metal3 at one point, with pads of the least area."""
    via1(cell, x, y, metal1="square")
    add(cell, METAL2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    via2(cell, x, y)


def label(cell, name, x, y, size=0.155):
    add(cell, METAL1_PIN, x - size, y - size, x + size, y + size)
    cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText(name, x, y))


def pin(cell, name, x, y, metal=3):
    """A Metal1 pin under the end of a Metal3 or Metal2 wire."""
    if metal == 3:
        stack(cell, x, y)
    else:
        via1(cell, x, y, metal1="square")
    label(cell, name, x, y)


def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, child, x, y, rotation=0):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, rotation, False, db.DVector(x, y))))


def shapes(child, layer):
    boxes = {(s.dbbox().left, s.dbbox().bottom, s.dbbox().right, s.dbbox().top)
             for s in child.shapes(layout.layer(*layer)).each() if s.is_box() or s.is_polygon()}
    return sorted(boxes)


# ======================================================================
# Transistors
# ======================================================================
class Transistor:
    """A MOS PCell with its gate strapped over the top of the fingers."""

    def __init__(self, cell, kind, params, x, y):
        self.device = pcell(kind, params)
        place(cell, self.device, x, y)
        active = max(shapes(self.device, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.left, self.right = x + active[0], x + active[2]
        self.bottom, self.top = y + active[1], y + active[3]
        self.strips = [x + (b[0] + b[2]) / 2 for b in shapes(self.device, METAL1)]
        self.fingers = sorted({(x + b[0], x + b[2]) for b in shapes(self.device, GATPOLY)})
        self.cell = cell

    def strap(self, side="top"):
        """Poly strap with contacts over every finger, and its Metal1 bar."""
        if side == "top":
            y1, y2 = self.top + 0.18, self.top + 0.58
        else:
            y1, y2 = self.bottom - 0.58, self.bottom - 0.18
        centre = (y1 + y2) / 2
        first, last = [(x1 + x2) / 2 for x1, x2 in (self.fingers[0], self.fingers[-1])]
        left, right = min(self.fingers[0][0], first - 0.15), max(self.fingers[-1][1], last + 0.15)
        add(self.cell, GATPOLY, left, y1, right, y2)
        for x1, x2 in self.fingers:
            x = (x1 + x2) / 2
            add(self.cell, CONT, x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        add(self.cell, METAL1, first - 0.155, centre - 0.155, last + 0.155, centre + 0.155)
        self.gate = (round((first + last) / 2 / GRID) * GRID, centre)
        return self.gate


# ======================================================================
# Comparator
# ======================================================================
def read_devices(text):
    devices = {}
    for line in text.strip().splitlines():
        name, kind, w, l, ng, units, drain, gate, source = line.split()
        devices[name] = dict(kind=kind, w=float(w[:-1]), l=l, ng=int(ng), units=int(units),
                             drain=drain, gate=gate, source=source)
    return devices


def draw_comparator():
    devices = read_devices(COMPARATOR)
    cell = layout.create_cell("comparator")
    rows = [row.split() for row in COMPARATOR_ROWS]
    for name, device in devices.items():
        count = sum(row.count(name) for row in rows)
        if count != device["units"] or device["ng"] % device["units"]:
            raise SystemExit(f"{name}: {count} units placed, {device['units']} in the table, {device['ng']} fingers")

    # ---- Channel nets: gates of the row below, then diffusions -------
    gates = [[] for _ in range(len(rows) + 1)]
    diffusions = [[] for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        body = "AVSS" if devices[row[0]]["kind"] == "nmos" else "AVDD"
        for net in [body] + [devices[name][key] for name in row for key in ("source", "drain")]:
            if net not in diffusions[index]:
                diffusions[index].append(net)
        for net in [devices[name]["gate"] for name in row]:
            if net not in gates[index + 1]:
                gates[index + 1].append(net)

    # ---- Rows and channels, bottom up --------------------------------
    width = 0.0
    tracks = {}                      # (channel, part, net) -> y
    extent = {}                      # (channel, part, net) -> pin x
    y = 0.0
    placed = []
    for index in range(len(rows) + 1):
        slots = [("gate", net) for net in gates[index]] + [("diffusion", net) for net in diffusions[index]]
        y += 0.4
        for part, net in slots:
            tracks[(index, part, net)] = y
            y += TRACK
        y += 0.2
        if index == len(rows):
            break
        row, base = rows[index], y + 0.2
        kind = devices[row[0]]["kind"]
        height = max(devices[name]["w"] / devices[name]["ng"] for name in row)
        tap = pcell("ptap1" if kind == "nmos" else "ntap1", {"w": "1u", "l": f"{height:g}u"})
        x = 0.0
        place(cell, tap, x, base)
        taps = [(x + 0.5, "AVSS" if kind == "nmos" else "AVDD")]
        x += 1.0 + DEVICE_GAP + 0.3
        for name in row:
            device = devices[name]
            params = {"w": f"{device['w'] / device['units']:g}u", "l": device["l"],
                      "ng": device["ng"] // device["units"]}
            transistor = Transistor(cell, device["kind"], params, x, base)
            transistor.strap()
            placed.append((index, device, transistor))
            x = transistor.right + DEVICE_GAP
        x += 0.3
        place(cell, tap, x, base)
        taps.append((x + 0.5, taps[0][1]))
        width = max(width, x + 1.0)
        for tap_x, net in taps:
            vwire(cell, METAL1, tap_x, tracks[(index, "diffusion", net)], base + 0.5, 0.21)
            via1(cell, tap_x, tracks[(index, "diffusion", net)])
            extent.setdefault((index, "diffusion", net), []).append(tap_x)
        if kind == "pmos":
            add(cell, NWELL, -0.31, base - 0.31, x + 1.31, base + height + 0.75)
        y = base + height + 0.6 + 0.1

    # ---- Diffusions down, gates up -----------------------------------
    for index, device, transistor in placed:
        for number, x in enumerate(transistor.strips):
            net = device["drain"] if number % 2 else device["source"]
            track = tracks[(index, "diffusion", net)]
            vwire(cell, METAL1, x, track, transistor.bottom, 0.16)
            via1(cell, x, track)
            extent.setdefault((index, "diffusion", net), []).append(x)
        x, bar = transistor.gate
        track = tracks[(index + 1, "gate", device["gate"])]
        vwire(cell, METAL1, x, bar, track, 0.21)
        via1(cell, x, track)
        extent.setdefault((index + 1, "gate", device["gate"]), []).append(x)
    for key, xs in extent.items():
        hwire(cell, METAL2, tracks[key], min(xs), max(xs))

    # ---- Metal3 spines -----------------------------------------------
    nets = {}
    for (index, part, net), track in tracks.items():
        nets.setdefault(net, []).append((index, part))
    spines = {}
    column = 8.0
    for net, places in nets.items():
        side = COMPARATOR_EXITS.get(net)
        if len(places) < 2 and not side:
            continue
        if side == "bottom":
            x = BOTTOM_EXITS[net]
        else:
            x, column = column, column + SPINE
        ys = [tracks[(index, part, net)] for index, part in places]
        for key in [(index, part, net) for index, part in places]:
            xs = extent.get(key, [x])
            hwire(cell, METAL2, tracks[key], min(xs + [x]), max(xs + [x]))
            via2(cell, x, tracks[key])
        low = 0.0 if side == "bottom" else min(ys)
        high = y if side == "top" else max(ys)
        vwire(cell, METAL3, x, low + 0.15 * (side == "bottom"), high - 0.15 * (side == "top"))
        spines[net] = x
    return cell, width, y, spines


# ======================================================================
# Ladder
# ======================================================================
def draw_ladder():
    """One row of rppd units standing upright, a dummy at each end.

    Unit u lies between junctions u and u + 1. Junction j carries node
    j - 1 of the string, where node 0 is VREFN and node 32 VREFP.
    """
    cell = layout.create_cell("ladder")
    unit = pcell("rppd", LADDER_UNIT)
    count = LADDER_UNITS + 2
    for number in range(count):
        place(cell, unit, number * LADDER_PITCH + 2.43, 0.0, rotation=90)
    bridges = [((junction - 1) * LADDER_PITCH + 2.56, junction * LADDER_PITCH + 0.3) for junction in range(1, count)]
    for x1, x2 in bridges:
        add(cell, METAL1, x1, 0.02, x2, 11.98)
    end = (count - 1) * LADDER_PITCH + 2.86
    add(cell, METAL1, 0.0, 0.02, bridges[0][1], 11.98)
    add(cell, METAL1, bridges[-1][0], 0.02, end, 11.98)
    taps = [sum(bridges[node]) / 2 for node in TAP_NODES]
    return cell, end, taps


# ======================================================================
# Matrix cell
# ======================================================================
def draw_switch():
    """Both transmission gates of one select: TAPP to REFP left, TAPN to REFN right."""
    cell = layout.create_cell("switch")
    gates = {}
    devices = {}
    for side, x in (("p", 0.0), ("n", 2.6)):
        lower = Transistor(cell, "nmos", SWITCH_N, x, 0.0)
        upper = Transistor(cell, "pmos", SWITCH_P, x, 3.0)
        gates[side] = (lower.strap("bottom"), upper.strap("top"))
        devices[side] = (lower, upper)
        for strip in lower.strips:
            add(cell, METAL1, strip - 0.08, lower.top - 0.1, strip + 0.08, upper.bottom + 0.1)
        tap_y, reference_y = (lower.top + upper.bottom) / 2, upper.bottom + 2.0
        hwire(cell, METAL2, tap_y, lower.strips[0], lower.strips[-1])
        for strip in (lower.strips[0], lower.strips[-1]):
            via1(cell, strip, tap_y)
        middle = lower.strips[1]
        via2(cell, middle, tap_y)
        stack(cell, middle, reference_y)

    # ---- Gate straps joined across both sides ------------------------
    for level in (0, 1):
        (x1, y), (x2, _) = gates["p"][level], gates["n"][level]
        left = devices["p"][level].fingers[-1][1]
        right = devices["n"][level].fingers[0][0]
        add(cell, GATPOLY, left - 0.1, y - 0.2, right + 0.1, y + 0.2)
        add(cell, METAL1, x1, y - 0.155, x2, y + 0.155)
    select_y, select_b_y = gates["p"][0][1], gates["p"][1][1]
    stack(cell, SELECT_X, select_y)
    stack(cell, SELECT_B_X, select_b_y)
    columns = (devices["p"][0].strips[1], devices["n"][0].strips[1])
    return cell, dict(columns=columns, tap_y=tap_y, reference_y=reference_y,
                      select_y=select_y, select_b_y=select_b_y, top=devices["p"][1].top)



# ======================================================================
# Quantizer
# ======================================================================
def main():
    top = layout.create_cell("quantizer")
    comparator, comparator_width, comparator_height, spines = draw_comparator()
    ladder, ladder_width, ladder_taps = draw_ladder()
    switch, anchors = draw_switch()
    column_p, column_n = anchors["columns"]
    group = max(CELLS_PER_GROUP * CELL_PITCH, comparator_width) + 2.5
    width = 3 * group

    # ---- Vertical plan -----------------------------------------------
    pin_b, pin_a = 0.6, 1.4
    ladder_tie, ladder_y = 2.5, 4.2
    ladder_top = ladder_y + float(LADDER_UNIT["w"][:-1])
    bus = [ladder_top + 1.0 + TRACK * k for k in range(8)]
    matrix_tie = bus[-1] + 0.8
    matrix_y = matrix_tie + 1.5
    well_tie = matrix_y + anchors["top"] + 1.0
    ref_p, ref_n, ref_avss = well_tie + 1.9, well_tie + 2.4, well_tie + 2.9
    comparator_y = ref_avss + 0.8
    top_y = comparator_y + comparator_height
    inputs = {"INP": top_y + 0.4, "INN": top_y + 0.9, "CLK": top_y + 1.4}
    supply_y = top_y + 2.2
    output_y = top_y + 3.4
    avss_x, tap7_x, left_x = -3.0, -2.0, -3.0

    # ---- Ladder and its substrate ties -------------------------------
    ladder_x = (width - ladder_width) / 2
    place(top, ladder, ladder_x, ladder_y)
    tie = pcell("ptap1", {"w": f"{ladder_x + ladder_width + 3.5:g}u", "l": "0.5u"})
    place(top, tie, avss_x - 0.5, ladder_tie)
    label(top, "AVSS", avss_x, ladder_tie + 0.25)
    add(top, METAL1, avss_x - 0.3, ladder_tie + 0.1, avss_x + 0.3, ladder_tie + 0.4)
    stack(top, avss_x, ladder_tie + 0.25)
    label(top, "VREFN", ladder_x + 1.5, ladder_y + 6.0)
    label(top, "VREFP", ladder_x + ladder_width - 1.5, ladder_y + 6.0)

    # ---- Tap buses ---------------------------------------------------
    spans = {k: [] for k in range(8)}
    for k, x in enumerate(ladder_taps):
        x += ladder_x
        add(top, METAL1, x - 0.15, ladder_top - 0.1, x + 0.15, bus[k] + 0.15)
        via1(top, x, bus[k])
        spans[k].append(x)

    # ---- Matrix ------------------------------------------------------
    tie = pcell("ptap1", {"w": f"{width + 3.5:g}u", "l": "0.5u"})
    place(top, tie, avss_x - 0.5, matrix_tie)
    stack(top, avss_x, matrix_tie + 0.25)
    well = pcell("ntap1", {"w": f"{width - tap7_x + 0.5:g}u", "l": "1u"})
    place(top, well, tap7_x - 0.5, well_tie)
    stack(top, tap7_x, well_tie + 0.5)
    vwire(top, METAL3, tap7_x, bus[7], well_tie + 0.5)
    via2(top, tap7_x, bus[7])
    spans[7].append(tap7_x)
    add(top, NWELL, tap7_x - 0.8, matrix_y + 2.69, width + 0.3, well_tie + 1.24)
    last = 2 * group + (CELLS_PER_GROUP - 1) * CELL_PITCH
    add(top, PSD, -0.18, matrix_y + 2.7, last + 4.54, matrix_y + anchors["top"] + 0.3)
    references = {}
    for g in range(3):
        for i in range(CELLS_PER_GROUP):
            x = g * group + i * CELL_PITCH
            number = g * CELLS_PER_GROUP + i
            place(top, switch, x, matrix_y)
            for column, k in ((column_p, i), (column_n, 7 - i)):
                vwire(top, METAL3, x + column, bus[k], matrix_y + anchors["tap_y"])
                via2(top, x + column, bus[k])
                spans[k].append(x + column)
            for column, y in ((column_p, ref_p), (column_n, ref_n)):
                vwire(top, METAL3, x + column, matrix_y + anchors["reference_y"], y)
                via2(top, x + column, y)
                references.setdefault((g, y), []).append(x + column)
            vwire(top, METAL3, x + SELECT_X, pin_a, matrix_y + anchors["select_y"])
            pin(top, f"SEL{number}", x + SELECT_X, pin_a)
            vwire(top, METAL3, x + SELECT_B_X, pin_b, matrix_y + anchors["select_b_y"])
            pin(top, f"SELB{number}", x + SELECT_B_X, pin_b)
    for k, xs in spans.items():
        hwire(top, METAL2, bus[k], min(xs), max(xs))

    # ---- Comparators -------------------------------------------------
    hwire(top, METAL2, ref_avss, avss_x, width)
    via2(top, avss_x, ref_avss)
    vwire(top, METAL3, avss_x, ladder_tie + 0.25, ref_avss)
    for (name, y), x in zip(inputs.items(), (left_x, left_x + 0.8, left_x + 1.6)):
        hwire(top, METAL2, y, x, width)
        pin(top, "CLKC" if name == "CLK" else name, x, y, metal=2)
    hwire(top, METAL2, supply_y, left_x, width, 0.6)
    pin(top, "AVDD", left_x, supply_y, metal=2)
    for g in range(3):
        x = g * group
        place(top, comparator, x, comparator_y)
        for net, y in (("REFP", ref_p), ("REFN", ref_n), ("AVSS", ref_avss)):
            vwire(top, METAL3, x + spines[net], y, comparator_y)
            via2(top, x + spines[net], y)
            if net != "AVSS":
                references.setdefault((g, y), []).append(x + spines[net])
        for net, y in list(inputs.items()) + [("AVDD", supply_y)]:
            vwire(top, METAL3, x + spines[net], top_y, y)
            via2(top, x + spines[net], y)
        vwire(top, METAL3, x + spines["OUT"], top_y, output_y)
        pin(top, f"D{g}", x + spines["OUT"], output_y)
    for (g, y), xs in references.items():
        hwire(top, METAL2, y, min(xs), max(xs))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = top.dbbox()
    print(f"{OUTPUT.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
