#!/usr/bin/env python3
import klayout.db as db

from rows import RISER, Block, cut_stack, main, nm


# hold capacitor xch, w = l in um
HOLD_CAP_SIDE = 31.6
MIM_MARGIN = 3000


class Core(Block):
    NAME = "medhold_core"

    # device table
    # w and l in um for one schematic instance; units are the schematic's separate instances,
    # fingers the poly stripes that each unit is drawn with (w / fingers is the finger width)
    DEVICES = [
        # name    model       w      l     units fingers drain    gate     source   row
        ("xip",   "pfet",     0.42,  0.5,  1,    1,      "trkb",  "trk",   "vdd",   "ptail"),
        ("xdp",   "pfet",     0.42,  0.5,  1,    1,      "trkd",  "trkb",  "vdd",   "ptail"),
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
        ("xtn",   "nfet_lvt", 2,     0.15, 1,    1,      "vin",   "trkd",  "vsel",  "nmisc"),
        ("xtz",   "nfet",     0.42,  4,    1,    1,      "vsel",  "trkb",  "vss",   "nmisc"),
        ("xin",   "nfet",     0.42,  0.5,  1,    1,      "trkb",  "trk",   "vss",   "nmisc"),
        ("xdn",   "nfet",     0.42,  0.5,  1,    1,      "trkd",  "trkb",  "vss",   "nmisc"),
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
        "ptail": "xip xdp xsd xpi xpt:5 xpb0 xpt:6 xpr0 xmb0 xmb1 xmd0 xmd1 xtp",
        "ppair": "dummy:xpa xpa/2 xpb/2 xpb/2 xpa/2 xps dummy:xps",
        "npair": "dummy:xna xna/2 xnb/2 xnb/2 xna/2 dummy:xna",
        "nmisc": "xin xdn xtz xnt0 xnt5 xo11 xfa0 xfa1 xo10 xo12 xtn",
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

    # a p-tap ring round the whole core, as round every other block; x gains 0.08 fF in the channel
    GUARD = True

    PORTS = "vdd vss vin vfb trk ka rsth hold x ibg ibk".split()

    AREAS = {"mim": (nm(HOLD_CAP_SIDE) + 2 * MIM_MARGIN, nm(HOLD_CAP_SIDE) + 2 * MIM_MARGIN)}
    STACKED = {"hold"}

    def draw_special(self):
        self.draw_hold_cap()
        self.draw_hold_spine()

    def draw_hold_cap(self):
        x, y = self.offsets["mim"]
        size = nm(HOLD_CAP_SIDE)
        cx0, cy0 = x + MIM_MARGIN, y + MIM_MARGIN
        self.capm, _ = self.mim(cx0, cy0, size, below=1400)
        cx1, cy1 = self.capm[2:]
        self.spine_x = cx0 + 700

        # bottom plate to vss through a strip of met2 below the plate
        strip_y = cy0 - 800
        for vx in cut_stack(cx0, cx1, 1000):
            self.box("via2", vx - 100, strip_y - 100, vx + 100, strip_y + 100)
        self.tracks.append(["vss", "met2", strip_y, cx0 - 140, cx1 + 140, 600, "mim"])
        self.obstacles["met3"].append(("mim", db.Box(cx0 - 1450, cy0 - 1450 - 1400, cx1 + 1450, cy1 + 1450)))

        for name in self.PLATE_TIED:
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
        self.labels["hold"] = ("met4", spine, (high + self.capm[3]) // 2)


if __name__ == "__main__":
    main(Core)
