#!/usr/bin/env python3
import os

import klayout.db as db

from medhold_bias import Bias
from medhold_buf import Buffer
from medhold_cmp import Comparator
from medhold_core import Core
from medhold_latch import Latch
from rows import LAYERS, label, main

PORTS = "vdd vss vin vout ibias gate reset pk stop".split()

# block ports that the channel names otherwise
ALIASES = {
    ("medhold_core", "trk"): "gate",
    ("medhold_core", "vfb"): "vout",
    ("medhold_buf", "inp"): "hold",
    ("medhold_buf", "inn"): "vout",
    ("medhold_buf", "out"): "vout",
}

# dimensions in nm
GAP = 1000
WIDTH = {"met2": 300, "met3": 400, "met4": 400}
SPACING = {"met2": 140, "met3": 300, "met4": 300}
BUS = 1200
TRACK_SPACE = 600
PAD = 400
MET3_PAD = 700
CUT = 200
# x's met4, at the layer's minimum width
X_MET4 = 300

# tracks of the channel above the blocks, bottom to top, with the side of the pin
# that the track carries out of the channel
TRACKS = [
    ("vdd", BUS, "both"),
    ("vss", BUS, "both"),
    ("ibc", WIDTH["met2"], None),
    ("gate", WIDTH["met2"], "left"),
    ("reset", WIDTH["met2"], "left"),
    ("pk", WIDTH["met2"], "left"),
    ("stop", WIDTH["met2"], "left"),
    ("rise", WIDTH["met2"], None),
    ("ibias", WIDTH["met2"], "left"),
    ("ibb", WIDTH["met2"], None),
    ("vout", WIDTH["met2"], "right"),
    ("vin", WIDTH["met2"], "right"),
]


class Channel:
    NAME = "medhold"

    def __init__(self):
        self.blocks = {}
        for cls in (Core, Comparator, Latch, Buffer, Bias):
            block = cls()
            block.build()
            self.blocks[cls.NAME] = block
        self.offsets = {}
        self.wires = []       # (layer, net, box)
        self.cuts = []        # (layer, box)
        self.labels = []      # (layer, net, x, y)
        self.tracks = {}      # net -> (y, width)

    # geometry of the blocks in channel coordinates

    def extent(self, name):
        x0, y0, x1, y1 = self.blocks[name].extent
        dx, dy = self.offsets[name]
        return x0 + dx, y0 + dy, x1 + dx, y1 + dy

    def riser(self, name, net):
        x, low, high = self.blocks[name].risers[net]
        dx, dy = self.offsets[name]
        return x + dx, low + dy, high + dy

    def track(self, name, net, layer="met2"):
        block = self.blocks[name]
        found = [t for t in block.tracks if t[0] == net and t[1] == layer]
        if len(found) != 1:
            raise ValueError(f"{name}: {len(found)} {layer} tracks of {net}")
        _, _, y, x0, x1, height, _ = found[0]
        dx, dy = self.offsets[name]
        return y + dy, x0 + dx, x1 + dx, height

    def own(self, name, net, layer):
        """Shapes of a net in a block that the channel's wires may touch."""
        block = self.blocks[name]
        dx, dy = self.offsets[name]
        region = db.Region()
        for port in block.PORTS:
            if ALIASES.get((name, port), port) != net:
                continue
            if port in block.risers and layer == "met3":
                x, low, high = block.risers[port]
                region.insert(db.Box(x - 200 + dx, low + dy, x + 200 + dx, high + dy))
            for t in block.tracks:
                if t[0] == port and t[1] == layer:
                    region.insert(db.Box(t[3] + dx, t[2] - t[5] // 2 + dy, t[4] + dx, t[2] + t[5] // 2 + dy))
            if port in block.labels and block.labels[port][0] == layer:
                _, x, y = block.labels[port]
                region.insert(db.Box(x - 100 + dx, y - 100 + dy, x + 100 + dx, y + 100 + dy))
        return region

    def foreign(self, layer, net, box):
        """Shapes of other nets on a layer within spacing of a box."""
        near = db.Region(box.enlarged(SPACING[layer] - 1, SPACING[layer] - 1))
        found = []
        for name, block in self.blocks.items():
            dx, dy = self.offsets[name]
            shapes = db.Region([db.Box(b.left + dx, b.bottom + dy, b.right + dx, b.top + dy)
                                for b in block.shapes.boxes[layer]]).merged()
            hits = shapes.interacting(near)
            hits -= hits.interacting(self.own(name, net, layer))
            found += [(name, hit) for hit in hits.each()]
        for other_layer, other, other_box in self.wires:
            if other_layer == layer and other != net and near.interacting(db.Region(other_box)).count():
                found.append((other, other_box))
        return found

    def wire(self, layer, net, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        found = self.foreign(layer, net, box)
        if found:
            raise RuntimeError(f"{net} on {layer} at {box} meets {found[:3]}")
        self.wires.append((layer, net, box))

    def hline(self, layer, net, y, x0, x1, width=None):
        half = (width or WIDTH[layer]) // 2
        self.wire(layer, net, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)

    def vline(self, layer, net, x, y0, y1, width=None):
        half = (width or WIDTH[layer]) // 2
        self.wire(layer, net, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)

    def via(self, lower, net, x, y):
        """A via from lower to the metal above it, with pads on both."""
        upper, cut = {"met2": ("met3", "via2"), "met3": ("met4", "via3")}[lower]
        for layer in (lower, upper):
            # a met3 pad alone between two vias needs its minimum area
            tall = MET3_PAD if layer == "met3" else PAD
            self.wire(layer, net, x - PAD // 2, y - tall // 2, x + PAD // 2, y + tall // 2)
        self.cuts.append((cut, db.Box(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)))

    def extend(self, name, port, y, net=None):
        """Carry a block's riser straight on to height y."""
        x, low, high = self.riser(name, port)
        net = net or port
        if y > high:
            self.vline("met3", net, x, high - 200, y)
        elif y < low:
            self.vline("met3", net, x, y, low + 200)
        return x

    # placement

    def place(self):
        core, cmp, latch, buf = (self.blocks[n] for n in ("medhold_core", "medhold_cmp", "medhold_latch", "medhold_buf"))
        self.offsets["medhold_core"] = (0, 0)

        # the comparator's x input meets the core's x track at its height
        x_core = self.track("medhold_core", "x")[0]
        x_cmp = [t for t in cmp.tracks if t[0] == "x" and t[1] == "met2"][0][2]
        self.offsets["medhold_cmp"] = (core.extent[0] - GAP - cmp.extent[2], x_core - x_cmp)
        cmp_left, _, _, cmp_top = self.extent("medhold_cmp")
        self.offsets["medhold_latch"] = (cmp_left - GAP - latch.extent[2], cmp_top - latch.extent[3])

        # the buffer's input riser stands level with the core's hold spine
        _, hold_y = core.labels["hold"][1:]
        _, low, high = buf.risers["inp"]
        self.offsets["medhold_buf"] = (core.extent[2] + GAP - buf.extent[0], hold_y - (low + high) // 2)

        names = ("medhold_core", "medhold_cmp", "medhold_latch", "medhold_buf")
        top = max(self.extent(name)[3] for name in names)
        self.left = min(self.extent(name)[0] for name in names) - GAP
        self.right = max(self.extent(name)[2] for name in names) + GAP

        y = top + GAP
        previous = 0
        for net, width, _ in TRACKS:
            y += previous // 2 + TRACK_SPACE + width // 2
            self.tracks[net] = (y, width)
            previous = width
        y += previous // 2 + GAP

        # the bias block sits above the tracks, its ibg riser over the core's
        bias = self.blocks["medhold_bias"]
        x_bias = bias.risers["ibg"][0]
        x_core_ibg = core.risers["ibg"][0]
        self.offsets["medhold_bias"] = (x_core_ibg - x_bias, y - bias.extent[1])
        self.left = min(self.left, self.extent("medhold_bias")[0] - GAP)
        self.right = max(self.right, self.extent("medhold_bias")[2] + GAP)

    # wiring

    def to_track(self, name, port, net=None):
        """A block's riser carried up or down to its channel track, with a via2 there."""
        net = net or port
        y = self.tracks[net][0]
        x = self.extend(name, port, y, net)
        self.via("met2", net, x, y)
        return x

    def lift(self, name, port, net=None, jog=0):
        """A riser carried to its channel track on met4, past other nets' met3, with a
        jog along the track where another net's riser passes the via."""
        net = net or port
        x, low, high = self.riser(name, port)
        y = self.tracks[net][0]
        self.via("met3", net, x, (low + high) // 2)
        self.vline("met4", net, x, (low + high) // 2, y)
        if jog:
            self.hline("met4", net, y, x, x + jog)
        self.via("met3", net, x + jog, y)
        self.via("met2", net, x + jog, y)
        return x + jog

    def draw_tracks(self, reach):
        for net, width, side in TRACKS:
            y = self.tracks[net][0]
            xs = reach[net]
            x0, x1 = min(xs), max(xs)
            if side in ("left", "both"):
                x0 = self.left
            if side in ("right", "both"):
                x1 = self.right
            self.wire("met2", net, x0, y - width // 2, x1, y + width // 2)
            if side in ("left", "both"):
                self.labels.append(("met2", net, self.left + 300, y))
            if side == "right":
                self.labels.append(("met2", net, self.right - 300, y))

    def route(self):
        reach = {net: [] for net, _, _ in TRACKS}

        # x on met4 from a via on the end of the comparator's x track to one on the start of
        # the core's: at the tracks' height met2 would cross the keep-alive switch's kmid
        # strap, and kmid follows hold; 0.8 um up keeps met4 clear of the kmid riser's top
        y, _, x1, _ = self.track("medhold_cmp", "x")
        _, x0_core, _, _ = self.track("medhold_core", "x")
        ends = (x1 - PAD // 2, x0_core + PAD // 2)
        y_x = y + 800
        for xv in ends:
            self.via("met2", "x", xv, y)
            self.vline("met3", "x", xv, y, y_x)
            self.via("met3", "x", xv, y_x)
        self.hline("met4", "x", y_x, *ends, X_MET4)

        # latch to core on met4, below the comparator's own met4
        dy = self.offsets["medhold_cmp"][1]
        clear = min(box.bottom for box in self.blocks["medhold_cmp"].shapes.boxes["met4"]) + dy
        for step, net in ((800, "ka"), (2000, "rsth")):
            yk = clear - step
            for name in ("medhold_latch", "medhold_core"):
                xk = self.extend(name, net, yk)
                self.via("met3", net, xk, yk)
            self.hline("met4", net, yk, self.riser("medhold_latch", net)[0], self.riser("medhold_core", net)[0])

        # hold from the core's spine to the buffer's input
        spine_x, spine_y = self.blocks["medhold_core"].labels["hold"][1:]
        xb = self.riser("medhold_buf", "inp")[0]
        self.via("met3", "hold", xb, spine_y)
        self.hline("met4", "hold", spine_y, spine_x, xb)

        # the buffer in unity gain
        xi, lowi, highi = self.riser("medhold_buf", "inn")
        xo, lowo, higho = self.riser("medhold_buf", "out")
        # the lowest height clear of the hold wire and of the buffer's own met4
        low, high = max(lowi, lowo) + PAD, min(highi, higho) - PAD
        for yv in range(low, high, 100):
            band = db.Box(xi - PAD, yv - PAD, xo + PAD, yv + PAD)
            if abs(yv - spine_y) > 1500 and not self.foreign("met4", "vout", band):
                break
        else:
            raise RuntimeError("no clear height between the buffer's inn and out risers")
        self.via("met3", "vout", xi, yv)
        self.via("met3", "vout", xo, yv)
        self.hline("met4", "vout", yv, xi, xo)

        # blocks below the tracks; a port that the channel names otherwise gives its track
        # the latch's risers stand close together, so its ports leave on met4
        for net in ("gate", "reset", "pk", "stop", "rise"):
            reach[net].append(self.lift("medhold_latch", net))
        for name, port, net in (("medhold_core", "trk", "gate"),
                                ("medhold_cmp", "stop", "stop"), ("medhold_cmp", "rise", "rise"),
                                ("medhold_cmp", "ibc", "ibc"),
                                ("medhold_core", "vin", "vin"), ("medhold_buf", "ibb", "ibb"),
                                ("medhold_core", "vfb", "vout"), ("medhold_buf", "out", "vout")):
            reach[net].append(self.to_track(name, port, net))
        for name in ("medhold_core", "medhold_latch", "medhold_buf", "medhold_cmp"):
            for net in ("vdd", "vss"):
                if (name, net) == ("medhold_cmp", "vss"):
                    reach[net].append(self.lift(name, net, jog=1000))
                else:
                    reach[net].append(self.to_track(name, net))

        # the bias block above them
        for net in ("ibc", "ibb", "ibias", "vss"):
            reach[net].append(self.to_track("medhold_bias", net))

        # vss comes down from the bias block and up from the core a notch apart: one plate
        x_bias, x_core = self.riser("medhold_bias", "vss")[0], self.riser("medhold_core", "vss")[0]
        y = self.tracks["vss"][0]
        if abs(x_bias - x_core) < WIDTH["met3"] + SPACING["met3"]:
            self.hline("met3", "vss", y, x_bias, x_core, MET3_PAD)
        x, low, _ = self.riser("medhold_bias", "ibg")
        _, _, high = self.riser("medhold_core", "ibg")
        self.vline("met3", "ibg", x, high - 200, low + 200)

        # ibk and the bias's vdd on met4, across the tracks
        xb, lowb, highb = self.riser("medhold_bias", "ibk")
        xc, lowc, highc = self.riser("medhold_core", "ibk")
        yb, yc = (lowb + highb) // 2, (lowc + highc) // 2
        self.via("met3", "ibk", xb, yb)
        self.via("met3", "ibk", xc, yc)
        if xb != xc:
            self.hline("met4", "ibk", yb, xb, xc)
        self.vline("met4", "ibk", xc, yb, yc)
        reach["vdd"].append(self.lift("medhold_bias", "vdd", jog=-1000))

        self.draw_tracks(reach)

    def build(self):
        self.place()
        self.route()

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("medhold")
        for name, block in self.blocks.items():
            cell = block.insert(layout)
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(*self.offsets[name])))
        for layer, _, box in self.wires:
            top.shapes(layout.layer(*LAYERS[layer])).insert(box)
        for layer, box in self.cuts:
            top.shapes(layout.layer(*LAYERS[layer])).insert(box)
        for layer, net, x, y in self.labels:
            label(layout, top, layer, net, x, y)
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        layout.write(path)


if __name__ == "__main__":
    main(Channel)
