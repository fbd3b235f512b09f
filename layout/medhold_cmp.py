#!/usr/bin/env python3
import klayout.db as db

from medhold_core import Core
from rows import RING, RING_GAP_X, ROW_GAP, Block, cut_stack, main, nm


# filter capacitor xfc, w = l in um
FILTER_CAP_SIDE = 6.3
MIM_MARGIN = 3000


class Comparator(Block):
    NAME = "medhold_cmp"

    # device table
    # the stages' devices carry their instance's prefix (xcr_ rise, xcs_ stop), and their
    # inner nets the same prefix without the x
    DEVICES = [
        # name      model       w     l     units fingers drain       gate        source     row
        ("xpd",     "pfet",     1,    2,    5,    1,      "ibc",      "ibc",      "vdd",     "pbias"),
        ("xpn",     "pfet",     1,    2,    5,    1,      "nbias",    "ibc",      "vdd",     "pbias"),
        # the series-parallel replica source is one chain, vdd prm nrep prn vdd, with the
        # middle node on a source column so that the chain closes on vdd sources at both ends
        ("xpr0b",   "pfet",     1,    2,    1,    1,      "prm",      "ibc",      "vdd",     "pbias"),
        ("xpr0a",   "pfet",     1,    2,    1,    1,      "prm",      "ibc",      "nrep",    "pbias"),
        ("xpr0c",   "pfet",     1,    2,    1,    1,      "prn",      "ibc",      "nrep",    "pbias"),
        ("xpr0d",   "pfet",     1,    2,    1,    1,      "prn",      "ibc",      "vdd",     "pbias"),
        ("xrr",     "pfet",     1.12, 0.35, 11,   1,      "vrise",    "vrise",    "vdd",     "prep"),
        ("xsr",     "pfet",     1.12, 0.35, 4,    1,      "vstop",    "vstop",    "vdd",     "prep"),
        ("xnd",     "nfet",     1,    2,    5,    1,      "nbias",    "nbias",    "vss",     "nbias"),
        ("xcr_nt",  "nfet",     1,    2,    5,    1,      "cr_tail",  "nbias",    "vss",     "nbias"),
        ("xcs_nt",  "nfet",     1,    2,    5,    1,      "cs_tail",  "nbias",    "vss",     "nbias"),
        ("xcr_nc",  "nfet",     1,    2,    1,    1,      "cr_o2",    "nbias",    "vss",     "nstop"),
        ("xcs_nc",  "nfet",     1,    2,    1,    1,      "cs_o2",    "nbias",    "vss",     "nstop"),
        ("xfs",     "nfet",     1,    2,    1,    1,      "rm",       "nbias",    "vss",     "nstop"),
        ("xnr",     "nfet",     1,    2,    10,   1,      "nrep",     "nrep",     "vss",     "nrep"),
        ("xrs",     "nfet",     1,    2,    5,    1,      "vrise",    "nrep",     "vss",     "nrep"),
        # the seven-unit stop sink alternates drain and source along the chain
        ("xss6",    "nfet",     1,    2,    1,    1,      "ss5",      "nrep",     "vss",     "nstop"),
        ("xss5",    "nfet",     1,    2,    1,    1,      "ss5",      "nrep",     "ss4",     "nstop"),
        ("xss4",    "nfet",     1,    2,    1,    1,      "ss3",      "nrep",     "ss4",     "nstop"),
        ("xss3",    "nfet",     1,    2,    1,    1,      "ss3",      "nrep",     "ss2",     "nstop"),
        ("xss2",    "nfet",     1,    2,    1,    1,      "ss1",      "nrep",     "ss2",     "nstop"),
        ("xss1",    "nfet",     1,    2,    1,    1,      "ss1",      "nrep",     "ss0",     "nstop"),
        ("xss0",    "nfet",     1,    2,    1,    1,      "vstop",    "nrep",     "ss0",     "nstop"),
        ("xcr_na",  "nfet_lvt", 4,    1,    1,    2,      "cr_oa",    "x",        "cr_tail", "npair"),
        ("xcr_nb",  "nfet_lvt", 4,    1,    1,    2,      "cr_ob",    "vrise",    "cr_tail", "npair"),
        ("xcs_na",  "nfet_lvt", 1,    0.5,  1,    2,      "cs_oa",    "vstop",    "cs_tail", "npair"),
        ("xcs_nb",  "nfet_lvt", 1,    0.5,  1,    2,      "cs_ob",    "x",        "cs_tail", "npair"),
        ("xcr_pa",  "pfet_lvt", 4,    2,    1,    4,      "cr_oa",    "cr_oa",    "vdd",     "pload"),
        ("xcr_pb",  "pfet_lvt", 4,    2,    1,    4,      "cr_ob",    "cr_oa",    "vdd",     "pload"),
        ("xcs_pa",  "pfet_lvt", 2,    1,    1,    4,      "cs_oa",    "cs_oa",    "vdd",     "pload"),
        ("xcs_pb",  "pfet_lvt", 2,    1,    1,    4,      "cs_ob",    "cs_oa",    "vdd",     "pload"),
        ("xcr_pc",  "pfet_lvt", 2,    1,    1,    1,      "cr_o2",    "cr_ob",    "vdd",     "plogic"),
        ("xcs_pc",  "pfet_lvt", 2,    1,    1,    1,      "cs_o2",    "cs_ob",    "vdd",     "plogic"),
        ("xcr_pi1", "pfet",     0.84, 0.15, 1,    1,      "cr_o3",    "cr_o2",    "vdd",     "plogic"),
        ("xcr_pi2", "pfet",     0.84, 0.15, 1,    1,      "risenow",  "cr_o3",    "vdd",     "plogic"),
        ("xcs_pi1", "pfet",     0.84, 0.15, 1,    1,      "cs_o3",    "cs_o2",    "vdd",     "plogic"),
        ("xcs_pi2", "pfet",     0.84, 0.15, 1,    1,      "stop",     "cs_o3",    "vdd",     "plogic"),
        ("xfp",     "pfet",     0.84, 0.15, 1,    1,      "rd",       "risenow",  "vdd",     "plogic"),
        ("xf1p",    "pfet",     0.42, 0.5,  1,    1,      "r1",       "rd",       "vdd",     "plogic"),
        ("xf2p",    "pfet",     0.84, 0.15, 1,    1,      "r2",       "r1",       "vdd",     "plogic"),
        ("xf3p",    "pfet",     0.84, 0.15, 1,    1,      "rise",     "r2",       "vdd",     "plogic"),
        ("xcr_ni1", "nfet",     0.42, 0.15, 1,    1,      "cr_o3",    "cr_o2",    "vss",     "nlogic"),
        ("xcr_ni2", "nfet",     0.42, 0.15, 1,    1,      "risenow",  "cr_o3",    "vss",     "nlogic"),
        ("xcs_ni1", "nfet",     0.42, 0.15, 1,    1,      "cs_o3",    "cs_o2",    "vss",     "nlogic"),
        ("xcs_ni2", "nfet",     0.42, 0.15, 1,    1,      "stop",     "cs_o3",    "vss",     "nlogic"),
        ("xfn",     "nfet",     0.42, 0.15, 1,    1,      "rd",       "risenow",  "rm",      "nlogic"),
        ("xf1n",    "nfet",     0.42, 0.5,  1,    1,      "r1",       "rd",       "vss",     "nlogic"),
        ("xf2n",    "nfet",     0.42, 0.15, 1,    1,      "r2",       "r1",       "vss",     "nlogic"),
        ("xf3n",    "nfet",     0.42, 0.15, 1,    1,      "rise",     "r2",       "vss",     "nlogic"),
    ]

    ROWS = {
        "pbias": "dummy:xpd xpd:2 xpn:2 xpr0b xpr0a xpr0c xpr0d xpd:1 xpn:1 xpd:2 xpn:2 dummy:xpn",
        "nrep": "dummy:xnr xnr:2 xrs:2 xnr:2 xnr:2 xrs:2 xnr:2 xnr:2 xrs:1 dummy:xrs",
        "nbias": "dummy:xnd xnd:2 xcr_nt:2 xcs_nt:2 xnd:1 xcr_nt:1 xcs_nt:2 xnd:2 xcr_nt:2 xcs_nt:1 dummy:xcs_nt",
        # replica units drawn as the core's m1: same finger, bar below, end dummies
        "prep": "dummy:xrr xrr:2 xsr:2 xrr:2 xsr:2 xrr:2 xrr:5 dummy:xrr",
        # a dummy joins the rail column of the finger next to it, so the loads come in pairs of fingers
        "pload": "dummy:xcr_pb xcr_pb:2 xcr_pa xcr_pb:2 dummy:xcr_pb "
                 "dummy:xcs_pb xcs_pb:2 xcs_pa xcs_pb:2 dummy:xcs_pb",
        "plogic": "xcs_pi1 xcs_pi2 xcr_pi1 xcr_pi2 xfp xf2p xf3p xf1p xcr_pc xcs_pc",
        "nstop": "dummy:xss0 xss0 xss1 xss2 xss3 xss4 xss5 xss6 xcr_nc xfs xcs_nc dummy:xcs_nc",
        "nlogic": "xcs_ni1 xcs_ni2 xcr_ni1 xcr_ni2 xfn xf1n xf2n xf3n",
        # each pair has its x device in the middle, so one strap per pair reaches the x track
        "npair": "dummy:xcr_nb xcr_nb:1 xcr_na xcr_nb:1 dummy:xcr_nb "
                 "dummy:xcs_na xcs_na:1 xcs_nb xcs_na:1 dummy:xcs_na",
    }

    FLOORPLAN = [
        ["pbias"],
        ["nrep"],
        ["nbias"],
        ["pload"],
        ["plogic", "prep"],
        ["nlogic", "nstop"],
        ["mim", "spacer", "npair"],
    ]

    SPACED = {"x"}
    STACKED = {"rd"}
    GUARD = True

    PORTS = "vdd vss x ibc rise stop".split()

    AREAS = {"mim": (nm(FILTER_CAP_SIDE) + 2 * MIM_MARGIN, nm(FILTER_CAP_SIDE) + 2 * MIM_MARGIN),
             "spacer": (0, 0)}

    def __init__(self):
        super().__init__()

        # the replicas are compared with the core's m1, so their tap ring and well stand as
        # far from the fingers as the ring of the core's mirror row does
        mirror = Core().rows["pmirror"]
        replica = self.rows["prep"]
        replica.inner = (replica.x0 - RING_GAP_X, mirror.inner[1], replica.x1 + RING_GAP_X, mirror.inner[3])
        replica.outer = (replica.inner[0] - RING, replica.inner[1] - RING, replica.inner[2] + RING, replica.inner[3] + RING)

        # the spacer pushes the pair row to the right edge, where x leaves the block
        widths = []
        for band in self.FLOORPLAN:
            width = 0
            for name in band:
                if name in self.AREAS:
                    width += self.AREAS[name][0]
                else:
                    outer = self.rows[name].outer
                    width += outer[2] - outer[0] + ROW_GAP
            widths.append(width)
        self.AREAS = dict(self.AREAS, spacer=(max(widths) - widths[-1], 0))

    def draw_special(self):
        self.draw_filter_cap()
        self.draw_rd_spine()
        self.draw_x_port()

    def draw_filter_cap(self):
        x, y = self.offsets["mim"]
        size = nm(FILTER_CAP_SIDE)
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

    def draw_rd_spine(self):
        rd = [track for track in self.tracks if track[0] == "rd"]
        spine = self.spine_x
        for track in rd:
            track[3] = min(track[3], spine - 300)
            track[4] = max(track[4], spine + 300)
        high = max(track[2] for track in rd) + 200
        low = min(min(track[2] for track in rd) - 200, self.capm[3] - 700)
        self.box("met4", spine - 300, low, spine + 300, high)

    def draw_x_port(self):
        # x leaves on its own met2 track at the right edge, where the core's mirror row faces it
        track = next(t for t in self.tracks if t[0] == "x")
        edge = self.extent[2] + (RING if self.GUARD else 0)
        track[4] = edge
        self.x_port = (edge - 150, track[2])
        self.box("met2", edge - 300, track[2] - 150, edge, track[2] + 150)
        self.labels["x"] = ("met2", *self.x_port)


if __name__ == "__main__":
    main(Comparator)
