import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ten_to_one(**extra):
    parameters = {"mirror_points": 3, "mirror_in_0": 2e-9, "mirror_out_0": 2e-10,
                  "mirror_in_1": 2e-7, "mirror_out_1": 2e-8, "mirror_in_2": 2e-5, "mirror_out_2": 2e-6,
                  "ik": 2e-9, "ch": 2e-12, "cmp_rise_a": 88e-9, "cmp_stop_a": 5e-9}
    parameters.update(extra)
    return parameters


def test_parameters_read(tmp_path):
    path = tmp_path / "p.params"
    path.write_text("# tt\nvdd 1.8\nch 2.02e-12\n\nik -3e-9\n")
    assert model.read_parameters(path) == {"vdd": 1.8, "ch": 2.02e-12, "ik": -3e-9}


def test_typical_parameters_readable():
    parameters = model.read_parameters(CASES / "medhold_model_tt.params")
    assert parameters["vdd"] == 1.8
    assert int(parameters["gate_points"]) >= 5


@pytest.mark.parametrize("text", ["vdd 1.8 2\n", "vdd\n", "vdd one\n", "vdd nan\n", "vdd 1\nvdd 2\n", "# nothing\n"])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "p.params"
    path.write_text(text)
    with pytest.raises(model.BenchError):
        model.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.read_parameters(tmp_path / "none.params")


def test_mirror_output_ratio_and_log_interpolation():
    parameters = ten_to_one(mirror_out_1=4e-8)
    assert model.mirror_output(parameters, 2e-9) == pytest.approx(2e-10)
    assert model.mirror_output(parameters, 1e-9) == pytest.approx(1e-10)
    # halfway on a log scale between a ratio of 10 and one of 5
    assert model.mirror_output(parameters, 2e-8) == pytest.approx(2e-8 / np.sqrt(50))
    assert model.mirror_output(parameters, 4e-5) == pytest.approx(4e-6)


def test_mirror_table_must_rise():
    with pytest.raises(model.BenchError):
        model.mirror_output(ten_to_one(mirror_in_1=3e-9, mirror_in_2=2e-9), 1e-8)
    with pytest.raises(model.BenchError):
        model.mirror_output({"mirror_points": 2, "mirror_in_0": 1e-9}, 1e-8)


def test_slopes_known_answer():
    arm, stop = model.slopes(ten_to_one())
    assert arm == pytest.approx((8.8e-9 - 2e-9) / 2e-12)
    assert stop == pytest.approx((2e-9 - 0.5e-9) / 2e-12)


def test_stop_above_rest_gives_a_rising_slope():
    arm, stop = model.slopes(ten_to_one(cmp_stop_a=50e-9))
    assert stop == pytest.approx(-1.5e3)
    assert arm > 0


def test_slopes_need_their_parameters():
    parameters = ten_to_one()
    del parameters["cmp_stop_a"]
    with pytest.raises(model.BenchError):
        model.slopes(parameters)


def test_shaper_expression():
    assert model.shaper_expression([(1e-5, 0.3), (3e-5, 0.03)]) == "0.3*crrc4(time-1e-05) + 0.03*crrc4(time-3e-05)"


def test_spectrum_pulses_rate_and_range():
    pulses = model.spectrum_pulses(7)
    assert pulses == model.spectrum_pulses(7)
    starts = [start for start, _ in pulses]
    assert starts == sorted(starts)
    expected = model.SPECTRUM_RATE * model.SPECTRUM_LENGTH
    assert abs(len(pulses) - expected) < 4 * np.sqrt(expected)
    amplitudes = np.array([amplitude for _, amplitude in pulses])
    assert np.all((amplitudes >= 0.02) & (amplitudes <= 0.45))
    assert np.mean(amplitudes == 0.45) == pytest.approx(0.5, abs=0.15)


def test_spectrum_holds_owners():
    time = np.arange(0, 60e-6, 10e-9)
    hold = np.where(((time > 12.5e-6) & (time < 22.5e-6)) | ((time > 40e-6) & (time < 50e-6)), 1.8, 0.0)
    vout = np.where(time > 30e-6, 0.62, 0.8)
    table = {"time": time, "vout": vout, "hold": hold}
    pulses = [(10e-6, 0.3), (36.5e-6, 0.1), (37.5e-6, 0.12)]
    holds = model.spectrum_holds(table, pulses)
    assert len(holds) == 2
    assert holds[0]["amplitude"] == pytest.approx(0.3)
    assert holds[0]["owners"] == [(10e-6, 0.3)]
    assert holds[1]["amplitude"] == pytest.approx(0.12)
    assert holds[1]["owners"] == [(36.5e-6, 0.1), (37.5e-6, 0.12)]


def test_standard_cells_taken_from_the_kit(tmp_path, monkeypatch):
    library = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice"
    library.mkdir(parents=True)
    text = "".join(f".subckt {name} A X\nX0 A X\n.ends\n\n" for name in
                   ["sky130_fd_sc_hd__and2_1", *model.STANDARD_CELLS])
    (library / "sky130_fd_sc_hd.spice").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    model.standard_cells(tmp_path / "cells.spice")
    written = (tmp_path / "cells.spice").read_text()
    assert all(f".subckt {name} " in written for name in model.STANDARD_CELLS)
    assert "and2_1" not in written


def test_standard_cell_missing_fails(tmp_path, monkeypatch):
    library = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice"
    library.mkdir(parents=True)
    (library / "sky130_fd_sc_hd.spice").write_text(".subckt sky130_fd_sc_hd__buf_1 A X\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(model.BenchError):
        model.standard_cells(tmp_path / "cells.spice")


def test_resting_current_inverts_the_mirror():
    assert model.resting_current(ten_to_one()) == pytest.approx(20e-9, rel=1e-6)
    assert model.resting_current(ten_to_one(ik=4e-9)) == pytest.approx(40e-9, rel=1e-6)


def test_resting_current_outside_the_table_fails():
    with pytest.raises(model.BenchError):
        model.resting_current(ten_to_one(ik=0.0))


def test_operating_point_read_and_missing():
    log = "op_vx = 1.2\nop_vrise = 1.15\nop_vstop = 1.25\n"
    assert model.operating_point(log) == {"vx": 1.2, "vrise": 1.15, "vstop": 1.25}
    with pytest.raises(model.BenchError):
        model.operating_point("op_vx = 1.2\nop_vstop = 1.25\n")
