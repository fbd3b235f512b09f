#!/usr/bin/env python3
import klayout.db as db

from rows import Block, cut_stack, main, nm


# miller capacitor xcc, w = l in um
MILLER_CAP_SIDE = 12.1
MIM_MARGIN = 2000
# risers of these nets keep RISER_APART from each other
APART = [("a", "x"), ("dl", "dr"), ("x", "dr"), ("a", "dl")]
RISER_APART = 1500
LANE_RISERS = {}
# other nets' met3 keeps 1.2 um from the bottom plate and 1.34 um from capm
PLATE_CLEARANCE = 1100
LANE = 3000


class Buffer(Block):
    NAME = "medhold_buf"

    # device table
    # w and l in um for one schematic instance; units are the schematic's separate instances,
    # fingers the poly stripes that each unit is drawn with (w / fingers is the finger width)
    DEVICES = [
        # name   model       w     l     units fingers drain  gate    source  row
        ("xmpb", "pfet_lvt", 16,   2,    1,    2,      "ibb", "ibb",  "vdd",  "pbias"),
        ("xmpt", "pfet_lvt", 16,   2,    1,    2,      "tail", "ibb", "vdd",  "pbias"),
        ("xmpr", "pfet_lvt", 2,    2,    1,    1,      "ref", "ibb",  "vdd",  "pbias"),
        ("xmpo", "pfet_lvt", 80,   2,    1,    10,     "out", "ibb",  "vdd",  "pbias"),
        ("xmp1", "pfet_lvt", 20,   0.5,  1,    4,      "x",   "inp",  "tail", "ppair_a ppair_b"),
        ("xmp2", "pfet_lvt", 20,   0.5,  1,    4,      "a",   "inn",  "tail", "ppair_a ppair_b"),
        ("xmps", "pfet_lvt", 40,   0.5,  1,    8,      "ns",  "ref",  "tail", "ppair_a ppair_b"),
        ("xmn1", "nfet_lvt", 8,    1,    1,    4,      "dl",  "inp",  "nt",   "npair_a npair_b"),
        ("xmn2", "nfet_lvt", 8,    1,    1,    4,      "dr",  "inn",  "nt",   "npair_a npair_b"),
        ("xmd1", "pfet_lvt", 2,    1,    1,    2,      "dl",  "dl",   "vdd",  "pload"),
        ("xmd2", "pfet_lvt", 2,    1,    1,    2,      "dr",  "dr",   "vdd",  "pload"),
        ("xmq1", "pfet_lvt", 2,    1,    1,    2,      "a",   "dl",   "vdd",  "pload"),
        ("xmq2", "pfet_lvt", 2,    1,    1,    2,      "x",   "dr",   "vdd",  "pload"),
        ("xmnr", "nfet",     1,    2,    1,    1,      "ref", "ref",  "vss",  "nbias"),
        ("xmnd", "nfet_lvt", 16,   1,    1,    4,      "ns",  "ns",   "vss",  "nbias"),
        ("xmnt", "nfet_lvt", 12,   1,    1,    3,      "nt",  "ns",   "vss",  "nbias"),
        ("xml1", "nfet_lvt", 2,    0.5,  1,    4,      "a",   "a",    "vss",  "nout"),
        ("xml2", "nfet_lvt", 2,    0.5,  1,    4,      "x",   "a",    "vss",  "nout"),
        ("xmo",  "nfet_lvt", 14,   0.35, 1,    7,      "out", "x",    "vss",  "nout"),
        ("xmz",  "nfet_lvt", 0.5,  2.5,  1,    1,      "x",   "vdd",  "z",    "nout"),
    ]

    # order of fingers in each row, left to right
    ROWS = {
        "pbias": "xmpo xmpt xmpb xmpr",
        "npair_a": "dummy:xmn1 xmn1/2 xmn2/2 dummy:xmn2",
        "npair_b": "dummy:xmn2 xmn2/2 xmn1/2 dummy:xmn1",
        "pload": "dummy:xmq1 xmq1 xmd1 xmq2 xmd2 dummy:xmd2",
        "nbias": "xmnd xmnt xmnr",
        "ppair_a": "dummy:xmps xmps/2 xmp1/2 xmp2/2 dummy:xmp2",
        "ppair_b": "dummy:xmps xmps/2 xmp2/2 xmp1/2 dummy:xmp1",
        "nout": "dummy:xml1 xml1:2 xml2 xml1:2 dummy:xml1 xmz xmo",
    }

    # bands of rows from top to bottom, each placed left to right; the pmos pair's well is
    # on tail, so only nmos rows and the capacitor stand next to it, and a lane between the
    # pairs and the rest leaves room for the risers of the nets that cross over
    FLOORPLAN = [
        ["pbias"],
        ["npair_a", "lane_a", "nbias"],
        ["npair_b"],
        ["pload", "lane_b", "nout"],
        ["well_gap"],
        ["ppair_a"],
        ["ppair_b", "lane_d", "mim"],
    ]

    RAILS = {"ppair_a": "tail", "ppair_b": "tail"}

    # the loop's phase margin suffers most from coupling between these nodes, so their
    # tracks are kept apart by a quieter net
    TRACK_ORDER = {
        "ppair_a": {"bottom": ["x", "ns", "a"]},
        "ppair_b": {"bottom": ["a", "ns", "x"]},
        "pload": {"top": ["dr", "dl"], "bottom": ["dr", "a", "x", "dl"]},
        "nout": {"bottom": ["a", "out", "x"]},
    }
    STACKED = {"z"}
    RISEN = {"ibb"}
    GUARD = True

    PORTS = "vdd vss inp inn out ibb".split()

    AREAS = {"mim": (nm(MILLER_CAP_SIDE) + 2 * MIM_MARGIN, nm(MILLER_CAP_SIDE) + 2 * MIM_MARGIN)}
    AREAS.update({name: (LANE, 0) for name in ("lane_a", "lane_b", "lane_d")})
    AREAS["well_gap"] = (0, 700)

    def draw_special(self):
        self.draw_miller_cap()
        self.draw_z()
        self.keep_top_rails()

    def keep_top_rails(self):
        # rows of both kinds share a band, so their top rails face each other at one height;
        # each ring already joins its two rails, so only the bottom rail runs to a riser
        for name, row in self.rows.items():
            dy = self.offsets[name][1]
            top = dy + row.tracks[("top", row.rail)]
            track = next(t for t in self.tracks if t[6] == name and t[0] == row.rail and t[2] == top)
            self.tracks.remove(track)
            net, layer, y, x0, x1, height, _ = track
            self.box(layer, x0, y - height // 2, x1, y + height // 2)
            self.obstacles["met2"].append((net, self.track_box(track)))

    def draw_miller_cap(self):
        x, y = self.offsets["mim"]
        size = nm(MILLER_CAP_SIDE)
        cx0, cy0 = x + MIM_MARGIN, y + MIM_MARGIN
        self.capm, self.contact = self.mim(cx0, cy0, size, below=1400)
        cx1, cy1 = self.capm[2:]

        # bottom plate to out through a strip of met2 below the plate
        self.strip_y = cy0 - 800
        self.tracks.append(["out", "met2", self.strip_y, cx0 - 140, cx1 + 140, 600, "mim"])
        plate = db.Box(cx0 - 140, cy0 - 1400, cx1 + 140, cy1 + 140)
        self.obstacles["met3"].append(("out", plate.enlarged(PLATE_CLEARANCE, PLATE_CLEARANCE)))

    def riser_fits(self, net, x, low, high, tracks):
        for pair in APART:
            if net in pair:
                other = pair[1] if net == pair[0] else pair[0]
                if other in self.risers and abs(self.risers[other][0] - x) < RISER_APART:
                    return False
        return super().riser_fits(net, x, low, high, tracks)

    def place_riser(self, net, tracks, x_min, x_max):
        # the fold's risers stand in the lane, so that the load row's tracks stay out of the pair rows
        if net in LANE_RISERS:
            x = self.offsets[LANE_RISERS[net]][0]
            try:
                return super().place_riser(net, tracks, x - 1000, x + LANE + 1000)
            except RuntimeError:
                pass
        return super().place_riser(net, tracks, x_min, x_max)

    def place_risers(self):
        super().place_risers()

        # strip vias, clear of the one that the out riser drops on the strip
        riser_x = self.risers["out"][0]
        cx0, _, cx1, _ = self.capm
        y = self.strip_y
        for vx in cut_stack(cx0, cx1, 1000):
            if abs(vx - riser_x) > 400:
                self.box("via2", vx - 100, y - 100, vx + 100, y + 100)

    def draw_z(self):
        track = next(t for t in self.tracks if t[0] == "z")
        x0, y0, x1, y1 = self.contact
        spine = (x0 + x1) // 2
        track[3] = min(track[3], spine - 200)
        self.box("met4", spine - 200, min(track[2], (y0 + y1) // 2), spine + 200, max(track[2], y1))


if __name__ == "__main__":
    main(Buffer)
