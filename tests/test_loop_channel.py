import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import loop_channel  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GATE = (CASES / "loop_channel_gate.spice").read_text()
EXTRACTED = (CASES / "loop_channel_extracted.spice").read_text()
LOG = (CASES / "loop_channel.log").read_text()
PFET = ("sky130_fd_pr__pfet_01v8_lvt", 0.5)
NFET = ("sky130_fd_pr__nfet_01v8_lvt", 0.5)


def opened(text=EXTRACTED, gate=GATE):
    return loop_channel.open_loop(text, loop_channel.feedback_devices(gate))


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_feedback_devices_of_the_schematic():
    assert loop_channel.feedback_devices(GATE) == {PFET: 170.0, NFET: 40.0}


def test_feedback_devices_of_the_project_gate():
    assert loop_channel.feedback_devices(loop_channel.GATE_SCHEMATIC.read_text()) == {PFET: 170.0, NFET: 40.0}


def test_only_the_gate_pair_feedback_gates_move():
    text, moved = opened()
    assert moved == {PFET: 170.0, NFET: 40.0}
    assert [device(text, name)[2] for name in ("X0", "X1", "X2")] == ["vfb"] * 3
    # the other input, the buffer's own feedback and the wiring stay on their nets
    assert device(text, "X3")[2] == "vin"
    assert device(text, "X4")[2] == "vout" and device(text, "X5")[2] == "vout"
    assert device(text, "Cw0")[1:3] == ["vout", "vss"] and device(text, "Cw1")[1:3] == ["hold", "vout"]


def test_the_opened_subcircuit_gains_the_port_vfb():
    text, _ = opened()
    header = next(line.split() for line in text.splitlines() if line.startswith(".subckt"))
    assert header == [".subckt", "medhold_open", "vdd", "vss", "vin", "vout", "ibias", "gate", "reset", "pk", "stop", "vfb"]


def test_a_missing_finger_fails():
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X1 "))
    with pytest.raises(loop_channel.MeasureError, match="85 um moved"):
        opened(text)


def test_a_doubled_width_fails():
    with pytest.raises(loop_channel.MeasureError, match="80 um moved"):
        opened(EXTRACTED.replace("w=40 l=0.5", "w=80 l=0.5"))


def test_a_feedback_gate_of_another_size_fails():
    with pytest.raises(loop_channel.MeasureError, match="no such feedback device"):
        opened(EXTRACTED.replace("w=40 l=0.5", "w=40 l=1"))


def test_a_netlist_without_the_channel_fails():
    with pytest.raises(loop_channel.MeasureError, match="0 subcircuits"):
        opened(EXTRACTED.replace(".subckt medhold ", ".subckt medhold_core "))


def test_a_netlist_with_two_channels_fails():
    with pytest.raises(loop_channel.MeasureError, match="2 subcircuits"):
        opened(EXTRACTED + EXTRACTED)


def test_continued_lines_fail():
    with pytest.raises(loop_channel.MeasureError, match="continued"):
        opened(EXTRACTED.replace(" w=85 l=0.5", "\n+ w=85 l=0.5", 1))


def test_a_cut_netlist_fails():
    with pytest.raises(loop_channel.MeasureError, match="no .ends"):
        opened(EXTRACTED.replace(".ends", ""))


def test_a_schematic_without_feedback_fails():
    with pytest.raises(loop_channel.MeasureError, match="no transistor"):
        loop_channel.feedback_devices(GATE.replace(" vfb ", " vfx "))


def test_figures_of_a_known_log():
    rows, worst = loop_channel.figures(LOG, [0.5, 0.85, 1.2])
    assert [mv for mv, _ in rows] == [500, 850, 1200]
    assert rows[0][1]["ugf_mhz"] == pytest.approx(1.4823)
    assert worst == pytest.approx(43.6737)


def test_the_worst_is_found_in_either_order():
    reordered = LOG.replace("pm_deg_500 = 43.6737", "pm_deg_500 = 49.5").replace("pm_deg_1200 = 49.0", "pm_deg_1200 = 43.6")
    assert loop_channel.figures(LOG, [1.2, 0.85, 0.5])[1] == pytest.approx(43.6737)
    assert loop_channel.figures(reordered, [0.5, 0.85, 1.2])[1] == pytest.approx(43.6)


def test_a_missing_level_fails():
    with pytest.raises(loop_channel.MeasureError, match="no pm_deg at 0.85 V"):
        loop_channel.figures(LOG.replace("pm_deg_850 = 47.08\n", ""), [0.5, 0.85, 1.2])


def test_a_garbled_figure_fails():
    with pytest.raises(loop_channel.MeasureError, match="unreadable"):
        loop_channel.figures(LOG.replace("pm_deg_850 = 47.08", "pm_deg_850 = 47.0.8"), [0.5, 0.85, 1.2])


def test_a_loop_away_from_rest_fails():
    with pytest.raises(loop_channel.MeasureError, match="not at rest"):
        loop_channel.figures(LOG.replace("vout_mv_850 = 849.6", "vout_mv_850 = 1980"), [0.5, 0.85, 1.2])


def test_an_ngspice_error_fails():
    with pytest.raises(loop_channel.MeasureError, match="error"):
        loop_channel.figures("Error: no such vector vout\n" + LOG, [0.5, 0.85, 1.2])


def test_a_run_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert loop_channel.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nothing.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert loop_channel.main() == 1
    assert "nothing.spice: no such file" in capsys.readouterr().err
