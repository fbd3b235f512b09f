import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import model_params as mp  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DECKS = Path(__file__).resolve().parents[1] / "bench" / "model"


def write_columns(path, names, *columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# logs and results

def test_results_of_a_real_log():
    text = (CASES / "model_cmp.log").read_text()
    mp.check_log(text, "cmp")
    results = mp.parse_results(text, "cmp")
    assert results["threshold"] == [[19.7657, 93.6628, 6.47996]]
    assert results["low_end"] == [[-2.26634e-9, 7.77898e-5, 1.98]]
    assert sorted(results) == ["high_end", "low_end", "threshold"]


def test_failed_measure_is_an_error():
    text = (CASES / "model_failed_measure.log").read_text()
    with pytest.raises(mp.MeasureError, match="t2"):
        mp.check_log(text, "deck")
    with pytest.raises(mp.MeasureError, match="no value"):
        mp.parse_results(text, "deck")


def test_garbled_value_is_an_error():
    with pytest.raises(mp.MeasureError, match="unreadable"):
        mp.parse_results((CASES / "model_cmp_garbled.log").read_text(), "cmp")


def test_non_finite_value_is_an_error():
    with pytest.raises(mp.MeasureError, match="non-finite"):
        mp.parse_results("result ch = nan\n", "hold")


def test_operating_point_handed_to_a_transient_is_an_error():
    text = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\n"
    with pytest.raises(mp.MeasureError, match="source stepping"):
        mp.check_log(text, "gate")


def test_missing_and_misshapen_results():
    results = mp.parse_results("result rest = 0.5 0.5 1e-3\nresult rest = 0.6 0.6\n", "gate")
    with pytest.raises(mp.MeasureError, match="no result gm"):
        mp.rows(results, "gm", 2)
    with pytest.raises(mp.MeasureError, match="3 values wide"):
        mp.rows(results, "rest", 3)
    with pytest.raises(mp.MeasureError, match="2 rows, 1 expected"):
        mp.scalar({"ch": [[1.0], [2.0]]}, "ch")


def test_columns_missing_and_garbled(tmp_path):
    with pytest.raises(mp.MeasureError, match="no such file"):
        mp.read_columns(tmp_path / "absent")
    with pytest.raises(mp.MeasureError):
        mp.read_columns(CASES / "garbled.dat")
    table = mp.read_columns(write_columns(tmp_path / "wave", ["time", "v(hold)"], [0, 1, 2], [3, 4, 5]))
    assert table["hold"].tolist() == [3, 4, 5]


# deck templates

def test_every_deck_has_a_title_and_both_includes():
    for name in mp.DECKS:
        text = mp.write_deck((DECKS / f"{name}.sp").read_text(), "/corner/header.spice", "/corner/cells.spice")
        assert text.splitlines()[0].startswith("medhold_")
        assert ".include /corner/header.spice" in text and ".include /corner/cells.spice" in text
        assert "set num_threads=1" in text
        assert "SIGNOFF_" not in text


def test_template_without_netlist_is_an_error():
    template = "deck title\n.include SIGNOFF_HEADER\n.end\n"
    with pytest.raises(mp.MeasureError, match="SIGNOFF_NETLIST"):
        mp.write_deck(template, "h", "n")
    with pytest.raises(mp.MeasureError, match="title"):
        mp.write_deck("* no title\n.include SIGNOFF_HEADER\n.include SIGNOFF_NETLIST\n", "h", "n")


# measurements

def test_crossing_of_a_ramp_tells_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert mp.crossing(time, value, 0.25, True) == pytest.approx(0.25)
    assert mp.crossing(time, value, 0.25, False) == pytest.approx(1.75)
    assert mp.crossing(time, value, 0.25, True, after=1.0) == pytest.approx(2.25)
    with pytest.raises(mp.MeasureError, match="falling"):
        mp.crossing(time, value, 0.25, False, after=3.8)


def test_step_between_two_sloped_lines():
    time = np.linspace(0, 2e-6, 2001)
    edge = 1.0004e-6
    hold = 0.85 - 1e3 * time + np.where(time > edge, -100e-6 + 1e3 * (time - edge) - 20 * (time - edge), 0.0)
    step = mp.step_between_lines(time, hold, edge, mp.KA_BEFORE, mp.KA_AFTER)
    assert step == pytest.approx(-100e-6, abs=1e-9)
    assert mp.step_between_lines(time, 2 * 0.85 - hold, edge, mp.KA_BEFORE, mp.KA_AFTER) == pytest.approx(100e-6, abs=1e-9)
    with pytest.raises(mp.MeasureError, match="outside the gap"):
        mp.step_between_lines(time, hold, 0.5e-6, mp.KA_BEFORE, mp.KA_AFTER)
    with pytest.raises(mp.MeasureError, match="three points"):
        mp.line_fit(time, hold, 1.0001e-6, 1.0002e-6)


def test_ka_step_from_a_file(tmp_path):
    time = np.linspace(0, 2e-6, 4001)
    ka = np.where(time < 1e-6, 1.8, 0.0)
    hold = 0.85 + np.where(time > 1e-6, 0.25e-3, 0.0)
    write_columns(tmp_path / "ka_step", ["time", "v(hold)", "v(ka)"], time, hold, ka)
    assert mp.ka_parameters(tmp_path, 1.8)["ka_step_v"] == pytest.approx(0.25e-3, rel=1e-6)


def first_order(time, tau, start=200e-9, edge=1e-9, size=10e-3):
    ramp = np.clip((time - start) / edge, 0, 1) * size
    # exact response of a lag to a ramp of length edge
    lagged = np.where(
        time < start,
        0.0,
        np.where(
            time < start + edge,
            size / edge * ((time - start) - tau * (1 - np.exp(-(time - start) / tau))),
            size * (1 - tau / edge * (np.exp(edge / tau) - 1) * np.exp(-(time - start) / tau)),
        ),
    )
    return ramp, lagged


def test_first_order_tau_of_a_lag():
    time = np.linspace(0, 1e-6, 20001)
    stimulus, response = first_order(time, 15e-9)
    assert mp.first_order_tau(time, 0.85 + stimulus, 0.851 + response) == pytest.approx(15e-9, rel=5e-3)
    falling_stimulus, falling_response = first_order(time, 30e-9, size=-10e-3)
    assert mp.first_order_tau(time, falling_stimulus, falling_response) == pytest.approx(30e-9, rel=5e-3)


def test_first_order_tau_refuses_bad_waves():
    time = np.linspace(0, 1e-6, 2001)
    stimulus, response = first_order(time, 15e-9)
    with pytest.raises(mp.MeasureError, match="no step"):
        mp.first_order_tau(time, np.zeros_like(time), response)
    with pytest.raises(mp.MeasureError, match="settled"):
        mp.first_order_tau(time, stimulus, response * (1 + 0.1 * np.sin(2e7 * time)))
    with pytest.raises(mp.MeasureError, match="leads"):
        mp.first_order_tau(time, response, stimulus)


def test_log_inverse_of_a_power_law():
    inputs = np.array([2e-9, 2e-8, 2e-7, 2e-6])
    outputs = 0.1 * inputs * (inputs / 2e-9) ** -0.1
    target = 0.1 * 6e-8 * (6e-8 / 2e-9) ** -0.1
    assert mp.log_inverse(inputs, outputs, target) == pytest.approx(6e-8, rel=1e-9)
    with pytest.raises(mp.MeasureError, match="outside"):
        mp.log_inverse(inputs, outputs, outputs[-1] * 1.01)
    with pytest.raises(mp.MeasureError, match="does not rise"):
        mp.log_inverse(inputs, outputs[::-1], target)
    with pytest.raises(mp.MeasureError, match="positive"):
        mp.log_inverse(inputs, -outputs, target)


def test_largest_in_either_order():
    assert mp.largest([14e-9, 18e-9]) == 18e-9
    assert mp.largest([18e-9, 14e-9]) == 18e-9
    with pytest.raises(mp.MeasureError):
        mp.largest([])


# parameters from results

def mirror_results():
    text = "result rest_kahigh = -2.3e-9\nresult rest_kalow = -0.1e-9\n"
    for current in (2e-9, 1e-8, 2e-8, 1e-7, 1e-6, 1e-5, 4e-5):
        text += f"result mirror = {current} {current / 10 - 2.3e-9}\n"
    return mp.parse_results(text, "mirror")


def test_keepalive_and_mirror_from_hold_currents():
    params, inputs, outputs = mp.mirror_parameters(mirror_results())
    assert params["ik"] == pytest.approx(2.2e-9)
    assert outputs[2] == pytest.approx(2e-9)
    assert inputs[2] == 2e-8


def test_gate_offset_is_taken_at_zero_current():
    results = mirror_results()
    _, inputs, outputs = mp.mirror_parameters(results)
    text = "result sink = 1.15 1.7e-6\n"
    for level in (0.5, 0.6, 0.7, 0.8, 0.9):
        text += f"result rest = {level} {level} 1e-3\nresult gm = {level} 2e-4\n"
    gate, resting = mp.gate_parameters(mp.parse_results(text, "gate"), inputs, outputs, 2e-9, -2.3e-9)
    assert resting == pytest.approx(2e-8, rel=1e-9)
    assert gate["gate_vos_0"] == pytest.approx(1e-3 - 2e-8 / 2e-4)
    assert gate["gate_imax"] == pytest.approx(10 * (1.7e-6 + 2.3e-9), rel=1e-6)
    assert gate["gate_points"] == 5


def test_gate_refuses_negative_transconductance():
    _, inputs, outputs = mp.mirror_parameters(mirror_results())
    text = "result sink = 1.15 1.7e-6\n"
    for level in (0.5, 0.6, 0.7, 0.8, 0.9):
        text += f"result rest = {level} {level} 1e-3\nresult gm = {level} {-2e-4 if level == 0.7 else 2e-4}\n"
    with pytest.raises(mp.MeasureError, match="not positive"):
        mp.gate_parameters(mp.parse_results(text, "gate"), inputs, outputs, 2e-9, -2.3e-9)


def cmp_text():
    return "result low_end = -2.2e-9 1e-6 1.8\nresult high_end = 3e-8 1.8 1e-6\nresult threshold = 20 88 5\n"


def edge(time, at, rising, high=1.8, length=0.5e-9):
    shape = np.clip((time - at) / length, 0, 1)
    return high * (shape if rising else 1 - shape)


def write_cmp_waves(directory, rise_at=670e-9, stop_at=450e-9, rise_before=False):
    time = np.linspace(0, 1.5e-6, 3001)
    wave = edge(time, 200e-9, True, high=1.0, length=1e-9)
    rise = edge(time, rise_at, True)
    if rise_before:
        rise = np.where(time < 300e-9, 1.8, rise)
    write_columns(directory / "cmp_rise", ["time", "v(wave)", "v(rise)"], time, wave, rise)
    write_columns(directory / "cmp_stop", ["time", "v(wave)", "v(stop)"], time, wave, edge(time, stop_at, True))


def test_comparator_thresholds_and_delays(tmp_path):
    write_cmp_waves(tmp_path)
    params, rest = mp.cmp_parameters(mp.parse_results(cmp_text(), "cmp"), tmp_path, 1.8)
    assert params["cmp_rise_a"] == pytest.approx(88e-9)
    assert params["cmp_stop_a"] == pytest.approx(5e-9)
    assert params["cmp_rise_delay"] == pytest.approx(670.25e-9 - 200.5e-9)
    assert params["cmp_stop_delay"] == pytest.approx(450.25e-9 - 200.5e-9)
    assert rest == pytest.approx(20e-9)


def test_comparator_high_before_the_step_is_an_error(tmp_path):
    write_cmp_waves(tmp_path, rise_before=True)
    with pytest.raises(mp.MeasureError, match="before its input"):
        mp.cmp_parameters(mp.parse_results(cmp_text(), "cmp"), tmp_path, 1.8)


def test_comparator_search_must_bracket_the_thresholds(tmp_path):
    write_cmp_waves(tmp_path)
    swapped = cmp_text().replace("high_end = 3e-8 1.8 1e-6", "high_end = 3e-8 1e-6 1.8")
    with pytest.raises(mp.MeasureError, match="bracket"):
        mp.cmp_parameters(mp.parse_results(swapped, "cmp"), tmp_path, 1.8)


def test_delay_takes_the_named_edges():
    time = np.linspace(0, 100e-9, 1001)
    cause = np.where(time < 60e-9, edge(time, 20e-9, True), edge(time, 60e-9, False))
    effect = np.where(time < 50e-9, edge(time, 25e-9, False), edge(time, 70e-9, True))
    assert mp.delay(time, cause, 0.9, True, effect, 0.9, False) == pytest.approx(5e-9)
    assert mp.delay(time, cause, 0.9, False, effect, 0.9, True) == pytest.approx(10e-9)
    with pytest.raises(mp.MeasureError, match="before its input"):
        mp.delay(time, cause, 0.9, True, effect, 0.9, True)


def test_latch_delay_from_stop_to_ka(tmp_path):
    time = np.linspace(0, 250e-9, 2501)
    stop = edge(time, 150e-9, True)
    pk = edge(time, 150.3e-9, True)
    ka = edge(time, 150.45e-9, False)
    write_columns(tmp_path / "latch_set", ["time", "v(stop)", "v(ka)", "v(pk)"], time, stop, ka, pk)
    assert mp.latch_parameters(tmp_path, 1.8)["latch_delay"] == pytest.approx(0.45e-9, rel=1e-6)
    write_columns(tmp_path / "latch_set", ["time", "v(stop)", "v(ka)", "v(pk)"], time, stop, ka, 0 * pk)
    with pytest.raises(mp.MeasureError, match="rising crossing"):
        mp.latch_parameters(tmp_path, 1.8)


def test_buffer_takes_the_slowest_step(tmp_path):
    time = np.linspace(0, 1e-6, 20001)
    text = ""
    for index, (level, tau) in enumerate(((0.5, 12e-9), (0.85, 20e-9), (1.2, 16e-9))):
        stimulus, response = first_order(time, tau)
        write_columns(tmp_path / f"buf_step_{level:g}", ["time", "v(in)", "v(out)"], time, level + stimulus, level + 1e-3 + response)
        text += f"result step = {level}\n"
    for level in (0.5, 0.6, 0.7, 0.8, 0.9):
        text += f"result offset = {level} {level} {level + 1e-3}\n"
    params = mp.buf_parameters(mp.parse_results(text, "buf"), tmp_path)
    assert params["buf_tau"] == pytest.approx(20e-9, rel=5e-3)
    assert params["buf_vos_0"] == pytest.approx(1e-3)
    (tmp_path / "buf_step_0.85").unlink()
    with pytest.raises(mp.MeasureError, match="no such file"):
        mp.buf_parameters(mp.parse_results(text, "buf"), tmp_path)


def good_parameters():
    params = {"vdd": 1.8, "gate_points": 5}
    for index in range(5):
        params.update({f"gate_vin_{index}": 0.5 + 0.1 * index, f"gate_gm_{index}": 2e-4, f"gate_vos_{index}": 1e-3})
    params["gate_imax"] = 18e-6
    params["mirror_points"] = 6
    for index, current in enumerate((2e-9, 1e-8, 1e-7, 1e-6, 1e-5, 2e-5)):
        params.update({f"mirror_in_{index}": current, f"mirror_out_{index}": current / 9})
    params.update({"ik": 2.3e-9, "ch": 2.06e-12, "leak_points": 4})
    for index in range(4):
        params.update({f"leak_v_{index}": 0.5 + 0.2 * index, f"leak_a_{index}": -1e-13})
    params["buf_points"] = 5
    for index in range(5):
        params.update({f"buf_vin_{index}": 0.5 + 0.1 * index, f"buf_vos_{index}": 1e-3})
    params.update(
        {
            "buf_tau": 15e-9,
            "cmp_rise_a": 89e-9,
            "cmp_rise_delay": 470e-9,
            "cmp_stop_a": 5.7e-9,
            "cmp_stop_delay": 246e-9,
            "latch_delay": 0.45e-9,
            "ka_step_v": -0.1e-3,
        }
    )
    return params


def test_sane_parameters_pass():
    assert mp.check_names(good_parameters()) == []
    assert mp.check_ranges(good_parameters()) == []


def test_missing_and_unknown_names_fail():
    params = good_parameters()
    del params["latch_delay"], params["buf_vos_4"]
    params["gate_gm_5"] = 2e-4
    failures = mp.check_names(params)
    assert "latch_delay is missing" in failures
    assert "buf_vos_4 is missing" in failures
    assert "gate_gm_5 is not a parameter of the model" in failures
    params = good_parameters()
    params["leak_points"] = 3
    assert any("leak_points = 3" in failure for failure in mp.check_names(params))


@pytest.mark.parametrize(
    "name, value, message",
    [
        ("gate_gm_2", -2e-4, "gate_gm_2"),
        ("ch", 4.12e-12, "ch"),
        ("buf_tau", math.nan, "buf_tau"),
        ("gate_vin_3", 0.5, "gate_vin does not rise"),
        ("mirror_out_5", 2e-5, "mirror ratio"),
        ("cmp_stop_a", 2e-6, "cmp_stop_a"),
    ],
)
def test_insane_parameters_fail(name, value, message):
    params = good_parameters()
    params[name] = value
    assert any(message in failure for failure in mp.check_ranges(params))


def test_rise_must_lie_above_stop():
    params = good_parameters()
    params["cmp_rise_a"], params["cmp_stop_a"] = 30e-9, 40e-9
    assert "cmp_rise_a is not above cmp_stop_a" in mp.check_ranges(params)


def test_resting_currents_must_agree_in_either_order():
    assert mp.check_rest(20.7e-9, 20.6e-9) == []
    assert mp.check_rest(20e-9, 23e-9) != []
    assert mp.check_rest(23e-9, 20e-9) != []


def test_parameter_file_format(tmp_path):
    path = tmp_path / "medhold_model.params"
    mp.write_parameters(path, {"vdd": 1.8, "gate_points": 8, "ik": 2.29e-9}, "corner tt")
    assert path.read_text().splitlines() == ["# corner tt", "vdd 1.800000e+00", "gate_points 8", "ik 2.290000e-09"]


def test_without_the_environment_the_run_fails(monkeypatch, tmp_path, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    (tmp_path / "out").write_text("vdd 1.8\n")
    assert mp.main(["model_params.py", str(tmp_path / "out")]) == 1
    assert "not set" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_leakage_table_keeps_its_sign():
    text = "result ch = 2.06e-12\n"
    for level, current in ((0.5, 2e-14), (0.7, -1e-14), (0.9, -5e-14), (1.2, -1.7e-13)):
        text += f"result leak = {level} {current} 1.8\n"
    params = mp.hold_parameters(mp.parse_results(text, "hold"), 1.8)
    assert params["leak_a_0"] == 2e-14 and params["leak_a_3"] == -1.7e-13
    assert params["ch"] == 2.06e-12 and params["leak_points"] == 4
    with pytest.raises(mp.MeasureError, match="not pulled to vdd"):
        mp.hold_parameters(mp.parse_results(text.replace("-5e-14 1.8", "-5e-14 1.2"), "hold"), 1.8)
    with pytest.raises(mp.MeasureError, match="fewer than four"):
        mp.hold_parameters(mp.parse_results(text.rsplit("result leak", 1)[0], "hold"), 1.8)
