#!/usr/bin/env python3
import argparse
import os
from collections import defaultdict

import klayout.db as db

# device table
# w and l in um for one schematic instance; units are the schematic's separate instances,
# fingers the poly stripes that each unit is drawn with (w / fingers is the finger width)
DEVICES = [
    # name    model       w      l     units fingers drain    gate     source   row
    ("xip",   "pfet",     0.84,  0.15, 1,    1,      "trkb",  "trk",   "vdd",   "ptail"),
    ("xtp",   "pfet_lvt", 4,     0.35, 1,    2,      "vin",   "trkb",  "vsel",  "ptail"),
    ("xsd",   "pfet",     26,    0.5,  1,    8,      "vsteer", "vsteer", "vdd", "ptail"),
    ("xpb0",  "pfet",     2,     2,    1,    1,      "ibg",   "ibg",   "vdd",   "ptail"),
    ("xpt",   "pfet",     2,     2,    11,   1,      "sp",    "ibg",   "vdd",   "ptail"),
    ("xpr0",  "pfet",     2,     2,    1,    1,      "vref",  "ibg",   "vdd",   "ptail"),
    ("xmb0",  "pfet_lvt", 4,     1,    1,    2,      "pb",    "pb",    "vdd",   "ptail"),
    ("xmb1",  "pfet_lvt", 4,     1,    1,    2,      "d2",    "pb",    "vdd",   "ptail"),
    ("xmd0",  "pfet_lvt", 4,     1,    1,    2,      "d2",    "d2",    "vdd",   "ptail"),
    ("xmd1",  "pfet_lvt", 4,     1,    1,    2,      "d1",    "d2",    "vdd",   "ptail"),
    ("xpi",   "pfet",     1,     4,    3,    1,      "vi",    "ibg",   "vdd",   "ptail"),
    ("xpa",   "pfet_lvt", 170,   0.5,  1,    20,     "da",    "vsel",  "sp",    "ppair"),
    ("xpb",   "pfet_lvt", 170,   0.5,  1,    20,     "d1",    "vfb",   "sp",    "ppair"),
    ("xps",   "pfet_lvt", 340,   0.5,  1,    40,     "ns",    "vsteer", "sp",   "ppair"),
    ("xna",   "nfet_lvt", 40,    0.5,  1,    8,      "d2",    "vsel",  "sn",    "npair"),
    ("xnb",   "nfet_lvt", 40,    0.5,  1,    8,      "pb",    "vfb",   "sn",    "npair"),
    ("xnt0",  "nfet",     4,     1,    5,    1,      "ns",    "ns",    "vss",   "nmisc"),
    ("xnt5",  "nfet",     4,     1,    4,    1,      "sn",    "ns",    "vss",   "nmisc"),
    ("xfa0",  "nfet_lvt", 16,    1,    1,    4,      "da",    "da",    "vss",   "nmisc"),
    ("xfa1",  "nfet_lvt", 16,    1,    1,    4,      "d1",    "da",    "vss",   "nmisc"),
    ("xo10",  "nfet_lvt", 4,     0.5,  1,    1,      "c0",    "d1",    "vss",   "nmisc"),
    ("xo12",  "nfet_lvt", 4,     0.5,  1,    1,      "c1",    "d1",    "vss",   "nmisc"),
    ("xo11",  "nfet",     4,     0.5,  1,    1,      "d1",    "vref",  "c0",    "nmisc"),
    ("xtn",   "nfet_lvt", 2,     0.15, 1,    1,      "vin",   "trk",   "vsel",  "nmisc"),
    ("xtz",   "nfet",     1,     0.15, 1,    1,      "vsel",  "trkb",  "vss",   "nmisc"),
    ("xin",   "nfet",     0.42,  0.15, 1,    1,      "trkb",  "trk",   "vss",   "nmisc"),
    ("xnr0",  "nfet",     1,     4,    1,    1,      "vref",  "vref",  "vss",   "nlong"),
    ("xsn",   "nfet",     1,     4,    1,    1,      "vsteer", "vref", "vss",   "nlong"),
    ("xni",   "nfet",     1,     4,    3,    1,      "vi",    "vi",    "vss",   "nlong"),
    ("xnk00", "nfet",     1,     4,    4,    1,      "d2",    "vi",    "vss",   "nlong"),
    # the stack's inner node xt is the source of both halves, so that they share one column
    ("xpx",   "pfet",     1,     4,    4,    1,      "x",     "ibg",   "vdd",   "pmirror"),
    ("xpx04", "pfet",     1,     4,    1,    1,      "x",     "ibg",   "xt",    "pmirror"),
    ("xpx05", "pfet",     1,     4,    1,    1,      "vdd",   "ibg",   "xt",    "pmirror"),
    ("xm1",   "pfet",     1.12,  0.35, 10,   1,      "x",     "x",     "vdd",   "pmirror"),
    ("xm2",   "pfet",     1.12,  0.35, 1,    1,      "hold",  "x",     "vdd",   "pmirror"),
    ("xpu",   "pfet",     0.42,  0.5,  1,    1,      "x",     "ka",    "vdd",   "pmirror"),
    ("xkl",   "pfet",     0.42,  0.5,  1,    1,      "kmid",  "ka",    "vdd",   "pmirror"),
    ("xrl",   "pfet",     0.42,  0.5,  1,    1,      "rmid",  "rsth",  "vdd",   "pmirror"),
    ("xnkd",  "nfet",     1,     2,    14,   1,      "ibk",   "ibk",   "vss",   "nmirror"),
    ("xnk",   "nfet",     1,     2,    2,    1,      "kmid",  "ibk",   "vss",   "nmirror"),
    ("xc1",   "nfet",     4,     0.5,  1,    2,      "x",     "vref",  "c1",    "cascode"),
    ("xka",   "nfet",     0.42,  0.5,  1,    1,      "hold",  "ka",    "kmid",  "nmirror"),
    ("xr1",   "nfet",     0.42,  0.5,  1,    1,      "hold",  "rsth",  "rmid",  "nmirror"),
    ("xr2",   "nfet",     0.42,  0.5,  1,    1,      "rmid",  "rsth",  "vss",   "nmirror"),
]

# order of fingers in each row, left to right: NAME takes what is left of a device,
# NAME/2 half of its fingers, NAME:K the next K fingers, and dummy:NAME is one finger of
# NAME's size with every terminal on the rail
ROWS = {
    "ptail": "xip xsd xpi xpt:5 xpb0 xpt:6 xpr0 xmb0 xmb1 xmd0 xmd1 xtp",
    "ppair": "dummy:xpa xpa/2 xpb/2 xpb/2 xpa/2 xps dummy:xps",
    "npair": "dummy:xna xna/2 xnb/2 xnb/2 xna/2 dummy:xna",
    "nmisc": "xin xtz xnt0 xnt5 xo11 xfa0 xfa1 xo10 xo12 xtn",
    "nlong": "xnr0 xsn xni xnk00",
    "pmirror": "xkl xrl xpx05 xpx04 xpx xpu dummy:xm1 xm1/2 xm2 xm1/2 dummy:xm1",
    "nmirror": "xr2 xr1 xka xnkd/2 xnk xnkd/2",
    "cascode": "xc1",
}

# bands of rows from top to bottom, each placed left to right
FLOORPLAN = [
    ["ptail"],
    ["ppair"],
    ["npair", "nmisc"],
    ["nlong"],
    ["pmirror", "cascode"],
    ["nmirror", "mim"],
]

# rows that sit on the baseline of a neighbour, so that their bottom tracks line up
BASELINE = {"cascode": "pmirror"}

# rows over Ch whose rail drops to its bottom plate instead of running to the riser
PLATE_TIED = {"cascode"}

# nets kept clear of their neighbours in a channel, to keep the mirror pole high
SPACED = {"x"}

# hold capacitor xch, w = l in um
HOLD_CAP_SIDE = 31.6
PORTS = "vdd vss vin vfb trk ka rsth hold x ibg ibk".split()

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# dimensions in nm
COLUMN = 440
CUT = 170
LICON_PITCH = 340
MCON_PITCH = 360
STRAP = 260
TRACK = 300
SPACED_TRACK = 140
VIA_PAD = (320, 260)
FIRST_ABOVE = 950
FIRST_BELOW = 400
TRACK_PITCH = 500
HOLD_PITCH = 600
SPACED_PITCH = 1200
ENDCAP = 150
BAR_GAP = 200
BAR = 350
RING = 420
RING_GAP_X = 500
RING_GAP_Y = 550
ISLAND_GAP = 300
HOLD_GAP = 1000
VT_GAP = 1200
RISER = 400
ROW_GAP = 700
SHORT_FINGER = 1200


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return 5 * int(round(value / 5))


class Shapes:
    def __init__(self):
        self.boxes = defaultdict(list)
        self.texts = []

    def add(self, layer, x0, y0, x1, y1):
        self.boxes[layer].append(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def region(self, layer):
        region = db.Region()
        for box in self.boxes[layer]:
            region.insert(box)
        return region.merged()


class Device:
    def __init__(self, name, model, w, l, units, fingers, drain, gate, source, row):
        self.name, self.model, self.row = name, model, row
        self.length = nm(l)
        self.count = units * fingers
        self.width = nm(w) // fingers
        if self.width * fingers != nm(w) or self.width % 5:
            raise ValueError(f"{name}: {w} um in {fingers} fingers is off the 5 nm grid")
        self.nets = {"d": drain, "g": gate, "s": source}
        self.used = 0

    @property
    def kind(self):
        return self.model[0]

    @property
    def rail(self):
        return "vdd" if self.kind == "p" else "vss"


class Piece:
    """Consecutive fingers of one device in a row."""

    def __init__(self, device, count, dummy=False):
        self.device, self.count = device, count
        self.model, self.width, self.length = device.model, device.width, device.length
        rail = device.rail
        self.nets = {"d": rail, "g": rail, "s": rail} if dummy else dict(device.nets)
        self.first_column = 0
        self.gates = []
        self.bar = "top"


class Island:
    def __init__(self, piece, start):
        self.model, self.width = piece.model, piece.width
        self.columns = [(piece.nets[start], start)]
        self.pieces = []
        self.column_x = []
        self.x0 = self.x1 = 0

    def append(self, piece, start):
        piece.first_column = len(self.columns) - 1
        role = start
        for _ in range(piece.count):
            role = "d" if role == "s" else "s"
            self.columns.append((piece.nets[role], role))
        self.pieces.append(piece)


def row_pieces(row, devices):
    pieces = []
    for token in ROWS[row].split():
        if token.startswith("dummy:"):
            pieces.append(Piece(devices[token[6:]], 1, dummy=True))
            continue
        if "/" in token:
            name, parts = token.split("/")
            device = devices[name]
            count = device.count // int(parts)
        elif ":" in token:
            name, count = token.split(":")
            device, count = devices[name], int(count)
        else:
            device = devices[token]
            count = device.count - device.used
        if device.row != row:
            raise ValueError(f"{device.name} belongs to row {device.row}, not {row}")
        device.used += count
        pieces.append(Piece(device, count))
    return pieces


def build_islands(pieces):
    islands = []
    for piece in pieces:
        last = islands[-1] if islands else None
        placed = False
        if last and last.model == piece.model and last.width == piece.width:
            for start in ("s", "d"):
                if last.columns[-1] == (piece.nets[start], start):
                    last.append(piece, start)
                    placed = True
                    break
        if not placed:
            # odd finger counts start on the drain so that the source ends the island
            start = "s" if piece.count % 2 == 0 else "d"
            island = Island(piece, start)
            island.append(piece, start)
            islands.append(island)
    return islands


def vt_class(model):
    return model.endswith("_lvt")


def inner_nets(devices):
    """Nets that join diffusion of one row only, such as the node inside a stack."""
    rows = defaultdict(set)
    gates = set()
    for device in devices.values():
        gates.add(device.nets["g"])
        for terminal in ("d", "s"):
            rows[device.nets[terminal]].add(device.row)
    return {net for net, used in rows.items() if len(used) == 1 and net not in gates and net not in PORTS}


class Row:
    def __init__(self, name, devices, inner=()):
        self.name = name
        self.islands = build_islands(row_pieces(name, devices))
        columns = defaultdict(int)
        for island in self.islands:
            for net, _ in island.columns:
                columns[net] += 1
        # a net on one shared column needs no metal
        self.bare = {net for net in inner if columns[net] == 1}
        self.kind = self.islands[0].model[0]
        self.rail = "vdd" if self.kind == "p" else "vss"
        self.place_islands()
        self.collect_straps()
        self.assign_tracks()

    def place_islands(self):
        x = 0
        previous = None
        for island in self.islands:
            if previous is not None:
                x += VT_GAP if vt_class(previous.model) != vt_class(island.model) else ISLAND_GAP
                # hold and a spaced net facing each other across the gap get extra room
                ends = {previous.columns[-1][0], island.columns[0][0]}
                if "hold" in ends and ends & SPACED:
                    x += HOLD_GAP - ISLAND_GAP
            island.x0 = x
            island.column_x = []
            for index, _ in enumerate(island.columns):
                island.column_x.append(x + COLUMN // 2)
                x += COLUMN
                if index < len(island.columns) - 1:
                    piece = self.piece_of_gate(island, index)
                    piece.gates.append(x)
                    x += piece.length
            island.x1 = x
            previous = island
        self.x0, self.x1 = 0, x
        self.height = max(island.width for island in self.islands)

    @staticmethod
    def piece_of_gate(island, gate_index):
        for piece in island.pieces:
            if piece.first_column <= gate_index < piece.first_column + piece.count:
                return piece
        raise ValueError("gate outside its island")

    def collect_straps(self):
        # strap: (x, side, net, island, kind); sources and gates go up, drains down
        self.straps = []
        self.bars = []
        # rail drains of a row with a spaced net below go up, rather than cross its track
        spaced_below = any(net in SPACED and role == "d" for island in self.islands for net, role in island.columns)
        for island in self.islands:
            last = len(island.columns) - 1
            island.sides = ["top" if role == "s" or (spaced_below and net == self.rail) else "bottom"
                            for net, role in island.columns]
            groups = []
            for piece in island.pieces:
                if groups and groups[-1][-1].nets["g"] == piece.nets["g"]:
                    groups[-1].append(piece)
                else:
                    groups.append([piece])
            joined = set()
            for group in groups:
                first = group[0].first_column
                end = group[-1].first_column + group[-1].count
                gate = group[0].nets["g"]
                inner = [k for k in range(first + 1, end) if island.columns[k][1] == "d"]
                ends = [k for k in (first, end) if k in (0, last) and island.columns[k][1] == "d"]
                chosen = inner or ends[:1]
                if not chosen:
                    raise ValueError(f"{group[0].device.name} in {self.name}: no free column for its gate strap")
                x0 = group[0].gates[0]
                x1 = group[-1].gates[-1] + group[-1].length
                for k in chosen:
                    cx = island.column_x[k]
                    x0 = min(x0, cx - COLUMN // 2)
                    x1 = max(x1, cx + COLUMN // 2)
                if x1 - x0 < 370:
                    middle = (x0 + x1) // 2
                    x0, x1 = snap(middle - 185), snap(middle + 185)
                # a diode's bar goes below the row, where its drain straps cross it on the way
                # to their track, so the gate needs no strap of its own
                if all(island.columns[k][0] == gate and island.sides[k] == "bottom" for k in chosen):
                    for piece in group:
                        piece.bar = "bottom"
                    self.bars.append((island, x0, x1, "bottom"))
                    continue
                self.bars.append((island, x0, x1, "top"))
                for k in chosen:
                    # a diode's gate joins its own drain strap and needs no track above
                    if island.columns[k][0] == gate:
                        joined.add(k)
                    else:
                        self.straps.append((island.column_x[k], "top", gate, island, "gate"))
            for index, (net, role) in enumerate(island.columns):
                if net in self.bare:
                    continue
                kind = "joined" if index in joined else "column"
                self.straps.append((island.column_x[index], island.sides[index], net, island, kind))

    def assign_tracks(self):
        self.tracks = {}
        for side in ("top", "bottom"):
            nets = []
            for x, strap_side, net, _, _ in sorted(self.straps, key=lambda strap: strap[0]):
                if strap_side == side and net not in nets:
                    nets.append(net)
            # the rail sits outermost, next to the ring that it feeds
            nets.sort(key=lambda net: (net not in SPACED, net == self.rail))
            if self.rail not in nets:
                nets.append(self.rail)
            sign = 1 if side == "top" else -1
            y = self.height + FIRST_ABOVE if side == "top" else -FIRST_BELOW
            previous = None
            for net in nets:
                if previous is not None:
                    pitch = TRACK_PITCH
                    if "hold" in (net, previous):
                        pitch = HOLD_PITCH
                    if SPACED & {net, previous}:
                        pitch = SPACED_PITCH
                    y += sign * pitch
                self.tracks[(side, net)] = y
                previous = net
        ys = list(self.tracks.values())
        self.inner = (self.x0 - RING_GAP_X, min(ys) - TRACK // 2 - RING_GAP_Y,
                      self.x1 + RING_GAP_X, max(ys) + TRACK // 2 + RING_GAP_Y)
        self.outer = (self.inner[0] - RING, self.inner[1] - RING, self.inner[2] + RING, self.inner[3] + RING)


def cut_stack(low, high, pitch):
    """Centres of as many cuts as fit between low and high."""
    count = max(1, (high - low - CUT) // pitch + 1)
    span = (count - 1) * pitch
    start = snap((low + high - span) / 2)
    return [start + k * pitch for k in range(count)]


class Core:
    def __init__(self):
        self.shapes = Shapes()
        self.devices = {entry[0]: Device(*entry) for entry in DEVICES}
        inner = inner_nets(self.devices)
        self.rows = {name: Row(name, self.devices, inner) for name in ROWS}
        for device in self.devices.values():
            if device.used != device.count:
                raise ValueError(f"{device.name}: the rows place {device.used} of its {device.count} fingers")
        self.tracks = []      # [net, layer, y, x0, x1, height, row]
        self.obstacles = {"met2": [], "met3": []}
        self.risers = {}
        self.offsets = {}

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.add(layer, x0, y0, x1, y1)

    def place(self):
        y = 0
        for band in FLOORPLAN:
            x = 0
            height = 0
            for name in band:
                if name == "mim":
                    size = nm(HOLD_CAP_SIDE) + 2 * 3000
                    self.offsets[name] = (x, y - size)
                    x += size
                    height = max(height, size)
                    continue
                row = self.rows[name]
                dy = y - row.outer[3]
                if name in BASELINE:
                    dy = self.offsets[BASELINE[name]][1]
                self.offsets[name] = (x - row.outer[0], dy)
                x += row.outer[2] - row.outer[0] + ROW_GAP
                height = max(height, y - dy - row.outer[1])
            y -= height + ROW_GAP
        self.extent = (-ROW_GAP, y, max(self.offsets[name][0] + self.rows[name].outer[2] for name in self.rows) + ROW_GAP, ROW_GAP)

    def draw_rows(self):
        for name, row in self.rows.items():
            dx, dy = self.offsets[name]
            self.draw_row(row, dx, dy)

    def draw_row(self, row, dx, dy):
        box = self.box
        for island in row.islands:
            width = island.width
            box("diff", dx + island.x0, dy, dx + island.x1, dy + width)
            licons = cut_stack(60, width - 60, LICON_PITCH)
            li_low = licons[0] - CUT // 2 - 80
            li_high = licons[-1] + CUT // 2 + 80
            mcons = cut_stack(li_low + 30, li_high - 30, MCON_PITCH)
            # a narrow finger's li is short enough to carry its current, so its strap takes one
            # mcon at the end facing its track and stays off the rest of the column
            island.short = width <= SHORT_FINGER
            island.mcon_span = (mcons[0] - 85 - 60, mcons[-1] + 85 + 60)
            for cx, (net, _), side in zip(island.column_x, island.columns, island.sides):
                for cy in licons:
                    box("licon", dx + cx - 85, dy + cy - 85, dx + cx + 85, dy + cy + 85)
                box("li", dx + cx - 115, dy + li_low, dx + cx + 115, dy + li_high)
                if net in row.bare:
                    continue
                used = mcons
                if island.short:
                    used = mcons[-1:] if side == "top" else mcons[:1]
                for cy in used:
                    box("mcon", dx + cx - 85, dy + cy - 85, dx + cx + 85, dy + cy + 85)
            for piece in island.pieces:
                for gx in piece.gates:
                    if piece.bar == "top":
                        box("poly", dx + gx, dy - ENDCAP, dx + gx + piece.length, dy + width + BAR_GAP + 10)
                    else:
                        box("poly", dx + gx, dy - BAR_GAP - 10, dx + gx + piece.length, dy + width + ENDCAP)

        for island, x0, x1, side in row.bars:
            # heights of the bar's poly, li, licons and npc above the diffusion, or below it
            if side == "top":
                base, sign = island.width, 1
            else:
                base, sign = 0, -1
            def span(low, high):
                return dy + base + sign * low, dy + base + sign * high
            y0, y1 = span(BAR_GAP, BAR_GAP + BAR)
            box("poly", dx + x0, y0, dx + x1, y1)
            y0, y1 = span(250, 500)
            box("li", dx + x0, y0, dx + x1, y1)
            centres = cut_stack(x0 + 100, x1 - 100, 500)
            y0, y1 = span(290, 460)
            for cx in centres:
                box("licon", dx + cx - 85, y0, dx + cx + 85, y1)
            if side == "bottom":
                for x, strap_side, net, strap_island, _ in row.straps:
                    if strap_island is island and strap_side == "bottom" and x0 < x < x1:
                        box("mcon", dx + x - 85, y0, dx + x + 85, y1)
            y0, y1 = span(190, 560)
            box("npc", dx + centres[0] - 185, y0, dx + centres[-1] + 185, y1)

        for x, side, net, island, kind in row.straps:
            track_y = row.tracks[(side, net)]
            top = island.width
            if kind in ("gate", "joined"):
                box("mcon", dx + x - 85, dy + top + 290, dx + x + 85, dy + top + 460)
            if kind == "gate":
                start = top + 230
            elif kind == "joined" and side == "bottom":
                start = top + 520
            elif island.short:
                start = island.mcon_span[1] - 290 if side == "top" else island.mcon_span[0] + 290
            else:
                start = island.mcon_span[0] if side == "top" else island.mcon_span[1]
            end = track_y + (160 if side == "top" else -160)
            box("met1", dx + x - STRAP // 2, dy + start, dx + x + STRAP // 2, dy + end)
            if net in SPACED:
                self.obstacles["met3"].append((net, db.Box(dx + x - STRAP // 2, dy + min(start, end),
                                                           dx + x + STRAP // 2, dy + max(start, end))))
            if net == "hold":
                self.hold_stack(dx + x, dy + track_y)
            else:
                box("via1", dx + x - 75, dy + track_y - 75, dx + x + 75, dy + track_y + 75)
            if net in SPACED:
                box("met2", dx + x - VIA_PAD[0] // 2, dy + track_y - VIA_PAD[1] // 2,
                    dx + x + VIA_PAD[0] // 2, dy + track_y + VIA_PAD[1] // 2)

        # tracks, extended later to their risers
        for (side, net), y in row.tracks.items():
            xs = [x for x, s, n, _, _ in row.straps if s == side and n == net]
            if net == row.rail:
                x0, x1 = row.outer[0], row.outer[2]
            else:
                x0, x1 = min(xs) - 300, max(xs) + 300
            layer = "met4" if net == "hold" else "met2"
            height = 400 if net == "hold" else SPACED_TRACK if net in SPACED else TRACK
            self.tracks.append([net, layer, dy + y, dx + x0, dx + x1, height, row.name])
            if net == row.rail:
                for rx in (row.outer[0] + RING // 2, row.outer[2] - RING // 2):
                    box("via1", dx + rx - 75, dy + y - 75, dx + rx + 75, dy + y + 75)

        self.draw_ring(row, dx, dy)
        self.draw_wells(row, dx, dy)

    def hold_stack(self, x, y):
        box = self.box
        box("via1", x - 75, y - 75, x + 75, y + 75)
        box("met2", x - 200, y - 200, x + 200, y + 200)
        box("via2", x - 100, y - 100, x + 100, y + 100)
        box("met3", x - 200, y - 300, x + 200, y + 300)
        box("via3", x - 100, y - 100, x + 100, y + 100)
        self.obstacles["met2"].append(("hold", db.Box(x - 200, y - 200, x + 200, y + 200)))
        self.obstacles["met3"].append(("hold", db.Box(x - 200, y - 300, x + 200, y + 300)))

    def draw_ring(self, row, dx, dy):
        x0, y0, x1, y1 = (value + offset for value, offset in zip(row.outer, (dx, dy, dx, dy)))
        sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                 (x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING)]
        for layer in ("tap", "li", "met1"):
            for side in sides:
                self.box(layer, *side)
        cuts = []
        for bx0, by0, bx1, by1 in sides[:2]:
            cy = (by0 + by1) // 2
            cuts += [(cx, cy) for cx in cut_stack(bx0 + 40, bx1 - 40, 600)]
        for bx0, by0, bx1, by1 in sides[2:]:
            cx = (bx0 + bx1) // 2
            cuts += [(cx, cy) for cy in cut_stack(by0 + 250, by1 - 250, 600)]
        for cx, cy in cuts:
            self.box("licon", cx - 85, cy - 85, cx + 85, cy + 85)
            self.box("mcon", cx - 85, cy - 85, cx + 85, cy + 85)
        implant = "nsdm" if row.kind == "p" else "psdm"
        ring = db.Region(db.Box(x0 - 125, y0 - 125, x1 + 125, y1 + 125)) - db.Region(
            db.Box(x0 + RING + 125, y0 + RING + 125, x1 - RING - 125, y1 - RING - 125))
        self.shapes.boxes[implant] += list(ring.each())
        if row.kind == "p":
            self.box("nwell", x0 - 180, y0 - 180, x1 + 180, y1 + 180)

    def draw_wells(self, row, dx, dy):
        implant = "psdm" if row.kind == "p" else "nsdm"
        self.box(implant, dx + row.x0 - 125, dy - 125, dx + row.x1 + 125, dy + row.height + 125)
        for island in row.islands:
            if vt_class(island.model):
                self.box("lvtn", dx + island.x0 - 180, dy - ENDCAP - 180, dx + island.x1 + 180,
                         dy + island.width + 180)

    def draw_hold_cap(self):
        x, y = self.offsets["mim"]
        size = nm(HOLD_CAP_SIDE)
        cx0, cy0 = x + 3000, y + 3000
        cx1, cy1 = cx0 + size, cy0 + size
        self.capm = (cx0, cy0, cx1, cy1)
        self.box("capm", cx0, cy0, cx1, cy1)
        self.box("met3", cx0 - 140, cy0 - 1400, cx1 + 140, cy1 + 140)
        # the top plate is contacted in one corner only: Magic counts met4 over the bottom
        # plate as wiring capacitance on hold, although the top plate shields it
        contact = (cx0 + 200, cy1 - 4200, cx0 + 4200, cy1 - 200)
        self.box("met4", *contact)
        for vx in cut_stack(contact[0] + 200, contact[2] - 200, 800):
            for vy in cut_stack(contact[1] + 200, contact[3] - 200, 800):
                self.box("via3", vx - 100, vy - 100, vx + 100, vy + 100)
        self.spine_x = cx0 + 700

        # bottom plate to vss through a strip of met2 below the plate
        strip_y = cy0 - 800
        for vx in cut_stack(cx0, cx1, 1000):
            self.box("via2", vx - 100, strip_y - 100, vx + 100, strip_y + 100)
        self.tracks.append(["vss", "met2", strip_y, cx0 - 140, cx1 + 140, 600, "mim"])
        self.obstacles["met3"].append(("mim", db.Box(cx0 - 1450, cy0 - 1450 - 1400, cx1 + 1450, cy1 + 1450)))

        for name in PLATE_TIED:
            row = self.rows[name]
            dx, dy = self.offsets[name]
            rail = next(t for t in self.tracks if t[6] == name and t[0] == row.rail and t[2] == dy + row.tracks[("bottom", row.rail)])
            drop = dx + row.outer[2] + 500
            if not cx0 + 300 < drop < cx1 - 300:
                raise ValueError(f"{name} does not stand over the hold capacitor")
            rail[4] = drop + 300
            self.box("via2", drop - 100, rail[2] - 100, drop + 100, rail[2] + 100)
            self.box("met3", drop - RISER // 2, cy1 - 500, drop + RISER // 2, rail[2] + 250)
            self.obstacles["met3"].append((row.rail, db.Box(drop - RISER // 2, cy1 - 500, drop + RISER // 2, rail[2] + 250)))

    def draw_hold_spine(self):
        hold = [track for track in self.tracks if track[0] == "hold"]
        spine = self.spine_x
        for track in hold:
            track[3] = min(track[3], spine - 300)
            track[4] = max(track[4], spine + 300)
        high = max(track[2] for track in hold) + 200
        low = min(min(track[2] for track in hold) - 200, self.capm[3] - 700)
        self.box("met4", spine - 300, low, spine + 300, high)
        self.spine = (spine, (high + self.capm[3]) // 2)

    def join_tracks(self):
        """Tracks of a spaced net that face each other at one height become one track."""
        for net in SPACED:
            tracks = sorted((t for t in self.tracks if t[0] == net and t[1] == "met2"), key=lambda t: (t[2], t[3]))
            for first, second in zip(tracks, tracks[1:]):
                if first[2] != second[2] or first not in self.tracks:
                    continue
                joined = [net, "met2", first[2], min(first[3], second[3]), max(first[4], second[4]), first[5], first[6]]
                box = self.track_box(joined).enlarged(140, 140)
                if any(box.overlaps(other) for _, other in self.met2_of_others(net)):
                    continue
                self.tracks.remove(first)
                self.tracks.remove(second)
                self.tracks.append(joined)
                tracks[tracks.index(second)] = joined

    def place_risers(self):
        by_net = defaultdict(list)
        for track in self.tracks:
            if track[1] == "met2" and not (track[6] in PLATE_TIED and track[0] == self.rows[track[6]].rail):
                by_net[track[0]].append(track)
        nets = [net for net, tracks in by_net.items() if len(tracks) > 1]
        # spaced nets take the first pick, then the longest risers
        nets.sort(key=lambda net: (net not in SPACED, -(max(t[2] for t in by_net[net]) - min(t[2] for t in by_net[net]))))
        x_min, x_max = self.extent[0], self.extent[2]
        for net in nets:
            if net in SPACED:
                self.place_riser(net, by_net[net], x_min, x_max)
        # other risers keep clear of spaced tracks too, rather than cross them
        for track in self.tracks:
            if track[0] in SPACED and track[1] == "met2":
                self.obstacles["met3"].append((track[0], self.track_box(track)))
        for net in nets:
            if net not in SPACED:
                self.place_riser(net, by_net[net], x_min, x_max)

    def place_riser(self, net, tracks, x_min, x_max):
        low = min(t[2] for t in tracks) - 250
        high = max(t[2] for t in tracks) + 250

        # candidates in order of the track length that they add
        def added(x):
            return sum(max(0, t[3] + 300 - x) + max(0, x - t[4] + 300) for t in tracks)

        candidates = sorted(range(snap(x_min + 1000), x_max - 1000, 50), key=lambda x: (added(x), x))
        found = next((x for x in candidates if self.riser_fits(net, x, low, high, tracks)), None)
        if found is None:
            raise RuntimeError(f"no room for the riser of {net}")
        self.risers[net] = (found, low, high)
        self.obstacles["met3"].append((net, db.Box(found - RISER // 2, low, found + RISER // 2, high)))
        for track in tracks:
            track[3] = min(track[3], found - 300)
            track[4] = max(track[4], found + 300)
            self.obstacles["met2"].append((net, self.track_box(track)))

    @staticmethod
    def track_box(track):
        net, layer, y, x0, x1, height, _ = track
        return db.Box(x0, y - height // 2, x1, y + height // 2)

    def riser_fits(self, net, x, low, high, tracks):
        for owner, other in self.obstacles["met3"]:
            clear = 2000 if SPACED & {owner, net} else 300
            riser = db.Box(x - RISER // 2 - clear, low - clear, x + RISER // 2 + clear, high + clear)
            if owner != net and riser.overlaps(other):
                return False
        for track in tracks:
            y, height = track[2], track[5]
            x0, x1 = min(track[3], x - 300), max(track[4], x + 300)
            extended = db.Box(x0 - 140, y - height // 2 - 140, x1 + 140, y + height // 2 + 140)
            for owner, other in self.met2_of_others(net):
                if extended.overlaps(other):
                    return False
        return True

    def met2_of_others(self, net):
        for track in self.tracks:
            if track[1] == "met2" and track[0] != net:
                yield track[0], self.track_box(track)
        for owner, other in self.obstacles["met2"]:
            if owner != net:
                yield owner, other

    def draw_tracks(self):
        for track in self.tracks:
            net, layer, y, x0, x1, height, _ = track
            self.box(layer, x0, y - height // 2, x1, y + height // 2)
        for net, (x, low, high) in self.risers.items():
            self.box("met3", x - RISER // 2, low, x + RISER // 2, high)
            for track in self.tracks:
                if track[0] == net and track[1] == "met2" and track[3] < x < track[4]:
                    y = track[2]
                    self.box("via2", x - 100, y - 100, x + 100, y + 100)

    def draw_labels(self):
        for net in PORTS:
            if net == "hold":
                x, y = self.spine
                layer = "met4"
            elif net in self.risers:
                x, low, high = self.risers[net]
                y = snap((low + high) / 2)
                layer = "met3"
            else:
                track = next(t for t in self.tracks if t[0] == net)
                x, y = snap((track[3] + track[4]) / 2), track[2]
                layer = "met2"
            self.shapes.texts.append((layer, net, x, y))

    def close_gaps(self):
        lvtn = self.shapes.region("lvtn").sized(200).sized(-200)
        self.shapes.boxes["lvtn"] = list(lvtn.each())
        npc = self.shapes.region("npc").sized(150).sized(-150)
        self.shapes.boxes["npc"] = list(npc.each())
        nwell = self.shapes.region("nwell").sized(700).sized(-700)
        self.shapes.boxes["nwell"] = list(nwell.each())

    def build(self):
        self.place()
        self.draw_rows()
        self.draw_hold_cap()
        self.draw_hold_spine()
        self.join_tracks()
        self.place_risers()
        self.draw_tracks()
        self.draw_labels()
        self.close_gaps()

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("medhold_core")
        for name, shapes in self.shapes.boxes.items():
            index = layout.layer(*LAYERS[name])
            region = db.Region()
            for shape in shapes:
                region.insert(shape)
            cell.shapes(index).insert(region.merged() if name in ("nwell", "nsdm", "psdm", "lvtn", "npc") else region)
        for layer, net, x, y in self.shapes.texts:
            cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(net, db.Trans(x, y)))
            cell.shapes(layout.layer(*PIN[layer])).insert(db.Box(x - 150, y - 150, x + 150, y + 150))
            cell.shapes(layout.layer(*PIN[layer])).insert(db.Text(net, db.Trans(x, y)))
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        layout.write(path)
        return layout


def render(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 760)


def main():
    parser = argparse.ArgumentParser(description="draw medhold_core")
    parser.add_argument("gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()
    core = Core()
    core.build()
    core.write(args.gds)
    if args.png:
        render(args.gds, args.png)


if __name__ == "__main__":
    main()
