#!/usr/bin/env python3
from rows import Block, main


class Latch(Block):
    NAME = "medhold_latch"

    # device table, one entry for each transistor of the schematic's gates
    # the lower device of each series pair is listed with drain and source swapped, so that the
    # pair shares its middle column. The nor3's top pmos stands in an island of its own, because
    # a single finger in the middle of an island has no column for its gate strap.
    DEVICES = [
        # name        model     w        l        units    fingers    drain        gate         source        row
        ("xistop_p",  "pfet",   0.84,    0.15,    1,       1,         "stopb",     "stop",      "vdd",        "parm"),
        ("xiset_pa",  "pfet",   0.84,    0.15,    1,       1,         "armrise",   "stopb",     "vdd",        "parm"),
        ("xiset_pb",  "pfet",   0.84,    0.15,    1,       1,         "armrise",   "rise",      "vdd",        "parm"),
        ("xwin_pb",   "pfet",   1.26,    0.15,    1,       1,         "window",    "reset",     "xwin_p1",    "parm"),
        ("xwin_pa",   "pfet",   1.26,    0.15,    1,       1,         "vdd",       "rd3",       "xwin_p1",    "parm"),
        ("xiwin_pa",  "pfet",   0.84,    0.15,    1,       1,         "armfall",   "stop",      "vdd",        "parm"),
        ("xiwin_pb",  "pfet",   0.84,    0.15,    1,       1,         "armfall",   "window",    "vdd",        "parm"),
        ("xarms_pa",  "pfet",   0.84,    0.15,    1,       1,         "armset",    "armrise",   "vdd",        "parm"),
        ("xarms_pb",  "pfet",   0.84,    0.15,    1,       1,         "armset",    "armfall",   "vdd",        "parm"),
        ("xiarms_p",  "pfet",   0.84,    0.15,    1,       1,         "armsetb",   "armset",    "vdd",        "parm"),
        ("xarmg_pb",  "pfet",   1.26,    0.15,    1,       1,         "armsetg",   "armsetb",   "xarmg_p1",   "parm"),
        ("xarmg_pa",  "pfet",   1.26,    0.15,    1,       1,         "vdd",       "reset",     "xarmg_p1",   "parm"),
        ("xarm1_pb",  "pfet",   1.26,    0.15,    1,       1,         "arm",       "armb",      "xarm1_p1",   "parm"),
        ("xarm1_pa",  "pfet",   1.26,    0.15,    1,       1,         "vdd",       "reset",     "xarm1_p1",   "parm"),
        ("xarm2_pb",  "pfet",   1.26,    0.15,    1,       1,         "armb",      "arm",       "xarm2_p1",   "parm"),
        ("xarm2_pa",  "pfet",   1.26,    0.15,    1,       1,         "vdd",       "armsetg",   "xarm2_p1",   "parm"),
        ("xd1_ps",    "pfet",   0.42,    0.15,    1,       1,         "rd1",       "reset",     "xd1_ps",     "parm"),
        ("xd1_pl",    "pfet",   0.42,    4,       1,       1,         "vdd",       "vss",       "xd1_ps",     "parm"),
        ("xd1_cp",    "pfet",   1.3,     2,       1,       1,         "vdd",       "rd1",       "vdd",        "parm"),
        ("xd2_p",     "pfet",   0.84,    0.15,    1,       1,         "rd2",       "rd1",       "vdd",        "parm"),
        ("xd3_p",     "pfet",   0.84,    0.15,    1,       1,         "rd3",       "rd2",       "vdd",        "parm"),
        ("xpks_pa",   "pfet",   1.68,    0.15,    1,       1,         "xpks_p1",   "reset",     "vdd",        "ppk"),
        ("xpks_pc",   "pfet",   1.68,    0.15,    1,       1,         "pkset",     "stopb",     "xpks_p2",    "ppk"),
        ("xpks_pb",   "pfet",   1.68,    0.15,    1,       1,         "xpks_p1",   "armdb",     "xpks_p2",    "ppk"),
        ("xpk1_pb",   "pfet",   1.26,    0.15,    1,       1,         "pkq",       "pkb",       "xpk1_p1",    "ppk"),
        ("xpk1_pa",   "pfet",   1.26,    0.15,    1,       1,         "vdd",       "reset",     "xpk1_p1",    "ppk"),
        ("xpk2_pb",   "pfet",   1.26,    0.15,    1,       1,         "pkb",       "pkq",       "xpk2_p1",    "ppk"),
        ("xpk2_pa",   "pfet",   1.26,    0.15,    1,       1,         "vdd",       "pkset",     "xpk2_p1",    "ppk"),
        ("xopk_p",    "pfet",   1.68,    0.15,    1,       1,         "pk",        "pkb",       "vdd",        "ppk"),
        ("xoka_p",    "pfet",   0.84,    0.15,    1,       1,         "kad",       "pkq",       "vdd",        "ppk"),
        ("xska_p",    "pfet",   0.42,    1,       1,       1,         "kad",       "vss",       "ka",         "ppk"),
        ("xires_p",   "pfet",   0.84,    0.15,    1,       1,         "resetb",    "reset",     "vdd",        "ppk"),
        ("xrst_pb",   "pfet",   1.26,    0.15,    1,       1,         "rstd",      "resetb",    "xrst_p1",    "ppk"),
        ("xrst_pa",   "pfet",   1.26,    0.15,    1,       1,         "vdd",       "gate",      "xrst_p1",    "ppk"),
        ("xsrst_p",   "pfet",   0.42,    1,       1,       1,         "rstd",      "vss",       "rsth",       "ppk"),
        ("xad1_ps",   "pfet",   0.42,    0.15,    1,       1,         "armd1",     "armb",      "xad1_ps",    "ppk"),
        ("xad1_pl",   "pfet",   0.42,    4,       1,       1,         "vdd",       "vss",       "xad1_ps",    "ppk"),
        ("xad1_cp",   "pfet",   1.6,     2,       2,       1,         "vdd",       "armd1",     "vdd",        "ppk"),
        ("xad2_p",    "pfet",   0.84,    0.15,    1,       1,         "armdb",     "armd1",     "vdd",        "ppk"),
        ("xistop_n",  "nfet",   0.42,    0.15,    1,       1,         "stopb",     "stop",      "vss",        "narm"),
        ("xiset_na",  "nfet",   0.64,    0.15,    1,       1,         "armrise",   "stopb",     "xiset_n1",   "narm"),
        ("xiset_nb",  "nfet",   0.64,    0.15,    1,       1,         "vss",       "rise",      "xiset_n1",   "narm"),
        ("xwin_na",   "nfet",   0.42,    0.15,    1,       1,         "window",    "reset",     "vss",        "narm"),
        ("xwin_nb",   "nfet",   0.42,    0.15,    1,       1,         "window",    "rd3",       "vss",        "narm"),
        ("xiwin_na",  "nfet",   0.64,    0.15,    1,       1,         "armfall",   "stop",      "xiwin_n1",   "narm"),
        ("xiwin_nb",  "nfet",   0.64,    0.15,    1,       1,         "vss",       "window",    "xiwin_n1",   "narm"),
        ("xarms_na",  "nfet",   0.64,    0.15,    1,       1,         "armset",    "armrise",   "xarms_n1",   "narm"),
        ("xarms_nb",  "nfet",   0.64,    0.15,    1,       1,         "vss",       "armfall",   "xarms_n1",   "narm"),
        ("xiarms_n",  "nfet",   0.42,    0.15,    1,       1,         "armsetb",   "armset",    "vss",        "narm"),
        ("xarmg_na",  "nfet",   0.42,    0.15,    1,       1,         "armsetg",   "armsetb",   "vss",        "narm"),
        ("xarmg_nb",  "nfet",   0.42,    0.15,    1,       1,         "armsetg",   "reset",     "vss",        "narm"),
        ("xarm1_na",  "nfet",   0.42,    0.15,    1,       1,         "arm",       "reset",     "vss",        "narm"),
        ("xarm1_nb",  "nfet",   0.42,    0.15,    1,       1,         "arm",       "armb",      "vss",        "narm"),
        ("xarm2_na",  "nfet",   0.42,    0.15,    1,       1,         "armb",      "armsetg",   "vss",        "narm"),
        ("xarm2_nb",  "nfet",   0.42,    0.15,    1,       1,         "armb",      "arm",       "vss",        "narm"),
        ("xd1_ns",    "nfet",   0.42,    0.15,    1,       1,         "rd1",       "reset",     "xd1_ns",     "narm"),
        ("xd1_nl",    "nfet",   0.42,    8,       1,       1,         "vss",       "vdd",       "xd1_ns",     "narm"),
        ("xd1_cn",    "nfet",   1.3,     2,       1,       1,         "vss",       "rd1",       "vss",        "narm"),
        ("xd2_n",     "nfet",   0.42,    0.15,    1,       1,         "rd2",       "rd1",       "vss",        "narm"),
        ("xd3_n",     "nfet",   0.42,    0.15,    1,       1,         "rd3",       "rd2",       "vss",        "narm"),
        ("xpks_na",   "nfet",   0.42,    0.15,    1,       1,         "pkset",     "stopb",     "vss",        "npk"),
        ("xpks_nb",   "nfet",   0.42,    0.15,    1,       1,         "pkset",     "armdb",     "vss",        "npk"),
        ("xpks_nc",   "nfet",   0.42,    0.15,    1,       1,         "pkset",     "reset",     "vss",        "npk"),
        ("xpk1_na",   "nfet",   0.42,    0.15,    1,       1,         "pkq",       "reset",     "vss",        "npk"),
        ("xpk1_nb",   "nfet",   0.42,    0.15,    1,       1,         "pkq",       "pkb",       "vss",        "npk"),
        ("xpk2_na",   "nfet",   0.42,    0.15,    1,       1,         "pkb",       "pkset",     "vss",        "npk"),
        ("xpk2_nb",   "nfet",   0.42,    0.15,    1,       1,         "pkb",       "pkq",       "vss",        "npk"),
        ("xopk_n",    "nfet",   0.84,    0.15,    1,       1,         "pk",        "pkb",       "vss",        "npk"),
        ("xoka_n",    "nfet",   0.42,    0.15,    1,       1,         "kad",       "pkq",       "vss",        "npk"),
        ("xska_n",    "nfet",   0.42,    2,       1,       1,         "kad",       "vdd",       "ka",         "npk"),
        ("xires_n",   "nfet",   0.42,    0.15,    1,       1,         "resetb",    "reset",     "vss",        "npk"),
        ("xrst_na",   "nfet",   0.42,    0.15,    1,       1,         "rstd",      "resetb",    "vss",        "npk"),
        ("xrst_nb",   "nfet",   0.42,    0.15,    1,       1,         "rstd",      "gate",      "vss",        "npk"),
        ("xsrst_n",   "nfet",   0.42,    2,       1,       1,         "rstd",      "vdd",       "rsth",       "npk"),
        ("xad1_ns",   "nfet",   0.42,    0.15,    1,       1,         "armd1",     "armb",      "xad1_ns",    "npk"),
        ("xad1_nl",   "nfet",   0.42,    8,       1,       1,         "vss",       "vdd",       "xad1_ns",    "npk"),
        ("xad1_cn",   "nfet",   1.6,     2,       2,       1,         "vss",       "armd1",     "vss",        "npk"),
        ("xad2_n",    "nfet",   0.42,    0.15,    1,       1,         "armdb",     "armd1",     "vss",        "npk"),
    ]

    # each gate's pmos stands over its nmos in the same order, and "|" starts a new island,
    # so that every single finger ends an island where its gate strap can land
    ROWS = {
        "parm": "xd1_ps xd1_pl | xd1_cp | xd2_p xd3_p | xwin_pb xwin_pa | xistop_p | xiset_pa xiset_pb | "
                "xiwin_pa xiwin_pb | xarms_pa xarms_pb | xiarms_p | xarmg_pb xarmg_pa | xarm1_pb xarm1_pa | "
                "xarm2_pb xarm2_pa",
        "narm": "xd1_ns xd1_nl | xd1_cn | xd2_n xd3_n | xwin_na xwin_nb | xistop_n | xiset_na xiset_nb | "
                "xiwin_na xiwin_nb | xarms_na xarms_nb | xiarms_n | xarmg_na xarmg_nb | xarm1_na xarm1_nb | "
                "xarm2_na xarm2_nb",
        "ppk": "xad1_ps xad1_pl | xad1_cp | xad2_p | xpks_pa | xpks_pc xpks_pb | xpk1_pb xpk1_pa | "
               "xpk2_pb xpk2_pa | xopk_p | xoka_p | xska_p | xires_p | xrst_pb xrst_pa | xsrst_p",
        "npk": "xad1_ns xad1_nl | xad1_cn | xad2_n | xpks_na xpks_nb | xpks_nc | xpk1_na xpk1_nb | "
               "xpk2_na xpk2_nb | xopk_n | xoka_n | xska_n | xires_n | xrst_na xrst_nb | xsrst_n",
    }

    # bands from top to bottom, one row each so that no two rows share a track height
    FLOORPLAN = [
        ["parm"],
        ["narm"],
        ["ppk"],
        ["npk"],
    ]

    PORTS = "vdd vss rise stop reset gate pk ka rsth".split()
    RISEN = set(PORTS)
    GUARD = True


if __name__ == "__main__":
    main(Latch)
