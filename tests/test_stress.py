import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import stress  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = [CASES / "stress_run.sp", CASES / "stress_cells.spice"]

# the first inverter's output dips 0.2 V below vss as its input rises,
# and the pair's output rises 0.5 V above vdd a step later
TIME = [0.0, 1e-9, 2e-9, 3e-9]
WAVES = {
    "vdd": [1.8, 1.8, 1.8, 1.8],
    "top_in": [0.0, 1.8, 1.8, 0.0],
    "xdut.mid": [1.8, -0.2, 0.0, 1.8],
    "top_out": [0.0, 0.0, 2.3, 0.0],
}


def write_raw(path, waves, flags="real", cut=0):
    names = ["time"] + list(waves)
    header = [
        "Title: stress case",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(TIME)}",
        "Variables:",
    ]
    header += [f"\t{i}\t{'time' if i == 0 else f'v({name})'}\tvoltage" for i, name in enumerate(names)]
    values = np.column_stack([TIME] + [waves[name] for name in waves]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values[: len(values) - cut])


def measure(tmp_path, waves=WAVES, order=1):
    write_raw(tmp_path / "stress.raw", waves)
    names, values = stress.read_raw(tmp_path / "stress.raw")
    transistors = stress.channel_transistors(NETLIST, "xdut")[::order]
    return stress.worst_stress(transistors, values[:, 0], stress.node_voltages(names, values))


def test_hierarchy_and_ports_are_followed():
    transistors = stress.channel_transistors(NETLIST, "xdut")
    assert [(path, nodes) for path, _, nodes in transistors] == [
        ("xdut.xfirst.xp", ["xdut.mid", "top_in", "vdd", "vdd"]),
        ("xdut.xfirst.xn", ["xdut.mid", "top_in", "0", "0"]),
        ("xdut.xp2", ["top_out", "xdut.mid", "vdd", "vdd"]),
        ("xdut.xn2", ["top_out", "xdut.mid", "0", "0"]),
    ]


def test_known_answer_for_each_pair(tmp_path):
    rows = measure(tmp_path)
    worst = {pair: max((row for row in rows if row[1] == pair), key=lambda row: row[0]) for pair in stress.PAIRS}
    assert worst["vgs"][0] == pytest.approx(2.0) and worst["vgs"][2] == "xdut.xp2"
    assert worst["vgb"][0] == pytest.approx(2.0) and worst["vgb"][2] == "xdut.xp2"
    assert worst["vds"][0] == pytest.approx(2.3) and worst["vds"][2] == "xdut.xn2"
    assert worst["vgd"][0] == pytest.approx(2.3) and worst["vgd"][2] in ("xdut.xp2", "xdut.xn2")
    assert worst["vds"][4] == pytest.approx(2e-9)
    assert worst["vgs"][4] == pytest.approx(1e-9)


def worst_vds(rows):
    return max((row for row in rows if row[1] == "vds"), key=lambda row: row[0])[::2]


def test_worst_is_the_same_in_either_order(tmp_path):
    assert worst_vds(measure(tmp_path, order=1)) == pytest.approx((2.3, "xdut.xn2", 2e-9))
    assert worst_vds(measure(tmp_path, order=-1)) == pytest.approx((2.3, "xdut.xn2", 2e-9))
    deeper = dict(WAVES, top_out=[0.0, 0.0, 2.1, 0.0])
    deeper["xdut.mid"] = [1.8, -0.6, 0.0, 1.8]
    assert worst_vds(measure(tmp_path, deeper, order=1)) == pytest.approx((2.4, "xdut.xfirst.xp", 1e-9))
    assert worst_vds(measure(tmp_path, deeper, order=-1)) == pytest.approx((2.4, "xdut.xfirst.xp", 1e-9))


def test_command_line_prints_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(NETLIST[0], tmp_path / "run.sp")
    shutil.copy(NETLIST[1], tmp_path / "cells.spice")
    write_raw(tmp_path / "stress.raw", WAVES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stress.main(["stress.py", "xdut"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["device_v_max"]) == pytest.approx(2.3)
    assert float(figures["vgs_max"]) == pytest.approx(2.0)
    assert figures["transistors"] == "4"


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(stress.MeasureError):
        stress.read_raw(tmp_path / "absent.raw")
    write_raw(tmp_path / "cut.raw", WAVES, cut=8)
    with pytest.raises(stress.MeasureError):
        stress.read_raw(tmp_path / "cut.raw")
    write_raw(tmp_path / "complex.raw", WAVES, flags="complex")
    with pytest.raises(stress.MeasureError):
        stress.read_raw(tmp_path / "complex.raw")
    (tmp_path / "ascii.raw").write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nValues:\n0 0\n")
    with pytest.raises(stress.MeasureError):
        stress.read_raw(tmp_path / "ascii.raw")


def test_node_absent_from_the_run_fails(tmp_path):
    waves = {name: wave for name, wave in WAVES.items() if name != "xdut.mid"}
    with pytest.raises(stress.MeasureError):
        measure(tmp_path, waves)


def test_unknown_device_and_instance_fail(tmp_path):
    with pytest.raises(stress.MeasureError):
        stress.channel_transistors([NETLIST[0], CASES / "stress_unknown.spice"], "xdut")
    with pytest.raises(stress.MeasureError):
        stress.channel_transistors(NETLIST, "xabsent")
    with pytest.raises(stress.MeasureError):
        stress.channel_transistors([tmp_path / "absent.sp"], "xdut")
