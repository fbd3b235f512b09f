import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import post  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 10e-9


def shape(time):
    u = np.clip(time / post.PEAKING_TIME, 0, None)
    return np.where(time > 0, u**4 * np.exp(4 - 4 * u), 0.0)


def channel(pulses, pedestals, end=80e-6):
    """A made-up channel: vout follows vin, and holds each peak plus its pedestal for 10 us."""
    time = np.arange(0, end, STEP)
    vin = 0.5 + sum(amplitude * shape(time - start) for start, amplitude, _ in pulses)
    vout, hold = vin.copy(), np.zeros_like(time)
    for (start, amplitude, held), pedestal in zip(pulses, pedestals):
        if held:
            rise = start + post.PEAKING_TIME + 0.3e-6
            inside = (time >= rise) & (time < rise + 10e-6)
            hold[inside] = 1.8
            vout[inside] = 0.5 + amplitude + pedestal
    return {"time": time, "vin": vin, "vout": vout, "hold": hold}


def test_crossings_tell_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert post.crossings(time, value, 0.25, True).tolist() == pytest.approx([0.25, 2.25])
    assert post.crossings(time, value, 0.25, False).tolist() == pytest.approx([1.75])


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10, 11)
    assert post.window_mean(time, 2 * time, 2.5, 7.5) == pytest.approx(10.0)
    with pytest.raises(post.MeasureError):
        post.window_mean(time, time, 5, 11)


def test_worst_keeps_sign_in_either_order():
    assert post.worst([-3.0, 2.0]) == -3.0
    assert post.worst([2.0, -3.0]) == -3.0
    assert post.worst([3.0, -2.0]) == 3.0
    assert post.worst([-2.0, 3.0]) == 3.0


def test_endpoint_inl_of_a_bowed_line():
    x = np.array([0.01, 0.35, 0.7])
    y = 1.5 * x + 0.004 * np.sin(np.pi * (x - 0.01) / 0.69)
    deviation = post.endpoint_inl(x.tolist(), y.tolist())
    assert deviation == pytest.approx([0.0, 0.004 * math.sin(np.pi * 0.34 / 0.69), 0.0], abs=1e-12)
    backwards = post.endpoint_inl(x[::-1].tolist(), y[::-1].tolist())
    assert backwards == pytest.approx(deviation[::-1], abs=1e-12)


def test_func_pedestals_and_worst():
    pulses = [(10e-6, 0.3, 1), (40e-6, 0.03, 1)]
    records = post.events(channel(pulses, [2e-3, -5e-3]), pulses)
    assert [r["pedestal"] for r in records] == pytest.approx([2e-3, -5e-3], abs=2e-5)
    assert [r["peak"] - r["baseline"] for r in records] == pytest.approx([0.3, 0.03], abs=1e-5)
    swapped = post.events(channel(pulses, [5e-3, -2e-3]), pulses)
    assert post.worst([r["pedestal"] for r in swapped]) == pytest.approx(5e-3, abs=2e-5)


def test_missing_and_extra_holds_are_refused():
    pulses = [(10e-6, 0.3, 1), (40e-6, 0.03, 1)]
    table = channel(pulses, [0, 0])
    with pytest.raises(post.HoldMismatch):
        post.events(table, [(10e-6, 0.3, 1), (40e-6, 0.03, 1), (60e-6, 0.1, 1)])
    with pytest.raises(post.HoldMismatch):
        post.events(table, [(10e-6, 0.3, 1), (40e-6, 0.03, 0)])


def test_sweep_report(capsys):
    pulses = [(10e-6, 0.01, 1), (30e-6, 0.3, 1), (50e-6, 0.7, 1)]
    table = channel(pulses, [1e-3, 3e-3, 1e-3])
    post.report_sweep(table, pulses)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["ped_worst_mv"]) == pytest.approx(3.0, abs=0.03)
    assert float(figures["inl_worst_mv"]) == pytest.approx(2.0, abs=0.03)
    assert float(figures["ped_mv_010"]) == pytest.approx(1.0, abs=0.03)


def test_mc_sample_with_a_wrong_hold_scores_zero(capsys):
    pulses = [(10e-6, 0.3, 1)]
    table = channel([(10e-6, 0.3, 1)], [20e-3])
    post.report_mc(table, pulses)
    out = capsys.readouterr().out
    assert "ped_ok = 0" in out and "ped_mv = 20.0" in out
    post.report_mc(channel([(10e-6, 0.3, 0)], [0]), pulses)
    assert capsys.readouterr().out.splitlines()[-1] == "ped_ok = 0"


def test_ramp_glitch_is_no_hold(capsys):
    pulses = [(10e-6, 0.01, 1)]
    table = channel(pulses, [0.0])
    table["hold"][:] = 0.0
    table["hold"][(table["time"] > 0.1e-6) & (table["time"] < 0.3e-6)] = 0.22
    post.report_mc(table, pulses)
    out = capsys.readouterr().out
    assert "gave 0 holds" in out and "belongs to no pulse" not in out
    assert "ped_ok = 0" in out


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(post.MeasureError):
        post.read_table(CASES / "garbled.dat")
    with pytest.raises(post.MeasureError):
        post.read_table(tmp_path / "absent.dat")
    with pytest.raises(post.MeasureError):
        post.read_pulses(CASES / "short_pulse_line.log")
    (tmp_path / "run.log").write_text("no pulses here\n")
    with pytest.raises(post.MeasureError):
        post.read_pulses(tmp_path / "run.log")


def test_command_line(tmp_path, monkeypatch, capsys):
    pulses = [(10e-6, 0.3, 1), (40e-6, 0.03, 1)]
    table = channel(pulses, [2e-3, -1e-3])
    rows = np.column_stack([table[name] for name in ("time", "vin", "vout", "hold")])
    text = " time v(vin) v(vout) v(hold)\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows)
    (tmp_path / "func.dat").write_text(text + "\n")
    (tmp_path / "run.log").write_text("".join(f"pulse {s:g} {a:g} {h}\n" for s, a, h in pulses))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "func"]) == 0
    assert "held_err_mv = 2.0" in capsys.readouterr().out
    (tmp_path / "func.dat").write_text(" time v(vin) v(vout)\n 0 0.5 0.5\n 1e-9 0.5 0.5\n")
    assert post.main(["post.py", "func"]) == 1


def latch_run(arm_pulses=(), hold_pulses=(), stops=25, rises=(), end=60e-6):
    """Logic levels of an arm-stop run: stop high for 1 us of every 1.75 us from 10 us, and the given pulses."""
    time = np.arange(0, end, STEP)
    table = {"time": time}
    phase = (time - 10e-6) % 1.75e-6
    table["stop"] = np.where((time > 10e-6) & (time < 10e-6 + stops * 1.75e-6) & (phase < 1e-6), 1.8, 0.0)
    for name, pulses in (("xdut.rise", rises), ("xdut.xlatch.arm", arm_pulses), ("pk", ()),
                         ("hold", hold_pulses), ("reset", ())):
        table[name] = np.zeros_like(time)
        for start, stop in pulses:
            table[name][(time >= start) & (time < stop)] = 1.8
    return table


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_armstop_counts_rising_edges_inside_the_wander(capsys):
    # the first arm pulse starts before the wander, so only its falling edge lies inside
    table = latch_run(arm_pulses=[(8e-6, 12e-6), (20e-6, 20.5e-6), (30e-6, 31e-6)], hold_pulses=[(40e-6, 50e-6)])
    post.report_armstop(table, (10e-6, 55e-6))
    figures = figures_of(capsys.readouterr().out)
    assert figures["stop_edges"] == 25
    assert figures["arm_sets"] == 2
    assert figures["holds"] == 1
    assert figures["false_sets"] == 3
    assert figures["arm_peak_mv"] == pytest.approx(1800.0)
    quiet = latch_run()
    quiet["xdut.xlatch.arm"] += np.where(quiet["time"] > 30e-6, 0.002, 0.3)
    post.report_armstop(quiet, (10e-6, 55e-6))
    figures = figures_of(capsys.readouterr().out)
    assert figures["false_sets"] == 0
    assert figures["arm_peak_mv"] == pytest.approx(300.0, rel=1e-3)


def test_armstop_glitch_above_half_supply_counts():
    table = latch_run()
    table["xdut.xlatch.arm"][(table["time"] > 20e-6) & (table["time"] < 20.05e-6)] = 1.17
    table["xdut.xlatch.arm"][(table["time"] > 30e-6) & (table["time"] < 30.05e-6)] = 0.5
    assert post.rising_edges(table, "xdut.xlatch.arm", 10e-6, 55e-6) == 1


def test_armstop_refuses_a_wander_that_does_not_test_stop_alone():
    with pytest.raises(post.MeasureError, match="fewer than"):
        post.report_armstop(latch_run(stops=5), (10e-6, 55e-6))
    with pytest.raises(post.MeasureError, match="rise"):
        post.report_armstop(latch_run(rises=[(20e-6, 21e-6)]), (10e-6, 55e-6))
    table = latch_run()
    table["reset"][table["time"] > 40e-6] = 1.8
    with pytest.raises(post.MeasureError, match="TRACK"):
        post.report_armstop(table, (10e-6, 55e-6))
    with pytest.raises(post.MeasureError, match="outside"):
        post.report_armstop(latch_run(), (10e-6, 70e-6))


def test_armstop_log_and_columns(tmp_path, monkeypatch, capsys):
    table = latch_run(arm_pulses=[(20e-6, 21e-6)])
    names = ("time", "stop", "xdut.rise", "xdut.xlatch.arm", "pk", "hold", "reset")
    rows = np.column_stack([table[name] for name in names])
    header = " time" + "".join(f" v({name})" for name in names[1:])
    (tmp_path / "armstop.dat").write_text(header + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    (tmp_path / "run.log").write_text("wander 10e-6 55e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "armstop"]) == 0
    assert "false_sets = 1" in capsys.readouterr().out
    for log in ("", "wander 10e-6\n", "wander 10e-6 55e-6\nwander 10e-6 55e-6\n", "wander 55e-6 10e-6\n", "wander a b\n"):
        (tmp_path / "run.log").write_text(log)
        assert post.main(["post.py", "armstop"]) == 1
    (tmp_path / "run.log").write_text("wander 10e-6 55e-6\n")
    (tmp_path / "armstop.dat").write_text(" time v(stop)\n 0 0\n 1e-9 0\n 2e-9 0\n")
    assert post.main(["post.py", "armstop"]) == 1
