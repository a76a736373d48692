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
LANE        = 0.17            # li link lane off the head ends
SHADOW      = 10.0            # longest overlap of runs on neighbouring levels
JOINS       = {"vgp": 1.2, "vgn": 1.7}   # virtual-ground joins beyond the gates
VDDA_JOIN   = 2.2                        # vdda joins beyond them
MET1_PITCH  = 0.4             # 0.26 um met1 lines at their 0.14 um space

# Met2 levels at the bottom heads, nearest the body first. The first three
# lie over the heads above the s contacts, so no s line crosses them.
BOTTOM_LEVELS = [1.85, 1.35, 0.85] + [0.35 - index * TRACK_PITCH for index in range(12)]


def nm(value):
    return int(round(value * 1000))


# ==============================================================================
# Floor plan
# ==============================================================================

# Left half of the row, outermost column (0) first, mirrored onto the right
# half with the same DAC half in each mirrored pair. Parallel units take their
# gates in the top row and strings in the bottom row. Bit 0 fills the 16
# columns next to the centre, so each of its links joins neighbouring heads.
# Further out, the parallel units stand in every other column, two columns
# apart in their row, with the strings of bits 1 to 3 between them.
LEFT_SIDE = """
    1p  7p  1p  7n  1p  6p  1p  7n  1n
    7p  1n  6n  1n  5p  1n  7n  2n  7p
    2n  6p  2p  5n  2p  7p  3n  7n  3p
    6n  0n  0n  0n  0n  0n  0n  0n  0n
    0p  0p  0p  0p  0p  0p  0p  0p  4p
"""


def left_side():
    """Columns 0 to 44 of the left side as (bit, half)."""
    columns = [(int(token[0]), token[1]) for token in LEFT_SIDE.split()]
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

    # Parallel units take x at the bottom and their gates in the top row.
    for unit in plan:
        if unit["bit"] >= 4:
            unit["bottom"] = "x" + unit["half"]
            unit["top"] = "s%d_%d%s" % (unit["bit"], unit["column"], unit["half"])
            unit["gate"] = unit["top"]
            unit["gate_side"] = "top"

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
                    unit["gate_side"] = "bottom"
                side = other
    return plan


def print_floor_plan(plan, stream):
    # row picture, dummies as d, then one line a column
    dummies = "d" * DUMMIES
    stream.write("bit   %s%s%s\n" % (dummies, "".join(str(u["bit"]) for u in plan), dummies))
    stream.write("half  %s%s%s\n" % (dummies, "".join(u["half"] for u in plan), dummies))
    stream.write("gate  %s%s%s\n\n" % (" " * DUMMIES, "".join(u["gate_side"][0] if "gate" in u else "." for u in plan), " " * DUMMIES))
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
    def __init__(self, parent=None, name="fa_dac"):
        if parent is None:
            self.layout = db.Layout()
            self.layout.dbu = 0.001
        else:
            self.layout = parent.layout
        self.top = self.layout.create_cell(name)
        self.layer = {name: self.layout.layer(*numbers) for name, numbers in LAYERS.items()}

    def child(self, name):
        return Drawing(self, name)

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

    def poly_contact(self, x, y, via=True):
        """Poly pad with licon, li, mcon and a met1 pad for via1."""
        self.box("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.square("licon", x, y, CONTACT)
        self.square("npc", x, y, 0.37)
        self.box("li", x - 0.085, y - 0.18, x + 0.085, y + 0.18)
        self.square("mcon", x, y, CONTACT)
        if via:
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


def head_via(drawing, column, side, y):
    """A head joined to a met2 run, by a via on the head where it can."""
    x = column_x(column) + UNIT_WIDTH / 2
    inside = 0.3 < y < HEAD - 0.2 if side == "bottom" else UNIT_LENGTH - HEAD + 0.2 < y < UNIT_LENGTH - 0.3
    if inside:
        drawing.square("mcon", x, y, CONTACT)
        drawing.via1(x, y)
    else:
        head_stub(drawing, column, side, y)


def li_link(drawing, columns, side):
    """Two heads one or two columns apart joined on li."""
    left, right = column_x(columns[0]), column_x(columns[1])
    if columns[1] - columns[0] == 1:
        y = 1.0 if side == "bottom" else UNIT_LENGTH - 1.5
        drawing.box("li", left + UNIT_WIDTH - 0.1, y, right + 0.1, y + 0.5)
        return

    # A link over one head runs on a lane just beyond the head ends, in the
    # space before the strip, which no other li uses.
    low, high = (-LANE - CONTACT, -LANE) if side == "bottom" else (UNIT_LENGTH + LANE, UNIT_LENGTH + LANE + CONTACT)
    for x in (left, right):
        drawing.box("li", x, min(low, 0.5 if side == "bottom" else UNIT_LENGTH - 0.5), x + UNIT_WIDTH,
                    max(high, 0.5 if side == "bottom" else UNIT_LENGTH - 0.5))
    drawing.box("li", left, low, right + UNIT_WIDTH, high)


def head_runs(plan, verticals):
    """Every link between heads and every bottom x run, with its side and span."""
    heads = {}
    for unit in plan:
        for side in ("top", "bottom"):
            net = unit[side]
            if net.startswith("t") or (net.startswith("x") and side == "bottom"):
                heads.setdefault((side, net), []).append(unit["column"])
    runs = []
    for (side, net), columns in sorted(heads.items()):
        if net.startswith("t") and abs(columns[0] - columns[1]) <= 2:
            runs.append({"side": side, "net": net, "columns": sorted(columns), "li": True})
            continue
        xs = [column_x(c) + UNIT_WIDTH / 2 for c in columns]
        if net.startswith("x"):
            # x runs reach the end of the block on the side of their heads
            centre = column_x(HALF_COLUMNS) - PITCH / 2 + UNIT_WIDTH / 2
            if min(xs) < centre:
                xs.append(verticals[net][0])
            if max(xs) > centre:
                xs.append(verticals[net][1])
        runs.append({"side": side, "net": net, "columns": columns,
                     "low": min(xs) - 0.16, "high": max(xs) + 0.16})
    return runs


def assign_levels(runs, levels):
    """Longest runs first, each on the first level that still has room."""
    # A run also keeps the levels either side of it clear where it would
    # overlap a run there by more than SHADOW, because two long neighbours on
    # met2 couple more than a whole head carries.
    taken = {}
    for run in sorted((r for r in runs if "li" not in r), key=lambda r: r["high"] - r["low"], reverse=True):
        side = levels[run["side"]]
        for index, y in enumerate(side):
            if any(run["low"] <= high + 0.3 and run["high"] >= low - 0.3 for low, high in taken.get(y, [])):
                continue
            beside = [side[i] for i in (index - 1, index + 1) if 0 <= i < len(side)]
            if any(min(run["high"], high) - max(run["low"], low) > SHADOW for other in beside for low, high in taken.get(other, [])):
                continue
            taken.setdefault(y, []).append((run["low"], run["high"]))
            run["y"] = y
            break
        else:
            raise RuntimeError("no level left for %s" % run["net"])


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
                # A steer gate's outer met1 line keeps its space from the
                # drain contact of the gate before it.
                space = GATE_SPACE
                if gate["steer"]:
                    space = 2 * GATE_OFFSET + MET1_PITCH + steer_places(gate)["line_p"]
                need = previous["x"] + direction * (max(previous["sizes"][1], previous["sizes"][3]) + space)
                if direction * (want - need) < -1e-6:
                    want = need
            shift = abs(want - gate["column_x"])
            if 0 < shift < 0.6:
                want = gate["column_x"] + direction * 0.6
            gate["x"] = want
            previous = gate


def draw_gate(drawing, gate, rows, tracks):
    """One transmission gate: nfet above, pfet below, S on the column. A
    string's gate has its steer gate beside it."""
    x = gate["x"]
    d = gate["direction"]
    wn, ln, wp, lp = gate["sizes"]

    # A steer gate's diffusions run on across the s contact.
    back_n = 2 * GATE_OFFSET + ln + DIFF_END if gate["steer"] else DIFF_END
    back_p = 2 * GATE_OFFSET + lp + DIFF_END if gate["steer"] else DIFF_END

    # nfet, top edge on the row line
    top = rows["nfet_top"]
    drawing.box("diff", x - d * back_n, top - wn, x + d * (GATE_OFFSET + ln + GATE_OFFSET + DIFF_END), top)
    gate_low = x + d * GATE_OFFSET
    gate_high = x + d * (GATE_OFFSET + ln)
    drain_n = x + d * (2 * GATE_OFFSET + ln)
    drawing.box("poly", gate_low, top - wn - 0.13, gate_high, tracks["g%d" % gate["bit"]] + 0.165)
    pad = x + d * PAD_OFFSET
    drawing.box("poly", pad, tracks["g%d" % gate["bit"]] - 0.165, gate_low, tracks["g%d" % gate["bit"]] + 0.165)
    drawing.poly_contact(pad, tracks["g%d" % gate["bit"]])
    drawing.contacts(x, top - wn + 0.06, top - 0.06)
    drawing.contacts(drain_n, top - wn + 0.06, top - 0.06, with_mcon=False)

    # pfet, top edge on its row line
    top_p = rows["pfet_top"]
    drawing.box("diff", x - d * back_p, top_p - wp, x + d * (GATE_OFFSET + lp + GATE_OFFSET + DIFF_END), top_p)
    gate_low_p = x + d * GATE_OFFSET
    gate_high_p = x + d * (GATE_OFFSET + lp)
    drain_p = x + d * (2 * GATE_OFFSET + lp)
    gb_track = tracks["gb%d" % gate["bit"]]
    drawing.box("poly", gate_low_p, gb_track - 0.165, gate_high_p, top_p + 0.13)
    drawing.poly_contact((gate_low_p + gate_high_p) / 2, gb_track)
    drawing.contacts(x, top_p - wp + 0.06, top_p - 0.06)
    drawing.contacts(drain_p, top_p - wp + 0.06, top_p - 0.06, with_mcon=False)

    # s from the nfet source down to the pfet source
    drawing.stub(x, top_p - wp + 0.02, top - 0.02)

    # Drains reach the virtual-ground lines over the rows on li, with one
    # via each, to keep met1 off the s line's side.
    for drain, row_top, width, row in ((drain_n, top, wn, "nfet"), (drain_p, top_p, wp, "pfet")):
        drain_line(drawing, drain, row_top, width, tracks["vg%s_%s" % (gate["half"], row)])
    if gate["steer"]:
        draw_steer(drawing, gate, rows, tracks)


def drain_line(drawing, drain, row_top, width, line):
    """A drain's li down or up to a line over its row, with one via."""
    drawing.box("li", drain - CONTACT / 2, min(line - 0.18, row_top - width + 0.06), drain + CONTACT / 2, row_top - 0.06)
    drawing.square("mcon", drain, line, CONTACT)
    drawing.via1(drain, line)


def steer_places(gate):
    """Offsets from the s contact, away from the string gate, of the steer
    gate's drains, its two gate lines and a vd join."""
    wn, ln, wp, lp = gate["sizes"]
    line = 2 * GATE_OFFSET + max(ln, lp) + MET1_PITCH
    return {"drain_n": 2 * GATE_OFFSET + ln, "drain_p": 2 * GATE_OFFSET + lp,
            "line_n": line, "line_p": line + MET1_PITCH, "join": line + 2 * MET1_PITCH}


def draw_steer(drawing, gate, rows, tracks):
    """A string's steer gate, its string gate's twin on the far side of the
    s contact, on the same diffusions and in opposite phase."""
    # Its nfet takes gb and its pfet g, each on a met1 line that crosses both
    # device rows beyond the drains from a poly contact on the near side of
    # its row: above the nfets, below the pfets. Drains go to vd.
    x = gate["x"]
    u = -gate["direction"]
    wn, ln, wp, lp = gate["sizes"]
    places = steer_places(gate)
    nfet_line = tracks["gb%d" % gate["bit"]]
    pfet_line = tracks["g%d" % gate["bit"]]
    for kind, width, length, row_top, line, contact in (
            ("n", wn, ln, rows["nfet_top"], nfet_line, rows["steer_n"]),
            ("p", wp, lp, rows["pfet_top"], pfet_line, rows["steer_p"])):
        near = x + u * GATE_OFFSET
        far = x + u * (GATE_OFFSET + length)
        line_x = x + u * places["line_" + kind]
        drawing.box("poly", near, min(row_top - width - 0.13, contact - 0.165), far, max(row_top + 0.13, contact + 0.165))
        drawing.box("poly", near, contact - 0.165, line_x, contact + 0.165)
        drawing.poly_contact(line_x, contact, via=False)
        drawing.stub(line_x, min(contact, line) - 0.16, max(contact, line) + 0.16)
        drawing.via1(line_x, line)
        drain = x + u * places["drain_" + kind]
        drawing.contacts(drain, row_top - width + 0.06, row_top - 0.06, with_mcon=False)
        drain_line(drawing, drain, row_top, width, tracks["vd_%sfet" % kind])


def gate_extent(gate):
    d = gate["direction"]
    wn, ln, wp, lp = gate["sizes"]
    back = steer_places(gate)["join"] + 0.13 if gate["steer"] else DIFF_END
    extent = (gate["x"] - d * back, gate["x"] + d * (2 * GATE_OFFSET + max(ln, lp) + DIFF_END + 0.3))
    return min(extent), max(extent)


# ==============================================================================
# Top level
# ==============================================================================

def draw_row(drawing, gates, y, low, high, ring_left, ring_right):
    """A gate row below the heads at y = 0, from y down, with its lines."""
    bits = sorted({g["bit"] for g in gates}, reverse=True)
    centre = (column_x(HALF_COLUMNS - 1) + column_x(HALF_COLUMNS) + UNIT_WIDTH) / 2
    tracks = {}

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

    # gate lines, highest bit first
    for index, bit in enumerate(bits):
        tracks["g%d" % bit] = y - index * TRACK_PITCH
    y = tracks["g%d" % bits[-1]] - 0.6
    rows = {"nfet_top": y}
    y -= max(g["sizes"][0] for g in gates) + 0.13 + 0.5
    tracks["vss"] = y - 0.21
    tracks["vdda"] = tracks["vss"] - 0.8
    rows["pfet_top"] = tracks["vdda"] - 0.21 - 0.5

    # Virtual-ground lines run over both device rows, so that each drain
    # reaches its line by a via and no drain line runs beside an s line.
    # A row of string gates has a vd line below the virtual-ground lines of
    # each device row, and the pfet row takes those in the opposite order,
    # so that vd runs beside vgn over the nfets and beside vgp over the
    # pfets. Its steer nfets take their poly contacts above their row and its
    # steer pfets below theirs.
    steer = [g for g in gates if g["steer"]]
    for row in ("nfet", "pfet"):
        order = ("vgn", "vgp") if steer and row == "pfet" else ("vgp", "vgn")
        tracks[order[0] + "_" + row] = rows[row + "_top"] - 0.3
        tracks[order[1] + "_" + row] = rows[row + "_top"] - 0.8
        if steer:
            tracks["vd_" + row] = rows[row + "_top"] - 1.3
    rows["steer_n"] = rows["nfet_top"] + 0.3
    rows["steer_p"] = rows["pfet_top"] - max(g["sizes"][2] for g in gates) - 0.3
    y = rows["pfet_top"] - max(g["sizes"][2] for g in gates) - 0.13 - 0.6
    for index, bit in enumerate(bits):
        tracks["gb%d" % bit] = y - index * TRACK_PITCH

    for gate in gates:
        draw_gate(drawing, gate, rows, tracks)

    # implants of the device rows
    wn_max = max(g["sizes"][0] for g in gates)
    wp_max = max(g["sizes"][2] for g in gates)
    nfet_top, pfet_top = rows["nfet_top"], rows["pfet_top"]
    drawing.box("nsdm", low - 0.3, nfet_top - wn_max - 0.125, high + 0.3, nfet_top + 0.125)
    drawing.box("lvtn", low - 0.3, nfet_top - wn_max - 0.18, high + 0.3, nfet_top + 0.18)
    drawing.box("psdm", low - 0.3, pfet_top - wp_max - 0.125, high + 0.3, pfet_top + 0.125)
    drawing.box("lvtn", low - 0.3, pfet_top - wp_max - 0.18, high + 0.3, pfet_top + 0.18)

    # taps between the device rows
    drawing.tap_strip(ring_left, ring_right, tracks["vss"], "p")
    drawing.box("nwell", low - 1.0, pfet_top - wp_max - 0.18, high + 1.0, tracks["vdda"] + 0.21 + 0.18)
    drawing.tap_strip(low - 0.8, high + 0.8, tracks["vdda"], "n")
    for x in (low - 0.6, high + 0.6):
        drawing.square("mcon", x, tracks["vdda"], CONTACT)
        drawing.via1(x, tracks["vdda"])
    for x in (ring_left + 0.6, ring_right - 0.6):
        drawing.square("mcon", x, tracks["vss"], CONTACT)
        drawing.via1(x, tracks["vss"])

    # s lines from the heads down to the gates
    for gate in gates:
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
    for name in ["g%d" % b for b in bits] + ["gb%d" % b for b in bits]:
        drawing.track(tracks[name], low - 0.3, high + 0.3)
    for name, ends in JOINS.items():
        for row in ("nfet", "pfet"):
            drawing.track(tracks[name + "_" + row], low - ends, high + ends)
    drawing.track(tracks["vdda"], low - VDDA_JOIN, high + VDDA_JOIN)

    # vd lines across the steer drains, joined on met1 beyond the gate lines
    # of the outermost steer gates. vd is no port.
    if steer:
        ends = (min(steer, key=lambda g: g["x"]), max(steer, key=lambda g: g["x"]))
        joins = [g["x"] - g["direction"] * steer_places(g)["join"] for g in ends]
        reach = [g["x"] - g["direction"] * steer_places(g)[k] for g in ends for k in ("drain_n", "drain_p")]
        for row in ("nfet", "pfet"):
            drawing.track(tracks["vd_" + row], min(joins + reach), max(joins + reach))
        for x in joins:
            drawing.stub(x, tracks["vd_pfet"] - 0.16, tracks["vd_nfet"] + 0.16)
            for row in ("nfet", "pfet"):
                drawing.via1(x, tracks["vd_" + row])
    drawing.track(tracks["vss"], ring_left + 0.6, ring_right - 0.6)
    return tracks


def build(plan):
    drawing = Drawing()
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

    # gates and their legal places in both rows
    gates = []
    for unit in plan:
        if "gate" not in unit:
            continue
        sizes = UNIT_GATE if unit["bit"] >= 4 else STRING_GATES[unit["bit"]]
        gates.append({
            "column": unit["column"], "bit": unit["bit"], "half": unit["half"], "sizes": sizes,
            "column_x": column_x(unit["column"]) + UNIT_WIDTH / 2,
            "direction": -1 if unit["column"] < HALF_COLUMNS else 1,
            "row": unit["gate_side"], "steer": unit["bit"] < 4,
        })
    for side in ("top", "bottom"):
        legalize([g for g in gates if g["row"] == side])
    low = min([first] + [gate_extent(g)[0] for g in gates])
    high = max([last] + [gate_extent(g)[1] for g in gates])
    ring_left = low - VDDA_JOIN - 1.2
    ring_right = high + VDDA_JOIN + 1.2

    # Head runs on met2 levels, over the heads where no s line passes.
    runs = head_runs(plan, {"xp": (low - 0.3, high + 0.3), "xn": (low - 0.3, high + 0.3)})
    top_levels = [UNIT_LENGTH - y for y in BOTTOM_LEVELS[:3]]
    assign_levels(runs, {"bottom": BOTTOM_LEVELS, "top": top_levels})

    # The bottom row hangs below the lowest bottom run. The top row is drawn
    # the same way in a cell of its own and mirrored onto the top heads.
    y = min([strip_low - 0.6] + [run["y"] for run in runs if run["side"] == "bottom" and "y" in run])
    bottom = draw_row(drawing, [g for g in gates if g["row"] == "bottom"], y, low, high, ring_left, ring_right)
    mirror = drawing.child("fa_dac_top_row")
    top = draw_row(mirror, [g for g in gates if g["row"] == "top"], strip_low - 0.6, low, high, ring_left, ring_right)
    drawing.top.insert(db.CellInstArray(mirror.top.cell_index(), db.Trans(db.Trans.M0, 0, nm(UNIT_LENGTH))))
    drawing.top.flatten(-1, True)
    for name in list(top):
        top[name] = UNIT_LENGTH - top[name]

    # virtual-ground and supply lines of both rows joined at both ends
    for name, ends in JOINS.items():
        for x in (low - ends, high + ends):
            drawing.stub(x, bottom[name + "_pfet"] - 0.16, top[name + "_pfet"] + 0.16)
            for tracks in (bottom, top):
                for row in ("nfet", "pfet"):
                    drawing.via1(x, tracks[name + "_" + row])
    for x in (low - VDDA_JOIN, high + VDDA_JOIN):
        drawing.stub(x, bottom["vdda"] - 0.16, top["vdda"] + 0.16)
        for tracks in (bottom, top):
            drawing.via1(x, tracks["vdda"])

    # substrate ring around the whole block
    ring_bottom = min(v for k, v in bottom.items() if k.startswith("gb")) - 1.0
    ring_top = max(v for k, v in top.items() if k.startswith("gb")) + 1.0
    drawing.tap_strip(ring_left, ring_right, ring_bottom, "p")
    drawing.tap_strip(ring_left, ring_right, ring_top, "p")
    for x in (ring_left, ring_right):
        drawing.box("tap", x - 0.21, ring_bottom, x + 0.21, ring_top)
        drawing.box("psdm", x - 0.335, ring_bottom - 0.335, x + 0.335, ring_top + 0.335)
        drawing.box("li", x - 0.17, ring_bottom, x + 0.17, ring_top)
        count = int((ring_top - ring_bottom - 1.0) / 0.5)
        for index in range(count):
            y = ring_bottom + 0.5 + index * 0.5
            if abs(y - bottom["vss"]) > 0.6 and abs(y - top["vss"]) > 0.6:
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

    # head runs on their levels, li links between near heads
    for run in runs:
        if "li" in run:
            li_link(drawing, run["columns"], run["side"])
            continue
        for column in run["columns"]:
            head_via(drawing, column, run["side"], run["y"])
        drawing.track(run["y"], run["low"], run["high"])

    # ports, labelled at the left end of their lines
    for tracks in (bottom, top):
        for name in [k for k in tracks if k[0] == "g"] + ["vdda"]:
            drawing.label(name, low - 0.2, tracks[name])
    drawing.label("vss", low - 0.2, bottom["vss"])
    drawing.label("vgp", low - 0.2, bottom["vgp_nfet"])
    drawing.label("vgn", low - 0.2, bottom["vgn_nfet"])
    for run in runs:
        if run["net"] in ("xp", "xn"):
            drawing.label(run["net"], run["low"] + 0.2, run["y"])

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
