"""The hold loop's gain on the whole extracted channel, broken at the gate pair's feedback gates.

Run by signoff as a command bench on the cell medhold, from the project's root, with
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. The extracted channel is flat, so the
loop is opened in a copy of its netlist: the transistors of the gate whose gate terminal is
vout, and whose drain and source are both nets of the gate, take a new port vfb, while vout
keeps its wiring and every other gate on it. Their widths must add up, model by model, to the
feedback devices of cells/medhold_gate.spice. bench/loop_channel/loop.sp then drives vfb
from vout through an AC source in series and prints the phase margin at each input level.
"""

import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GATE_SCHEMATIC = ROOT / "cells/medhold_gate.spice"
DECK = ROOT / "bench/loop_channel/loop.sp"
LEVELS = [0.5, 0.85, 1.2]
CHANNEL = "medhold"
OPENED = "medhold_open"
OUTPUT = "vout"
# the gate's nets in the flat extraction: medhold's xcore, then the core's xgate
GATE_PREFIX = "xcore_xgate_"
# the deck holds the loop at rest only if vout follows the input this closely
TRACKING_MV = 50.0


class MeasureError(Exception):
    pass


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def number(text):
    """A SPICE number with an optional scale suffix."""
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not found:
        raise MeasureError(f"unreadable number '{text}'")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    try:
        return float(found.group(1)) * scale[found.group(2)]
    except ValueError:
        raise MeasureError(f"unreadable number '{text}'") from None


def feedback_devices(text, port="vfb"):
    """Width by (model, length) of the transistors whose gate is the schematic's feedback port."""
    widths = defaultdict(float)
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6:
            continue
        if words[2] != port or not words[5].startswith("sky130_fd_pr__"):
            continue
        values = parameters(words[6:])
        if "w" not in values or "l" not in values:
            raise MeasureError(f"feedback device without w and l: '{line}'")
        widths[(words[5], round(number(values["l"]), 9))] += number(values["w"])
    if not widths:
        raise MeasureError(f"no transistor has its gate on {port}")
    return dict(widths)


def open_loop(text, expected):
    """The channel's netlist with the gate's feedback transistors moved from vout to a port vfb."""
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", CHANNEL]]
    if len(starts) != 1:
        raise MeasureError(f"the netlist holds {len(starts)} subcircuits {CHANNEL}, not one")
    start = starts[0]
    ends = [n for n in range(start + 1, len(lines)) if lines[n].lower().startswith(".ends")]
    if not ends:
        raise MeasureError(f"subcircuit {CHANNEL} has no .ends")
    if any(line.startswith("+") for line in lines[start:ends[0]]):
        raise MeasureError(f"subcircuit {CHANNEL} has continued lines, which this bench does not read")
    header = lines[start].split()
    if OUTPUT not in header[2:] or "vfb" in header[2:]:
        raise MeasureError(f"subcircuit {CHANNEL} has no port {OUTPUT}, or has a port vfb already")
    moved = defaultdict(float)
    for n in range(start + 1, ends[0]):
        words = lines[n].split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[2] != OUTPUT:
            continue
        if not (words[1].startswith(GATE_PREFIX) and words[3].startswith(GATE_PREFIX)):
            continue
        values = parameters(words[6:])
        if "w" not in values or "l" not in values:
            raise MeasureError(f"transistor without w and l: '{lines[n]}'")
        key = (words[5], round(number(values["l"]), 9))
        if key not in expected:
            raise MeasureError(f"a {key[0]} of l = {key[1]:g} has its gate on {OUTPUT} among the gate's nets, "
                               "and the schematic has no such feedback device")
        moved[key] += number(values["w"])
        words[2] = "vfb"
        lines[n] = " ".join(words)
    for key, width in expected.items():
        if abs(moved.get(key, 0.0) - width) > 0.01 * width:
            raise MeasureError(f"{key[0]} of l = {key[1]:g}: {moved.get(key, 0.0):g} um moved to vfb, "
                               f"the schematic has {width:g} um")
    lines[start] = " ".join([header[0], OPENED] + header[2:] + ["vfb"])
    return "\n".join(lines) + "\n", dict(moved)


FIGURE = re.compile(r"^(pm_deg|ugf_mhz|vout_mv|dc_gain_db)_(\d+) = (\S+)\s*$")


def figures(log, levels):
    """Each level's figures from the deck's log, and the worst phase margin."""
    if re.search(r"^(Error|.*\bfatal\b)", log, re.MULTILINE | re.IGNORECASE):
        raise MeasureError("ngspice reported an error")
    found = defaultdict(dict)
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[int(match.group(2))][match.group(1)] = float(match.group(3))
            except ValueError:
                raise MeasureError(f"unreadable figure line '{line.strip()}'") from None
    rows = []
    for level in levels:
        mv = int(round(level * 1000))
        row = found.get(mv, {})
        for name in ("vout_mv", "pm_deg", "ugf_mhz"):
            if name not in row:
                raise MeasureError(f"no {name} at {level:g} V")
        if abs(row["vout_mv"] - mv) > TRACKING_MV:
            raise MeasureError(f"vout rests at {row['vout_mv']:.1f} mV for an input of {mv} mV: the loop is not at rest")
        rows.append((mv, row))
    return rows, min(row["pm_deg"] for _, row in rows)


def main():
    try:
        folder = Path(model.environment("SIGNOFF_DIR")).resolve()
        netlist = Path(model.environment("SIGNOFF_NETLIST"))
        header = model.environment("SIGNOFF_HEADER")
        for path in (netlist, GATE_SCHEMATIC, DECK):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        opened, moved = open_loop(netlist.read_text(), feedback_devices(GATE_SCHEMATIC.read_text()))
        (folder / "channel_open.spice").write_text(opened)
        model.standard_cells(folder / "stdcells.spice")
        deck = DECK.read_text()
        for token, value in (("@header@", header), ("@netlist@", str(folder / "channel_open.spice")),
                             ("@stdcells@", str(folder / "stdcells.spice")),
                             ("@levels@", " ".join(f"{level:g}" for level in LEVELS))):
            deck = deck.replace(token, value)
        if "@" in deck:
            raise MeasureError(f"{DECK}: a token is left in the deck")
        (folder / "loop.sp").write_text(deck)
        with open(folder / "loop.log", "w") as output:
            result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=1200)
        log = (folder / "loop.log").read_text()
        if result.returncode != 0:
            raise MeasureError(f"ngspice failed ({result.returncode})")
        rows, worst = figures(log, LEVELS)
    except (MeasureError, model.BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"loop_channel: {error}", file=sys.stderr)
        return 1
    for (device_model, length), width in sorted(moved.items()):
        print(f"moved {device_model} l={length:g}: {width:g} um")
    for mv, row in rows:
        for name in ("vout_mv", "dc_gain_db", "ugf_mhz", "pm_deg"):
            if name in row:
                print(f"{name}_{mv} = {row[name]:.4g}")
    print(f"pm_deg = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
