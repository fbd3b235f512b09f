import argparse
import os
from collections import defaultdict

import klayout.db as db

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
STACKED_PITCH = 600
SPACED_PITCH = 1200
ENDCAP = 150
BAR_GAP = 200
BAR = 350
RING = 420
RING_GAP_X = 500
RING_GAP_Y = 550
ISLAND_GAP = 300
STACKED_GAP = 1000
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
        # a device split over several rows names them all, separated by spaces
        self.rows = set(row.split())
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

    # set by a "|" after the piece in the row order: the next piece starts a new island
    island_end = False

    def __init__(self, device, count, dummy=False):
        self.device, self.count, self.dummy = device, count, dummy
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


def row_pieces(row, order, devices):
    pieces = []
    for token in order.split():
        if token == "|":
            if pieces:
                pieces[-1].island_end = True
            continue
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
        if row not in device.rows:
            raise ValueError(f"{device.name} belongs to row {device.row}, not {row}")
        device.used += count
        pieces.append(Piece(device, count))
    return pieces


def build_islands(pieces):
    islands = []
    for piece in pieces:
        last = islands[-1] if islands else None
        placed = False
        if last and last.model == piece.model and last.width == piece.width and not last.pieces[-1].island_end:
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


def inner_nets(devices, ports):
    """Nets that join diffusion of one row only, such as the node inside a stack."""
    rows = defaultdict(set)
    gates = set()
    for device in devices.values():
        gates.add(device.nets["g"])
        for terminal in ("d", "s"):
            rows[device.nets[terminal]].update(device.rows)
    return {net for net, used in rows.items() if len(used) == 1 and net not in gates and net not in ports}


class Row:
    def __init__(self, name, order, devices, inner=(), spaced=(), stacked=(), rail=None, track_order=None):
        self.name = name
        self.spaced, self.stacked = set(spaced), set(stacked)
        self.track_order = track_order or {}
        pieces = row_pieces(name, order, devices)
        for piece in pieces:
            if rail and piece.dummy:
                piece.nets = {"d": rail, "g": rail, "s": rail}
        self.islands = build_islands(pieces)
        columns = defaultdict(int)
        for island in self.islands:
            for net, _ in island.columns:
                columns[net] += 1
        # a net on one shared column needs no metal
        self.bare = {net for net in inner if columns[net] == 1}
        self.kind = self.islands[0].model[0]
        self.rail = rail or ("vdd" if self.kind == "p" else "vss")
        self.place_islands()
        self.collect_straps()
        self.assign_tracks()

    def place_islands(self):
        x = 0
        previous = None
        for island in self.islands:
            if previous is not None:
                x += VT_GAP if vt_class(previous.model) != vt_class(island.model) else ISLAND_GAP
                # a stacked and a spaced net facing each other across the gap get extra room
                ends = {previous.columns[-1][0], island.columns[0][0]}
                if ends & self.stacked and ends & self.spaced:
                    x += STACKED_GAP - ISLAND_GAP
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
        spaced_below = any(net in self.spaced and role == "d" for island in self.islands for net, role in island.columns)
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
            nets.sort(key=lambda net: (net not in self.spaced, net == self.rail))
            listed = self.track_order.get(side, [])
            nets.sort(key=lambda net: listed.index(net) if net in listed else len(listed))
            if self.rail not in nets:
                nets.append(self.rail)
            sign = 1 if side == "top" else -1
            y = self.height + FIRST_ABOVE if side == "top" else -FIRST_BELOW
            previous = None
            for net in nets:
                if previous is not None:
                    pitch = TRACK_PITCH
                    if self.stacked & {net, previous}:
                        pitch = STACKED_PITCH
                    if self.spaced & {net, previous}:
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


class Block:
    """A block drawn from its device table, row orders and floorplan."""

    NAME = ""
    DEVICES = []
    ROWS = {}
    FLOORPLAN = []
    PORTS = []
    # floorplan entries that are not rows: name -> (width, height) in nm, drawn by the block
    AREAS = {}
    # rows that sit on the baseline of a neighbour, so that their bottom tracks line up
    BASELINE = {}
    # rows whose bottom rail is tied by the block's own wiring instead of a riser
    PLATE_TIED = set()
    # nets kept clear of their neighbours in a channel
    SPACED = set()
    # nets carried on met4 over a via stack
    STACKED = set()
    # rows whose ring, rail and dummies sit on a net of their own instead of the supply,
    # such as a pair with its bulk on the tail: row -> net
    RAILS = {}
    # tracks of a row in a given order from the devices outwards, to keep two nets apart:
    # row -> {side: [nets]}; nets not listed follow in their usual order
    TRACK_ORDER = {}
    # a p-tap ring around the whole block, besides each row's own ring
    GUARD = False
    # nets that get a met3 riser even with a single track, so that a port can be reached from
    # met4 above, and the least height of such a riser (met3's minimum area)
    RISEN = set()
    RISEN_HEIGHT = 1200

    def __init__(self):
        self.shapes = Shapes()
        self.devices = {entry[0]: Device(*entry) for entry in self.DEVICES}
        # a stacked net leaves its row on met4, so it keeps its metal even on one column
        inner = inner_nets(self.devices, set(self.PORTS) | self.STACKED)
        self.rows = {name: Row(name, order, self.devices, inner, self.SPACED, self.STACKED, self.RAILS.get(name),
                               self.TRACK_ORDER.get(name))
                     for name, order in self.ROWS.items()}
        for device in self.devices.values():
            if device.used != device.count:
                raise ValueError(f"{device.name}: the rows place {device.used} of its {device.count} fingers")
        self.tracks = []      # [net, layer, y, x0, x1, height, row]
        self.obstacles = {"met2": [], "met3": []}
        self.risers = {}
        self.offsets = {}
        self.labels = {}

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.add(layer, x0, y0, x1, y1)

    def place(self):
        y = 0
        for band in self.FLOORPLAN:
            x = 0
            height = 0
            for name in band:
                if name in self.AREAS:
                    width, size = self.AREAS[name]
                    self.offsets[name] = (x, y - size)
                    x += width
                    height = max(height, size)
                    continue
                row = self.rows[name]
                dy = y - row.outer[3]
                if name in self.BASELINE:
                    dy = self.offsets[self.BASELINE[name]][1]
                self.offsets[name] = (x - row.outer[0], dy)
                x += row.outer[2] - row.outer[0] + ROW_GAP
                height = max(height, y - dy - row.outer[1])
            y -= height + ROW_GAP
        right = [self.offsets[name][0] + self.rows[name].outer[2] + ROW_GAP for name in self.rows]
        right += [self.offsets[name][0] + self.AREAS[name][0] for name in self.AREAS]
        self.extent = (-ROW_GAP, y, max(right), ROW_GAP)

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
            if net in self.SPACED:
                self.obstacles["met3"].append((net, db.Box(dx + x - STRAP // 2, dy + min(start, end),
                                                           dx + x + STRAP // 2, dy + max(start, end))))
            if net in self.STACKED:
                self.via_stack(net, dx + x, dy + track_y)
            else:
                box("via1", dx + x - 75, dy + track_y - 75, dx + x + 75, dy + track_y + 75)
            if net in self.SPACED:
                box("met2", dx + x - VIA_PAD[0] // 2, dy + track_y - VIA_PAD[1] // 2,
                    dx + x + VIA_PAD[0] // 2, dy + track_y + VIA_PAD[1] // 2)

        # tracks, extended later to their risers
        for (side, net), y in row.tracks.items():
            xs = [x for x, s, n, _, _ in row.straps if s == side and n == net]
            if net == row.rail:
                x0, x1 = row.outer[0], row.outer[2]
            else:
                x0, x1 = min(xs) - 300, max(xs) + 300
            layer = "met4" if net in self.STACKED else "met2"
            height = 400 if net in self.STACKED else SPACED_TRACK if net in self.SPACED else TRACK
            self.tracks.append([net, layer, dy + y, dx + x0, dx + x1, height, row.name])
            if net == row.rail:
                for rx in (row.outer[0] + RING // 2, row.outer[2] - RING // 2):
                    box("via1", dx + rx - 75, dy + y - 75, dx + rx + 75, dy + y + 75)

        self.draw_ring(row, dx, dy)
        self.draw_wells(row, dx, dy)

    def via_stack(self, net, x, y):
        box = self.box
        box("via1", x - 75, y - 75, x + 75, y + 75)
        box("met2", x - 200, y - 200, x + 200, y + 200)
        box("via2", x - 100, y - 100, x + 100, y + 100)
        box("met3", x - 200, y - 300, x + 200, y + 300)
        box("via3", x - 100, y - 100, x + 100, y + 100)
        self.obstacles["met2"].append((net, db.Box(x - 200, y - 200, x + 200, y + 200)))
        self.obstacles["met3"].append((net, db.Box(x - 200, y - 300, x + 200, y + 300)))

    def draw_ring(self, row, dx, dy):
        self.ring([value + offset for value, offset in zip(row.outer, (dx, dy, dx, dy))], row.kind)

    def ring(self, outer, kind):
        """A tap ring: n-tap in its own well around pmos, p-tap around nmos."""
        x0, y0, x1, y1 = outer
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
        implant = "nsdm" if kind == "p" else "psdm"
        ring = db.Region(db.Box(x0 - 125, y0 - 125, x1 + 125, y1 + 125)) - db.Region(
            db.Box(x0 + RING + 125, y0 + RING + 125, x1 - RING - 125, y1 - RING - 125))
        self.shapes.boxes[implant] += list(ring.each())
        if kind == "p":
            self.box("nwell", x0 - 180, y0 - 180, x1 + 180, y1 + 180)

    def draw_wells(self, row, dx, dy):
        implant = "psdm" if row.kind == "p" else "nsdm"
        self.box(implant, dx + row.x0 - 125, dy - 125, dx + row.x1 + 125, dy + row.height + 125)
        for island in row.islands:
            if vt_class(island.model):
                self.box("lvtn", dx + island.x0 - 180, dy - ENDCAP - 180, dx + island.x1 + 180,
                         dy + island.width + 180)

    def join_tracks(self):
        """Tracks of a spaced net that face each other at one height become one track."""
        for net in self.SPACED:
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
            if track[1] == "met2" and not (track[6] in self.PLATE_TIED and track[0] == self.rows[track[6]].rail):
                by_net[track[0]].append(track)
        nets = [net for net, tracks in by_net.items() if len(tracks) > 1 or net in self.RISEN]
        # spaced nets take the first pick, then the longest risers
        nets.sort(key=lambda net: (net not in self.SPACED, -(max(t[2] for t in by_net[net]) - min(t[2] for t in by_net[net]))))
        x_min, x_max = self.extent[0], self.extent[2]
        for net in nets:
            if net in self.SPACED:
                self.place_riser(net, by_net[net], x_min, x_max)
        # other risers keep clear of spaced tracks too, rather than cross them
        for track in self.tracks:
            if track[0] in self.SPACED and track[1] == "met2":
                self.obstacles["met3"].append((track[0], self.track_box(track)))
        for net in nets:
            if net not in self.SPACED:
                self.place_riser(net, by_net[net], x_min, x_max)

    def place_riser(self, net, tracks, x_min, x_max):
        low = min(t[2] for t in tracks) - 250
        high = max(t[2] for t in tracks) + 250
        if net in self.RISEN and high - low < self.RISEN_HEIGHT:
            middle = (low + high) // 2
            low, high = middle - self.RISEN_HEIGHT // 2, middle + self.RISEN_HEIGHT // 2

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
            clear = 2000 if self.SPACED & {owner, net} else 300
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
            # tracks of one net from two rows of a band can overlap at their riser, and two
            # overlapping cuts would merge into one longer than the rule allows; one cut joins both
            cuts = []
            for track in self.tracks:
                if track[0] == net and track[1] == "met2" and track[3] < x < track[4]:
                    y = track[2]
                    cut = db.Box(x - 100, y - 100, x + 100, y + 100)
                    if not any(cut.overlaps(other) for other in cuts):
                        cuts.append(cut)
                        self.box("via2", x - 100, y - 100, x + 100, y + 100)

    def draw_labels(self):
        for net in self.PORTS:
            if net in self.labels:
                layer, x, y = self.labels[net]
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

    def mim(self, x0, y0, side, below=140):
        """A MIM capacitor of side nm at (x0, y0): its met3 bottom plate reaches below by
        the given margin, and its top plate is contacted in one corner only, because Magic
        counts met4 over the bottom plate as wiring capacitance of the top plate's net."""
        x1, y1 = x0 + side, y0 + side
        self.box("capm", x0, y0, x1, y1)
        self.box("met3", x0 - 140, y0 - below, x1 + 140, y1 + 140)
        contact = (x0 + 200, y1 - 4200, x0 + 4200, y1 - 200)
        self.box("met4", *contact)
        for vx in cut_stack(contact[0] + 200, contact[2] - 200, 800):
            for vy in cut_stack(contact[1] + 200, contact[3] - 200, 800):
                self.box("via3", vx - 100, vy - 100, vx + 100, vy + 100)
        return (x0, y0, x1, y1), contact

    def draw_guard(self):
        """A p-tap ring around the whole block, tied to the vss riser where it meets the
        ring's bottom or top side without crossing another net's met3."""
        x0, y0, x1, y1 = self.extent
        self.ring((x0 - RING, y0 - RING, x1 + RING, y1 + RING), "n")
        x, low, high = self.risers["vss"]
        for ring_y, span in ((y0 - RING // 2, (y0 - RING // 2 - 200, low)),
                             (y1 + RING // 2, (high, y1 + RING // 2 + 200))):
            riser = db.Box(x - RISER // 2 - 300, span[0], x + RISER // 2 + 300, span[1])
            if any(owner != "vss" and riser.overlaps(other) for owner, other in self.obstacles["met3"]):
                continue
            self.risers["vss"] = (x, min(low, span[0]), max(high, span[1]))
            self.box("via2", x - 100, ring_y - 100, x + 100, ring_y + 100)
            self.box("met2", x - 200, ring_y - 200, x + 200, ring_y + 200)
            self.box("via1", x - 75, ring_y - 75, x + 75, ring_y + 75)
            self.extent = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
            return
        raise RuntimeError("the vss riser reaches neither side of the guard ring")

    def draw_special(self):
        """The block's own wiring, drawn after the rows and before the risers."""

    def build(self):
        self.place()
        self.draw_rows()
        self.draw_special()
        self.join_tracks()
        self.place_risers()
        if self.GUARD:
            self.draw_guard()
        self.draw_tracks()
        self.draw_labels()
        self.close_gaps()

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        self.insert(layout)
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        layout.write(path)
        return layout

    def insert(self, layout):
        """Draw the block as a new cell of the given layout."""
        cell = layout.create_cell(self.NAME)
        for name, shapes in self.shapes.boxes.items():
            index = layout.layer(*LAYERS[name])
            region = db.Region()
            for shape in shapes:
                region.insert(shape)
            cell.shapes(index).insert(region.merged() if name in ("nwell", "nsdm", "psdm", "lvtn", "npc") else region)
        for layer, net, x, y in self.shapes.texts:
            label(layout, cell, layer, net, x, y)
        return cell


def label(layout, cell, layer, net, x, y):
    """A port's text and pin box on its metal."""
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(net, db.Trans(x, y)))
    cell.shapes(layout.layer(*PIN[layer])).insert(db.Box(x - 150, y - 150, x + 150, y + 150))
    cell.shapes(layout.layer(*PIN[layer])).insert(db.Text(net, db.Trans(x, y)))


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


def main(block_class):
    parser = argparse.ArgumentParser(description=f"draw {block_class.NAME}")
    parser.add_argument("gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()
    block = block_class()
    block.build()
    block.write(args.gds)
    if args.png:
        render(args.gds, args.png)
