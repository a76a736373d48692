#!/usr/bin/env python3
# ==============================================================================
# fa_dac.py   common-centroid layout of the fa_dac unit array
# ==============================================================================

import argparse
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (sky130 GDS numbers)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "met2label": (69, 5),
    "met2pin": (69, 16), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44),
}

# ------------------------------------------------------------------------------
# Unit and array
# ------------------------------------------------------------------------------

UNIT_WIDTH   = 0.35
UNIT_BODY    = 49.0
HEAD         = 2.08           # poly head with its licon slot, each end
UNIT_LENGTH  = UNIT_BODY + 2 * HEAD
PITCH        = 0.83           # 0.48 um poly space, as the kit's generator
POLY_SPACE   = PITCH - UNIT_WIDTH
LIVE         = 90
DUMMIES      = 2              # columns at each end of the row
HALF_COLUMNS = LIVE // 2

# ------------------------------------------------------------------------------
# Devices of the gates, (nfet w, l, pfet w, l)
# ------------------------------------------------------------------------------

UNIT_GATE = (3.0, 0.15, 2.0, 0.35)
STRING_GATES = {
    3: (1.5, 0.15, 1.0, 0.35),
    2: (0.75, 0.15, 0.5, 0.35),
    1: (0.42, 0.17, 0.42, 0.59),
    0: (0.42, 0.34, 0.42, 1.18),
}
STRING_LENGTH = {3: 2, 2: 4, 1: 8, 0: 16}
PARALLEL_COUNT = {4: 1, 5: 2, 6: 4, 7: 8}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

TRACK_PITCH = 0.5
TRACK_WIDTH = 0.26
STUB_WIDTH  = 0.26
CONTACT     = 0.17
VIA         = 0.15
DIFF_END    = 0.145           # S/D contact centre to diffusion edge
GATE_OFFSET = 0.145           # S/D contact centre to gate edge
GATE_SPACE  = 0.85            # gate pitch beyond the inner gate's length
PAD_OFFSET  = 0.45            # S contact to the nfet's gate pad


def nm(value):
    return int(round(value * 1000))


# ==============================================================================
# Floor plan
# ==============================================================================

def left_side():
    """Columns 0 to 44 of the left side, outermost first, as (bit, half)."""
    # Strings nest about the centre, shortest inside, so that each string's
    # crossing of the centre stays short. Parallel units sit every third
    # column, which leaves room for their gates below.
    strings = []
    for bit in (3, 2, 1, 0):
        for pair in range(STRING_LENGTH[bit] // 2):
            halves = ("p", "n") if pair % 2 == 0 else ("n", "p")
            strings += [(bit, halves[0]), (bit, halves[1])]
    parallel = []
    for bit in (5, 6, 7):
        for pair in range(PARALLEL_COUNT[bit] // 2):
            halves = ("p", "n") if pair % 2 == 0 else ("n", "p")
            parallel += [(bit, halves[0]), (bit, halves[1])]

    inner_first = []
    while strings or parallel:
        inner_first += strings[:2]
        strings = strings[2:]
        if parallel:
            inner_first.append(parallel.pop(0))
    columns = list(reversed(inner_first)) + [(4, "p")]
    assert len(columns) == HALF_COLUMNS
    return columns


def floor_plan():
    """Every live column as a dict with its bit, half and nets."""
    left = left_side()
    plan = []
    for column in range(LIVE):
        if column < HALF_COLUMNS:
            bit, half = left[column]
        else:
            bit, half = left[LIVE - 1 - column]
        if column == HALF_COLUMNS:
            bit, half = 4, "n"
        plan.append({"column": column, "bit": bit, "half": half})

    # Bit 4 has one unit a half, so its p unit sits in column 44 and its n
    # unit in column 45, each half a pitch (0.415 um) off the array's centre.
    # Every other bit of either half is mirrored about the centre exactly.

    # parallel units
    for unit in plan:
        if unit["bit"] >= 4:
            unit["top"] = "x" + unit["half"]
            unit["bottom"] = "s%d_%d%s" % (unit["bit"], unit["column"], unit["half"])
            unit["gate"] = unit["bottom"]

    # Strings run from x at the bottom of their first unit to s at the bottom
    # of their last. The p string starts at its rightmost unit and the n
    # string at its leftmost, so each half's gate of a string is on its own
    # side of the centre.
    for bit in (0, 1, 2, 3):
        for half in ("p", "n"):
            units = [u for u in plan if u["bit"] == bit and u["half"] == half]
            units.sort(key=lambda u: u["column"], reverse=(half == "p"))
            node = "x" + half
            side = "bottom"
            for index, unit in enumerate(units):
                other = "top" if side == "bottom" else "bottom"
                unit[side] = node
                last = index == len(units) - 1
                node = ("s%d%s" % (bit, half)) if last else ("t%d_%d%s" % (bit, index + 1, half))
                unit[other] = node
                unit["string"] = (bit, half, index)
                if last:
                    unit["gate"] = node
                side = other
    return plan


def print_floor_plan(plan, stream):
    # row picture, dummies as d, then one line a column
    dummies = "d" * DUMMIES
    stream.write("bit   %s%s%s\n" % (dummies, "".join(str(u["bit"]) for u in plan), dummies))
    stream.write("half  %s%s%s\n" % (dummies, "".join(u["half"] for u in plan), dummies))
    stream.write("gate  %s%s%s\n\n" % (" " * DUMMIES, "".join("g" if "gate" in u else "." for u in plan), " " * DUMMIES))
    stream.write("column  x_um    bit  half  top        bottom     gate\n")
    for unit in plan:
        stream.write("%-7d %-7.3f %-4d %-5s %-10s %-10s %s\n" % (
            unit["column"], column_x(unit["column"]) + UNIT_WIDTH / 2, unit["bit"],
            unit["half"], unit["top"], unit["bottom"], "yes" if "gate" in unit else ""))


def column_x(column):
    return (column + DUMMIES) * PITCH


# ==============================================================================
# Drawing
# ==============================================================================

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("fa_dac")
        self.layer = {name: self.layout.layer(*numbers) for name, numbers in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.top.shapes(self.layer["met2label"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))
        self.box("met2pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def via1(self, x, y):
        self.square("via1", x, y, VIA)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def track(self, y, x1, x2):
        self.box("met2", min(x1, x2) - 0.16, y - TRACK_WIDTH / 2, max(x1, x2) + 0.16, y + TRACK_WIDTH / 2)

    def stub(self, x, y1, y2):
        self.box("met1", x - STUB_WIDTH / 2, y1, x + STUB_WIDTH / 2, y2)

    def contacts(self, x, y1, y2, with_mcon=True):
        """Licons (and mcons) in a column from y1 to y2, li over them."""
        count = max(1, int((y2 - y1 - CONTACT) / 0.36) + 1)
        start = (y1 + y2) / 2 - (count - 1) * 0.36 / 2
        for index in range(count):
            y = start + index * 0.36
            self.square("licon", x, y, CONTACT)
            if with_mcon:
                self.square("mcon", x, y, CONTACT)
        low = start - CONTACT / 2 - 0.08
        high = start + (count - 1) * 0.36 + CONTACT / 2 + 0.08
        if high - low < 0.36:
            low, high = (low + high) / 2 - 0.18, (low + high) / 2 + 0.18
        self.box("li", x - CONTACT / 2, low, x + CONTACT / 2, high)
        return low, high

    def poly_contact(self, x, y):
        """Poly pad with licon, li, mcon and a met1 pad for via1."""
        self.box("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.square("licon", x, y, CONTACT)
        self.square("npc", x, y, 0.37)
        self.box("li", x - 0.085, y - 0.18, x + 0.085, y + 0.18)
        self.square("mcon", x, y, CONTACT)
        self.via1(x, y)

    def tap_strip(self, x1, x2, y, kind):
        """Tap diffusion along y from x1 to x2, with li and licons."""
        self.box("tap", x1, y - 0.21, x2, y + 0.21)
        self.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.335, x2 + 0.125, y + 0.335)
        count = int((x2 - x1 - 0.4) / 0.5) + 1
        for index in range(count):
            self.square("licon", x1 + 0.2 + CONTACT / 2 + index * 0.5, y, CONTACT)
        self.box("li", x1, y - 0.17, x2, y + 0.17)

    def save(self, path):
        self.layout.write(path)


# ------------------------------------------------------------------------------
# Unit resistors
# ------------------------------------------------------------------------------

def draw_resistor(drawing, x, y, length, lying=False):
    """A 0.35 um res_high_po from (x, y), standing or lying."""
    def box(layer, across1, along1, across2, along2):
        if lying:
            drawing.box(layer, x + along1, y + across1, x + along2, y + across2)
        else:
            drawing.box(layer, x + across1, y + along1, x + across2, y + along2)

    box("poly", 0, 0, UNIT_WIDTH, length)
    box("polyres", 0, HEAD, UNIT_WIDTH, length - HEAD)
    box("npc", -0.095, -0.095, UNIT_WIDTH + 0.095, length + 0.095)
    box("licon", 0.08, 0.08, 0.27, HEAD)
    box("licon", 0.08, length - HEAD, 0.27, length - 0.08)
    box("li", 0, 0, UNIT_WIDTH, HEAD + 0.08)
    box("li", 0, length - HEAD - 0.08, UNIT_WIDTH, length)


def draw_unit(drawing, column):
    draw_resistor(drawing, column_x(column), 0, UNIT_LENGTH)


def head_stub(drawing, column, side, y_track):
    """mcons on a head and a met1 stub from it to a track, with via1."""
    x = column_x(column) + UNIT_WIDTH / 2
    if side == "bottom":
        for y in (0.18, 0.54):
            drawing.square("mcon", x, y, CONTACT)
        drawing.stub(x, y_track - 0.16, 0.7)
    else:
        for y in (UNIT_LENGTH - 0.18, UNIT_LENGTH - 0.54):
            drawing.square("mcon", x, y, CONTACT)
        drawing.stub(x, UNIT_LENGTH - 0.7, y_track + 0.16)
    drawing.via1(x, y_track)


# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

def legalize(gates):
    """Gate x positions in column order, pushed outwards where they crowd."""
    # Gates of the left side grow to the left and those of the right side to
    # the right, so the two gates at the centre fit side by side.
    for direction in (-1, 1):
        row = [g for g in gates if g["direction"] == direction]
        row.sort(key=lambda g: g["column"], reverse=(direction == -1))
        previous = None
        for gate in row:
            want = gate["column_x"]
            if previous is not None:
                need = previous["x"] + direction * (max(previous["sizes"][1], previous["sizes"][3]) + GATE_SPACE)
                if direction * (want - need) < 0:
                    want = need
            shift = abs(want - gate["column_x"])
            if 0 < shift < 0.6:
                want = gate["column_x"] + direction * 0.6
            gate["x"] = want
            previous = gate


def draw_gate(drawing, gate, rows, tracks):
    """One transmission gate: nfet above, pfet below, S on the column."""
    x = gate["x"]
    d = gate["direction"]
    wn, ln, wp, lp = gate["sizes"]

    # nfet, top edge on the row line
    top = rows["nfet_top"]
    drawing.box("diff", x - d * DIFF_END, top - wn, x + d * (GATE_OFFSET + ln + GATE_OFFSET + DIFF_END), top)
    gate_low = x + d * GATE_OFFSET
    gate_high = x + d * (GATE_OFFSET + ln)
    drain_n = x + d * (2 * GATE_OFFSET + ln)
    drawing.box("poly", gate_low, top - wn - 0.13, gate_high, tracks["g%d" % gate["bit"]] + 0.165)
    pad = x + d * PAD_OFFSET
    drawing.box("poly", pad, tracks["g%d" % gate["bit"]] - 0.165, gate_low, tracks["g%d" % gate["bit"]] + 0.165)
    drawing.poly_contact(pad, tracks["g%d" % gate["bit"]])
    drawing.contacts(x, top - wn + 0.06, top - 0.06)
    drawing.contacts(drain_n, top - wn + 0.06, top - 0.06)

    # pfet, top edge on its row line
    top_p = rows["pfet_top"]
    drawing.box("diff", x - d * DIFF_END, top_p - wp, x + d * (GATE_OFFSET + lp + GATE_OFFSET + DIFF_END), top_p)
    gate_low_p = x + d * GATE_OFFSET
    gate_high_p = x + d * (GATE_OFFSET + lp)
    drain_p = x + d * (2 * GATE_OFFSET + lp)
    gb_track = tracks["gb%d" % gate["bit"]]
    drawing.box("poly", gate_low_p, gb_track - 0.165, gate_high_p, top_p + 0.13)
    drawing.poly_contact((gate_low_p + gate_high_p) / 2, gb_track)
    drawing.contacts(x, top_p - wp + 0.06, top_p - 0.06)
    drawing.contacts(drain_p, top_p - wp + 0.06, top_p - 0.06)

    # s from the nfet source down to the pfet source
    drawing.stub(x, top_p - wp + 0.02, top - 0.02)

    # drains to the virtual-ground track
    vg = tracks["vg" + gate["half"]]
    drawing.stub(drain_n, vg - 0.16, top - 0.02)
    drawing.stub(drain_p, top_p - wp + 0.02, vg + 0.16)
    drawing.box("met1", min(drain_n, drain_p) - 0.13, vg - 0.16, max(drain_n, drain_p) + 0.13, vg + 0.16)
    drawing.square("via1", drain_n, vg, VIA)

    extent = (x - d * DIFF_END, x + d * (2 * GATE_OFFSET + max(ln, lp) + DIFF_END + 0.3))
    return min(extent), max(extent)


# ==============================================================================
# Top level
# ==============================================================================

def build(plan):
    drawing = Drawing()
    centre = (column_x(HALF_COLUMNS - 1) + column_x(HALF_COLUMNS) + UNIT_WIDTH) / 2
    first = column_x(-DUMMIES)
    last = column_x(LIVE + DUMMIES - 1) + UNIT_WIDTH

    # units and their implants
    for column in range(-DUMMIES, LIVE + DUMMIES):
        draw_unit(drawing, column)

    # Lying dummy strips close the ring above and below the row. Each body
    # spans every column and stands 0.48 um off the unit heads, the space
    # between two units. The heads lie beyond the end dummies.
    strip_left = first - HEAD
    strip_right = last + HEAD
    strip_low = -POLY_SPACE - UNIT_WIDTH
    strip_high = UNIT_LENGTH + POLY_SPACE
    for y in (strip_low, strip_high):
        draw_resistor(drawing, strip_left, y, strip_right - strip_left, lying=True)
    drawing.box("rpm", strip_left - 0.2, strip_low - 0.2, strip_right + 0.2, strip_high + UNIT_WIDTH + 0.2)

    # tracks above and below the array, nearest first
    top_names = ["pt", "nt", "c3p", "c3n", "xp_top", "xn_top"]
    bottom_names = ["pb", "nb", "c2p", "c2n", "c1p", "c1n", "c0p", "c0n", "xp", "xn"]
    tracks = {}
    for index, name in enumerate(top_names):
        tracks[name] = UNIT_LENGTH + 0.6 + index * TRACK_PITCH
    for index, name in enumerate(bottom_names):
        tracks[name] = -0.6 - index * TRACK_PITCH
    y = tracks[bottom_names[-1]]

    # gates and their legal places
    gates = []
    for unit in plan:
        if "gate" not in unit:
            continue
        sizes = UNIT_GATE if unit["bit"] >= 4 else STRING_GATES[unit["bit"]]
        gates.append({
            "column": unit["column"], "bit": unit["bit"], "half": unit["half"], "sizes": sizes,
            "column_x": column_x(unit["column"]) + UNIT_WIDTH / 2,
            "direction": -1 if unit["column"] < HALF_COLUMNS else 1,
        })
    legalize(gates)

    # Jog tracks, one a moved gate, outer gates higher on each side, so that
    # no upper and lower part of two s lines meet on met1.
    jogs = {-1: [], 1: []}
    for gate in gates:
        if abs(gate["x"] - gate["column_x"]) > 1e-6:
            jogs[gate["direction"]].append(gate)
    for direction, row in jogs.items():
        row.sort(key=lambda g: abs(g["column_x"] - centre), reverse=True)
        for index, gate in enumerate(row):
            gate["jog"] = y - (index + 1) * TRACK_PITCH
    y -= (max(len(jogs[-1]), len(jogs[1])) + 1) * TRACK_PITCH

    # gate lines, bit 7 first
    for bit in range(7, -1, -1):
        tracks["g%d" % bit] = y - (7 - bit) * TRACK_PITCH
    y = tracks["g0"] - 0.6
    rows = {"nfet_top": y}
    y -= max(g["sizes"][0] for g in gates) + 0.13 + 0.5
    tracks["vss"] = y - 0.21
    tracks["vgp"] = tracks["vss"] - 0.6
    tracks["vgn"] = tracks["vgp"] - TRACK_PITCH
    tracks["vdda"] = tracks["vgn"] - 0.8
    rows["pfet_top"] = tracks["vdda"] - 0.21 - 0.5
    y = rows["pfet_top"] - max(g["sizes"][2] for g in gates) - 0.13 - 0.6
    for bit in range(7, -1, -1):
        tracks["gb%d" % bit] = y - (7 - bit) * TRACK_PITCH

    # gates
    low, high = first, last
    for gate in gates:
        left, right = draw_gate(drawing, gate, rows, tracks)
        low, high = min(low, left), max(high, right)

    # implants of the gate rows
    wn_max = max(g["sizes"][0] for g in gates)
    wp_max = max(g["sizes"][2] for g in gates)
    nfet_top, pfet_top = rows["nfet_top"], rows["pfet_top"]
    drawing.box("nsdm", low - 0.3, nfet_top - wn_max - 0.125, high + 0.3, nfet_top + 0.125)
    drawing.box("lvtn", low - 0.3, nfet_top - wn_max - 0.18, high + 0.3, nfet_top + 0.18)
    drawing.box("psdm", low - 0.3, pfet_top - wp_max - 0.125, high + 0.3, pfet_top + 0.125)
    drawing.box("lvtn", low - 0.3, pfet_top - wp_max - 0.18, high + 0.3, pfet_top + 0.18)

    # x lines drop at both ends, outside the gates and units
    x_left = low - 1.2
    x_right = high + 1.2
    verticals = {"xp": (x_left, x_right), "xn": (x_left - 0.6, x_right + 0.6)}
    ring_left = x_left - 1.6
    ring_right = x_right + 1.6

    # taps of the gate rows
    drawing.tap_strip(ring_left, ring_right, tracks["vss"], "p")
    drawing.box("nwell", low - 1.0, pfet_top - wp_max - 0.18, high + 1.0, tracks["vdda"] + 0.21 + 0.18)
    drawing.tap_strip(low - 0.8, high + 0.8, tracks["vdda"], "n")
    for x in (low - 0.6, high + 0.6):
        drawing.square("mcon", x, tracks["vdda"], CONTACT)
        drawing.via1(x, tracks["vdda"])
    for x in (ring_left + 0.6, ring_right - 0.6):
        drawing.square("mcon", x, tracks["vss"], CONTACT)
        drawing.via1(x, tracks["vss"])

    # substrate ring around the whole block
    ring_bottom = tracks["gb0"] - 1.0
    ring_top = tracks[top_names[-1]] + 1.0
    drawing.tap_strip(ring_left, ring_right, ring_bottom, "p")
    drawing.tap_strip(ring_left, ring_right, ring_top, "p")
    for x in (ring_left, ring_right):
        drawing.box("tap", x - 0.21, ring_bottom, x + 0.21, ring_top)
        drawing.box("psdm", x - 0.335, ring_bottom - 0.335, x + 0.335, ring_top + 0.335)
        drawing.box("li", x - 0.17, ring_bottom, x + 0.17, ring_top)
        count = int((ring_top - ring_bottom - 1.0) / 0.5)
        for index in range(count):
            y = ring_bottom + 0.5 + index * 0.5
            if abs(y - tracks["vss"]) > 0.6:
                drawing.square("licon", x, y, CONTACT)

    # Strips tied to the ring at both heads. The array's psdm runs into the
    # ring's, because the gap between the two would be under the 0.38 um space.
    for y in (strip_low, strip_high):
        drawing.box("li", ring_left, y, strip_left + HEAD + 0.08, y + UNIT_WIDTH)
        drawing.box("li", strip_right - HEAD - 0.08, y, ring_right, y + UNIT_WIDTH)
    drawing.box("psdm", ring_left, strip_low - 0.11, ring_right, strip_high + UNIT_WIDTH + 0.11)

    # dummies tied to the ring on li
    for y1, y2 in ((0, HEAD + 0.08), (UNIT_LENGTH - HEAD - 0.08, UNIT_LENGTH)):
        drawing.box("li", ring_left, y1, column_x(-1) + UNIT_WIDTH, y2)
        drawing.box("li", column_x(LIVE), y1, ring_right, y2)

    # Nets on the unit heads
    intra = {("bottom", "p"): "pb", ("bottom", "n"): "nb", ("top", "p"): "pt", ("top", "n"): "nt"}
    spans = {}
    for unit in plan:
        column = unit["column"]
        for side in ("top", "bottom"):
            net = unit[side]
            if net.startswith("x"):
                track = net if side == "bottom" else net + "_top"
            elif net.startswith("t"):
                bit = unit["bit"]
                neighbours = [u for u in plan if u is not unit and u.get(side) == net]
                partner = neighbours[0]["column"]
                crossing = (column < HALF_COLUMNS) != (partner < HALF_COLUMNS)
                track = ("c%d%s" % (bit, unit["half"])) if crossing else intra[(side, unit["half"])]
            else:
                track = None
            if track is None:
                continue
            head_stub(drawing, column, side, tracks[track])
            if not net.startswith("x"):
                spans.setdefault((track, net), []).append(column_x(column) + UNIT_WIDTH / 2)

    # x lines are drawn whole below, so only links get their spans here
    for (track, net), xs in spans.items():
        drawing.track(tracks[track], min(xs), max(xs))

    # x lines, top and bottom, joined at both ends
    for half in ("p", "n"):
        for track in ("x" + half, "x" + half + "_top"):
            drawing.track(tracks[track], verticals["x" + half][0], verticals["x" + half][1])
        for x in verticals["x" + half]:
            drawing.stub(x, tracks["x" + half] - 0.16, tracks["x" + half + "_top"] + 0.16)
            drawing.via1(x, tracks["x" + half])
            drawing.via1(x, tracks["x" + half + "_top"])

    # s lines from the heads down to the gates
    gate_of = {g["column"]: g for g in gates}
    for column, gate in gate_of.items():
        x = gate["column_x"]
        for y in (0.18, 0.54):
            drawing.square("mcon", x, y, CONTACT)
        if "jog" in gate:
            drawing.stub(x, gate["jog"] - 0.16, 0.7)
            drawing.via1(x, gate["jog"])
            drawing.via1(gate["x"], gate["jog"])
            drawing.track(gate["jog"], x, gate["x"])
            drawing.stub(gate["x"], rows["nfet_top"] - 0.3, gate["jog"] + 0.16)
        else:
            drawing.stub(x, rows["nfet_top"] - 0.3, 0.7)

    # gate, virtual-ground and supply lines across the whole row
    for name in ["g%d" % b for b in range(8)] + ["gb%d" % b for b in range(8)] + ["vgp", "vgn"]:
        drawing.track(tracks[name], low - 0.3, high + 0.3)
    drawing.track(tracks["vdda"], low - 0.6, high + 0.6)
    drawing.track(tracks["vss"], ring_left + 0.6, ring_right - 0.6)

    # ports, labelled at the left end of their lines
    for name in ["g%d" % b for b in range(8)] + ["gb%d" % b for b in range(8)] + ["vgp", "vgn", "vss", "vdda"]:
        drawing.label(name, low - 0.2, tracks[name])
    drawing.label("xp", verticals["xp"][0] + 0.7, tracks["xp"])
    drawing.label("xn", verticals["xn"][0] + 0.7, tracks["xn"])

    size = (ring_right - ring_left + 0.42, ring_top - ring_bottom + 0.42)
    return drawing, size


def main():
    parser = argparse.ArgumentParser(description="Draw fa_dac as GDS.")
    parser.add_argument("--output", default="build/gds/fa_dac.gds")
    parser.add_argument("--plan", action="store_true", help="print the floor plan")
    args = parser.parse_args()

    plan = floor_plan()
    drawing, size = build(plan)
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    drawing.save(args.output)
    if args.plan:
        print_floor_plan(plan, sys.stdout)
    print("fa_dac: %.2f x %.2f um, %.0f um2" % (size[0], size[1], size[0] * size[1]))


if __name__ == "__main__":
    main()
