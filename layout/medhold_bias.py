#!/usr/bin/env python3
from rows import Block, main


def units(prefix, count, drain, gate, source, row, model="nfet"):
    return [(f"{prefix}{k}", model, 1, 2, 1, 1, drain, gate, source, row) for k in range(count)]


class Bias(Block):
    NAME = "medhold_bias"

    # device table, every unit w = 1 um, l = 2 um in one finger
    # the series halves of the keep-alive stacks are listed with drain and source swapped, so
    # that each stack's middle node is one shared source column
    DEVICES = (
        units("xd", 10, "ibias", "ibias", "vss", "nmirror")
        + units("xg", 10, "ibg", "ibias", "vss", "nmirror")
        + units("xb", 10, "ibb", "ibias", "vss", "nmirror")
        + units("xc", 5, "ibc", "ibias", "vss", "nmirror")
        + [
            # name    model   w  l  units fingers drain   gate     source  row
            ("xk0a",  "nfet", 1, 2, 1,    1,      "kp",   "ibias", "k0m",  "nmirror"),
            ("xk0b",  "nfet", 1, 2, 1,    1,      "vss",  "ibias", "k0m",  "nmirror"),
            ("xk0c",  "nfet", 1, 2, 1,    1,      "kp",   "ibias", "k0n",  "nmirror"),
            ("xk0d",  "nfet", 1, 2, 1,    1,      "vss",  "ibias", "k0n",  "nmirror"),
            ("xko0a", "pfet", 1, 2, 1,    1,      "ibk",  "kp",    "kom",  "pmirror"),
            ("xko0b", "pfet", 1, 2, 1,    1,      "vdd",  "kp",    "kom",  "pmirror"),
            ("xko0c", "pfet", 1, 2, 1,    1,      "ibk",  "kp",    "kon",  "pmirror"),
            ("xko0d", "pfet", 1, 2, 1,    1,      "vdd",  "kp",    "kon",  "pmirror"),
        ]
        + units("xkd", 10, "kp", "kp", "vdd", "pmirror", model="pfet")
    )

    # nmos row mirrored about the middle xc unit, so that every output is centred on the diode
    NMIRROR_LEFT = "xd0 xk0b xk0a xg0 xb0 xd1 xc0 xg1 xb1 xd2 xg2 xb2 xd3 xc1 xg3 xb3 xd4 xg4 xb4"
    NMIRROR_RIGHT = "xb5 xg5 xd5 xb6 xg6 xc2 xd6 xb7 xg7 xd7 xb8 xg8 xc3 xd8 xb9 xg9 xk0c xk0d xd9"

    ROWS = {
        "pmirror": "dummy:xkd0 xkd0 xkd1 xkd2 xko0b xko0a xkd3 xkd4 xkd5 xkd6 xko0c xko0d xkd7 xkd8 xkd9 dummy:xkd9",
        "nmirror": f"dummy:xd0 {NMIRROR_LEFT} xc4 {NMIRROR_RIGHT} dummy:xd9",
    }

    FLOORPLAN = [
        ["pmirror"],
        ["nmirror"],
    ]

    PORTS = "vdd vss ibias ibg ibb ibc ibk".split()
    RISEN = set(PORTS)
    GUARD = True


if __name__ == "__main__":
    main(Bias)
