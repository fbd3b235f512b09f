"""Largest voltage across any two terminals of any transistor of one instance in a transient.

The deck writes every node with `write stress.raw` (binary) to its run folder, which also holds
run.sp and cells.spice. The instance named on the command line is flattened through the
subcircuits of both files, and each transistor's |Vgs|, |Vgd|, |Vds| and |Vgb| is taken over
every time point.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

PAIRS = {"vgs": (1, 2), "vgd": (1, 0), "vds": (0, 2), "vgb": (1, 3)}
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_")
# kit devices with no gate, which the rating of a transistor does not cover
PASSIVE = re.compile(r"sky130_fd_pr__(cap_|res_|diode_)")
SKIPPED = set("crldvibegfhk")
REPORTED = 8


class MeasureError(Exception):
    pass


def spice_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = []
    for raw in path.read_text().lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """Subcircuit name to (ports, element lines), and the lines outside any subcircuit."""
    subcircuits, top = {}, []
    for path in paths:
        current = None
        for line in spice_lines(path):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise MeasureError(f"{path}: .subckt {words[1]} inside {current}")
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                subcircuits[current] = (ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise MeasureError(f"{path}: .ends outside a subcircuit")
                current = None
            elif current is not None:
                subcircuits[current][1].append(words)
            else:
                top.append(words)
        if current is not None:
            raise MeasureError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits, top


def instance_call(words):
    """Nodes and subcircuit name of an X line, parameters dropped."""
    plain = [word for word in words[1:] if "=" not in word and word != "params:"]
    if len(plain) < 2:
        raise MeasureError(f"unreadable instance '{' '.join(words)}'")
    return plain[:-1], plain[-1]


def flatten(subcircuits, name, nodes, prefix, transistors):
    if name not in subcircuits:
        raise MeasureError(f"no subcircuit {name}")
    ports, elements = subcircuits[name]
    if len(ports) != len(nodes):
        raise MeasureError(f"{prefix}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
    outer = dict(zip(ports, nodes))

    def net(node):
        return outer.get(node, f"{prefix}.{node}")

    for words in elements:
        kind = words[0][0]
        if kind == "x":
            inner, model = instance_call(words)
            path = f"{prefix}.{words[0]}"
            if TRANSISTOR.match(model):
                if len(inner) != 4:
                    raise MeasureError(f"{path}: a transistor needs d g s b, not {len(inner)} nodes")
                transistors.append((path, model, [net(node) for node in inner]))
            elif PASSIVE.match(model):
                continue
            elif model in subcircuits:
                flatten(subcircuits, model, [net(node) for node in inner], path, transistors)
            else:
                raise MeasureError(f"{path}: no subcircuit or known device {model}")
        elif kind == "m":
            if len(words) < 6:
                raise MeasureError(f"{prefix}.{words[0]}: unreadable transistor")
            transistors.append((f"{prefix}.{words[0]}", words[5], [net(node) for node in words[1:5]]))
        elif kind not in SKIPPED:
            raise MeasureError(f"{prefix}.{words[0]}: element of unknown kind")
    return transistors


def channel_transistors(paths, instance):
    subcircuits, top = read_subcircuits(paths)
    calls = [words for words in top if words[0] == instance]
    if len(calls) != 1:
        raise MeasureError(f"{len(calls)} lines place instance {instance}")
    nodes, name = instance_call(calls[0])
    transistors = flatten(subcircuits, name, nodes, instance, [])
    if not transistors:
        raise MeasureError(f"{instance} holds no transistor")
    return transistors


def read_raw(path):
    """Vector names and a (points, vectors) array from ngspice's binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for line in header:
        if line.startswith("\t"):
            words = line.split()
            if len(words) < 3:
                raise MeasureError(f"{path}: unreadable variable line '{line.strip()}'")
            names.append(words[1].lower())
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if fields.get("flags", "").split() != ["real"]:
        raise MeasureError(f"{path}: flags '{fields.get('flags')}', expected real")
    if len(names) != count or names[:1] != ["time"] or count < 2 or points < 2:
        raise MeasureError(f"{path}: variables do not match their count")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data for {count} by {points} values")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)) or np.any(np.diff(values[:, 0]) <= 0):
        raise MeasureError(f"{path}: non-finite values or time not rising")
    return names, values


def node_voltages(names, values):
    column = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        if match:
            column[match.group(1)] = index

    def voltage(node):
        if node in ("0", "gnd"):
            return np.zeros(len(values))
        if node not in column:
            raise MeasureError(f"node {node} is not in the raw file")
        return values[:, column[node]]

    return voltage


def worst_stress(transistors, time, voltage):
    """Each transistor's largest |V| for each pair, as (value, pair, path, model, time)."""
    rows = []
    for path, model, nodes in transistors:
        levels = [voltage(node) for node in nodes]
        for pair, (first, second) in PAIRS.items():
            across = np.abs(levels[first] - levels[second])
            index = int(np.argmax(across))
            rows.append((float(across[index]), pair, path, model, float(time[index])))
    return rows


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: stress.py INSTANCE")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    transistors = channel_transistors([folder / "run.sp", folder / "cells.spice"], argv[1].lower())
    names, values = read_raw(folder / "stress.raw")
    rows = worst_stress(transistors, values[:, 0], node_voltages(names, values))

    for value, pair, path, model, at in sorted(rows, reverse=True)[:REPORTED]:
        print(f"largest: {path} ({model}) {pair} {value:.3f} V at {at * 1e6:.4f} us")
    print(f"transistors = {len(transistors)}")
    for pair in PAIRS:
        print(f"{pair}_max = {max(row[0] for row in rows if row[1] == pair):.4f}")
    print(f"device_v_max = {max(row[0] for row in rows):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
