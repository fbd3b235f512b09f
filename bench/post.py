"""Held values, pedestals and linearity from a channel transient, and the latch's decisions.

A deck writes its waveforms with wrdata (wr_singlescale, wr_vecnames) to
BENCH.dat in its run folder and echoes one line 'pulse START AMPLITUDE HELD'
for each shaper pulse, HELD being 1 where the sequencer must hold that pulse
and 0 where it must not. The arm-stop deck echoes 'wander START END' instead,
and its edges are counted over that span. This script reads both and prints figures.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

PEAKING_TIME = 2e-6
HOLD_LATE = 3e-6
HOLD_EARLY = 0.5e-6
SAMPLE_START = 0.5e-6
SAMPLE_END = 1.5e-6
MC_LIMIT_MV = 15.0
# half of the lowest supply: a fixed level, so that a glitch during the supply ramp is not
# taken for a hold in a run that holds nothing
HOLD_LEVEL = 0.81
ARMSTOP_EDGES = 20


class MeasureError(Exception):
    pass


class HoldMismatch(MeasureError):
    """The holds are not the ones the stimulus calls for."""


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows and header differ in length")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: non-finite values or time running back")
    return dict(zip(names, rows.T))


def read_pulses(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    pulses = []
    for line in path.read_text().splitlines():
        if not line.startswith("pulse"):
            continue
        words = line.split()
        try:
            start, amplitude, held = float(words[1]), float(words[2]), int(words[3])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: unreadable pulse line '{line}'") from None
        if len(words) != 4 or held not in (0, 1) or not start > 0 or not amplitude > 0:
            raise MeasureError(f"{path}: unreadable pulse line '{line}'")
        pulses.append((start, amplitude, held))
    if not pulses:
        raise MeasureError(f"{path}: no pulse lines")
    return sorted(pulses)


def crossings(time, value, level, rising=True):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def high_intervals(time, value, level):
    rises = list(crossings(time, value, level, True))
    falls = list(crossings(time, value, level, False))
    if value[0] > level:
        rises.insert(0, time[0])
    intervals = []
    for rise in rises:
        fall = next((fall for fall in falls if fall > rise), time[-1])
        intervals.append((rise, fall))
    return intervals


def at(time, value, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the run")
    return float(np.interp(instant, time, value))


def window(time, value, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time > start) & (time < end)
    span = np.concatenate(([start], time[inside], [end]))
    return span, np.interp(span, time, value)


def window_max(time, value, start, end):
    return float(np.max(window(time, value, start, end)[1]))


def window_mean(time, value, start, end):
    span, values = window(time, value, start, end)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(span)) / (end - start))


def worst(values):
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values, key=abs)


def endpoint_inl(amplitudes, outputs):
    """Deviation of each output from the line through the smallest and largest amplitude's, in the given order."""
    x, y = np.asarray(amplitudes, float), np.asarray(outputs, float)
    low, high = int(np.argmin(x)), int(np.argmax(x))
    if len(x) < 3 or x.shape != y.shape or x[high] <= x[low]:
        raise MeasureError("an endpoint fit needs three or more distinct amplitudes")
    slope = (y[high] - y[low]) / (x[high] - x[low])
    return (y - (y[low] + slope * (x - x[low]))).tolist()


def events(table, pulses):
    """One record for each pulse that must be held, or MeasureError with what went wrong."""
    time, vin, vout, hold = table["time"], table["vin"], table["vout"], table["hold"]
    holds = high_intervals(time, hold, HOLD_LEVEL)
    wanted = [pulse for pulse in pulses if pulse[2]]
    found, problems = [], []
    for rise, fall in holds:
        owners = [pulse for pulse in wanted if pulse[0] + PEAKING_TIME - HOLD_EARLY <= rise <= pulse[0] + PEAKING_TIME + HOLD_LATE]
        if len(owners) != 1:
            problems.append(f"a hold at {rise * 1e6:.2f} us belongs to no pulse that must be held")
            continue
        start, amplitude, _ = owners[0]
        if fall < rise + SAMPLE_END:
            problems.append(f"the hold at {rise * 1e6:.2f} us ends before its sample")
            continue
        peak = window_max(time, vin, start, rise)
        held = window_mean(time, vout, rise + SAMPLE_START, rise + SAMPLE_END)
        found.append({"start": start, "nominal": amplitude, "rise": rise, "peak": peak,
                      "baseline": at(time, vin, start), "held": held, "pedestal": held - peak})
    for start, amplitude, _ in wanted:
        count = sum(record["start"] == start for record in found)
        if count != 1:
            problems.append(f"the {amplitude * 1e3:g} mV pulse at {start * 1e6:g} us gave {count} holds")
    if problems:
        raise HoldMismatch("; ".join(problems))
    return found


def label(amplitude):
    return f"{round(amplitude * 1e3):03d}"


def report_func(table, pulses):
    records = events(table, pulses)
    for number, record in enumerate(records, 1):
        print(f"peak_mv_{number} = {record['peak'] * 1e3:.4f}")
        print(f"held_mv_{number} = {record['held'] * 1e3:.4f}")
        print(f"err_mv_{number} = {record['pedestal'] * 1e3:.4f}")
    print(f"held_err_mv = {worst([record['pedestal'] for record in records]) * 1e3:.4f}")


def report_sweep(table, pulses):
    records = events(table, pulses)
    for record in records:
        print(f"ped_mv_{label(record['nominal'])} = {record['pedestal'] * 1e3:.4f}")
    inl = endpoint_inl([r["peak"] - r["baseline"] for r in records], [r["held"] - r["baseline"] for r in records])
    for record, deviation in zip(records, inl):
        print(f"inl_mv_{label(record['nominal'])} = {deviation * 1e3:.4f}")
    print(f"ped_worst_mv = {worst([record['pedestal'] for record in records]) * 1e3:.4f}")
    print(f"inl_worst_mv = {worst(inl) * 1e3:.4f}")


def report_mc(table, pulses):
    # a sample that holds the wrong thing has failed, which is a figure of 0, not a broken run
    try:
        records = events(table, pulses)
    except HoldMismatch as error:
        print(f"mc: {error}")
        print("ped_ok = 0")
        return
    pedestal = records[0]["pedestal"] * 1e3
    print(f"ped_mv = {pedestal:.4f}")
    print(f"ped_ok = {int(abs(pedestal) <= MC_LIMIT_MV)}")


def read_window(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.startswith("wander")]
    if len(lines) != 1:
        raise MeasureError(f"{path}: {len(lines)} wander lines, not one")
    try:
        start, end = float(lines[0][1]), float(lines[0][2])
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: unreadable wander line '{' '.join(lines[0])}'") from None
    if len(lines[0]) != 3 or not 0 < start < end:
        raise MeasureError(f"{path}: unreadable wander line '{' '.join(lines[0])}'")
    return start, end


def rising_edges(table, name, start, end):
    edges = crossings(table["time"], table[name], HOLD_LEVEL, True)
    return int(np.count_nonzero((edges > start) & (edges < end)))


def report_armstop(table, span):
    start, end = span
    # how near the arm latch came to flipping, for the convergence check; also refuses a span outside the run
    arm_peak = window_max(table["time"], table["xdut.xlatch.arm"], start, end)
    counts = {name: rising_edges(table, column, start, end) for name, column in
              (("stop_edges", "stop"), ("rise_edges", "xdut.rise"), ("arm_sets", "xdut.xlatch.arm"),
               ("pk_sets", "pk"), ("holds", "hold"), ("resets", "reset"))}
    # the wander must give the edges that it is there for, and nothing else may act
    if counts["stop_edges"] < ARMSTOP_EDGES:
        raise MeasureError(f"the wander raised stop {counts['stop_edges']} times, fewer than {ARMSTOP_EDGES}")
    if counts["rise_edges"]:
        raise MeasureError(f"the wander raised rise {counts['rise_edges']} times, so stop is not alone")
    if counts["resets"]:
        raise MeasureError("the sequencer left TRACK during the wander")
    for name, count in counts.items():
        print(f"{name} = {count}")
    print(f"false_sets = {counts['arm_sets'] + counts['holds']}")
    print(f"arm_peak_mv = {arm_peak * 1e3:.4f}")


# each bench's columns, what its log must give and its report
CHANNEL = ("vin", "vout", "hold")
REPORTS = {
    "func": (CHANNEL, read_pulses, report_func),
    "sweep": (CHANNEL, read_pulses, report_sweep),
    "mc": (CHANNEL, read_pulses, report_mc),
    "armstop": (("stop", "xdut.rise", "xdut.xlatch.arm", "pk", "hold", "reset"), read_window, report_armstop),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in REPORTS:
        print(f"usage: post.py {{{','.join(REPORTS)}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns, read_log, report = REPORTS[bench]
        table = read_table(folder / f"{bench}.dat")
        for name in columns:
            if name not in table:
                raise MeasureError(f"{bench}.dat has no column {name}")
        report(table, read_log(folder / "run.log"))
    except HoldMismatch as error:
        # no figure at all, so the row fails
        print(f"{bench}: {error}")
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
