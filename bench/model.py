"""The model bench: block runs, the model and the transistors on one pulse.

Run by signoff as a command bench, from the project's root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set. The block runs write the model's
parameter file, the model and then the transistor channel take the same 300 mV pulse
with the same sequencer, and both held values are measured as the func bench measures
them. The other commands run the model alone on longer records.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise_pwl  # noqa: E402
import post  # noqa: E402
import rice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/medhold_model.sv", "rtl/medhold_seq.sv", "bench/model/channel_model.sv"]
COSIM = ROOT / "build/seq/medhold_seq_cosim.vvp"
STANDARD_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]

PULSE_START = 10e-6
PULSE_AMPLITUDE = 0.3
RECORD_END_US = 16.0

# 70 amplitudes, one pulse every 25 us so that each finds the channel tracking
LINEARITY_AMPLITUDES = [0.01 * n for n in range(1, 71)]
LINEARITY_FIRST = 10e-6
LINEARITY_SPACING = 25e-6

# a spectrum of two lines on a flat continuum, arriving at random at 30 kHz
SPECTRUM_RATE = 30e3
SPECTRUM_LENGTH = 4e-3
SPECTRUM_LINES = [(0.45, 0.5), (0.12, 0.2)]
SPECTRUM_CONTINUUM = (0.02, 0.3)
SPECTRUM_NOISE_RMS = 0.3e-3
SPECTRUM_SEED = 7


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run(command, folder, log, cwd=None):
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=cwd or folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (folder / log).read_text().splitlines()[-15:]
        raise BenchError(f"{' '.join(map(str, command))} failed ({result.returncode}):\n" + "\n".join(tail))


# parameters

def read_parameters(path):
    values = {}
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no parameter file")
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            value = float(words[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path}: unreadable line '{line}'") from None
        if len(words) != 2 or not math.isfinite(value) or words[0] in values:
            raise BenchError(f"{path}: unreadable line '{line}'")
        values[words[0]] = value
    if not values:
        raise BenchError(f"{path}: no parameters")
    return values


def characterise(folder):
    path = folder / "medhold_model.params"
    run([sys.executable, str(ROOT / "bench/model_params.py"), str(path)], folder, "blocks.log", cwd=ROOT)
    return path, read_parameters(path)


# model

def compile_model(folder):
    target = folder / "channel_model.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "channel_model", "-o", str(target)]
        + [str(ROOT / source) for source in MODEL_SOURCES], folder, "iverilog.log")
    return target


def write_pulses(path, pulses):
    with open(path, "w") as output:
        for start, amplitude in pulses:
            output.write(f"{start:.9e} {amplitude:.9e}\n")


def run_model(folder, parameters, pulses, end_us, vdd, record="model.dat", noise=None, record_step_ns=10):
    program = compile_model(folder)
    write_pulses(folder / "model_pulses.txt", pulses)
    command = ["vvp", "-n", str(program), f"+medhold_params={parameters}", "+pulses=model_pulses.txt",
               f"+end_us={end_us}", f"+vdd={vdd}", f"+record={record}", f"+record_step_ns={record_step_ns}"]
    if noise is not None:
        command.append(f"+noise={noise}")
    run(command, folder, "model.log")
    if "channel_model:" not in (folder / "model.log").read_text():
        raise BenchError("the model run did not reach its end")
    return post.read_table(folder / record)


# transistors

def standard_cells(path):
    library = Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise BenchError(f"{library}: no standard-cell netlist")
    text = library.read_text()
    blocks = []
    for name in STANDARD_CELLS:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not found:
            raise BenchError(f"{library}: no subcircuit {name}")
        blocks.append(found.group(0))
    path.write_text("\n\n".join(blocks) + "\n")


def shaper_expression(pulses):
    return " + ".join(f"{amplitude:g}*crrc4(time-{start:g})" for start, amplitude in pulses)


def deck(folder, name, tokens):
    """A deck of bench/model/ in the run folder, with the corner's header and netlist."""
    standard_cells(folder / "stdcells.spice")
    text = (ROOT / "bench/model" / name).read_text()
    for token, value in (("@header@", environment("SIGNOFF_HEADER")),
                         ("@netlist@", environment("SIGNOFF_NETLIST")),
                         ("@stdcells@", str(folder / "stdcells.spice")),
                         ("bench/stimulus.inc", str(folder / "stimulus.inc")),
                         ("cells/medhold.spice", str(ROOT / "cells/medhold.spice"))) + tuple(tokens):
        text = text.replace(token, value)
    if "@" in text:
        raise BenchError(f"bench/model/{name}: a token is left in the deck")
    (folder / name).write_text(text)
    run(["ngspice", "-b", name], folder, name.replace(".sp", ".log"))
    log = (folder / name.replace(".sp", ".log")).read_text()
    if re.search(r"^(Error|.*\bfatal\b)", log, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice reported an error in bench/model/{name}")


def run_channel(folder, pulses, end_us):
    if not COSIM.is_file():
        raise BenchError(f"{COSIM}: not built (make seq)")
    shutil.copy(COSIM, folder / "medhold_seq_cosim.vvp")
    stimulus = (ROOT / "bench/stimulus.inc").read_text()
    if "$ROOT/build/seq/medhold_seq_cosim.vvp" not in stimulus:
        raise BenchError("bench/stimulus.inc no longer names the sequencer's cosimulation")
    (folder / "stimulus.inc").write_text(stimulus.replace("$ROOT/build/seq/medhold_seq_cosim.vvp",
                                                          "./medhold_seq_cosim.vvp"))
    deck(folder, "channel.sp", (("@shaper@", shaper_expression(pulses)), ("@end@", f"{end_us}u")))
    return post.read_table(folder / "channel.dat")


# figures

def held(table, pulses):
    records = post.events(table, [(start, amplitude, 1) for start, amplitude in pulses])
    return records


def mirror_output(parameters, current):
    """M2's current for a current drawn from x, on log scales between the table's points."""
    try:
        points = int(parameters["mirror_points"])
        table = [(parameters[f"mirror_in_{n}"], parameters[f"mirror_out_{n}"]) for n in range(points)]
    except KeyError as error:
        raise BenchError(f"no parameter {error}") from None
    inputs, outputs = (np.array(column) for column in zip(*table))
    if points < 2 or np.any(inputs <= 0) or np.any(outputs <= 0) or np.any(np.diff(inputs) <= 0):
        raise BenchError("the mirror table needs two or more positive, rising points")
    if current <= inputs[0]:
        return current * outputs[0] / inputs[0]
    if current >= inputs[-1]:
        return current * outputs[-1] / inputs[-1]
    return float(np.exp(np.interp(np.log(current), np.log(inputs), np.log(outputs))))


def slopes(parameters):
    """The hold node's slope, up and down, at which the comparator's rise and stop switch."""
    try:
        ik, ch = parameters["ik"], parameters["ch"]
        rise, stop = parameters["cmp_rise_a"], parameters["cmp_stop_a"]
    except KeyError as error:
        raise BenchError(f"no parameter {error}") from None
    if not ch > 0:
        raise BenchError("ch must be positive")
    return (mirror_output(parameters, rise) - ik) / ch, (ik - mirror_output(parameters, stop)) / ch


def agreement(folder):
    vdd = float(environment("SIGNOFF_VDD"))
    path, parameters = characterise(folder)
    for name, value in parameters.items():
        print(f"parameter {name} {value:.6g}")
    arm, stop = slopes(parameters)
    print(f"arm_slope_mv_us = {arm * 1e-3:.4f}")
    print(f"stop_slope_mv_us = {stop * 1e-3:.4f}")

    # a run that holds the wrong thing gives no held value, so the row fails on a missing figure
    pulses = [(PULSE_START, PULSE_AMPLITUDE)]
    try:
        model = held(run_model(folder, path, pulses, RECORD_END_US, vdd), pulses)[0]
        channel = held(run_channel(folder, pulses, RECORD_END_US), pulses)[0]
    except post.HoldMismatch as error:
        print(f"model: {error}")
        return

    print(f"model_peak_mv = {model['peak'] * 1e3:.4f}")
    print(f"channel_peak_mv = {channel['peak'] * 1e3:.4f}")
    print(f"model_held_mv = {model['held'] * 1e3:.4f}")
    print(f"channel_held_mv = {channel['held'] * 1e3:.4f}")
    print(f"model_ped_mv = {model['pedestal'] * 1e3:.4f}")
    print(f"channel_ped_mv = {channel['pedestal'] * 1e3:.4f}")
    print(f"held_diff_mv = {(model['held'] - channel['held']) * 1e3:.4f}")


def linearity(folder):
    vdd = float(environment("SIGNOFF_VDD"))
    path, _ = characterise(folder)
    pulses = [(LINEARITY_FIRST + n * LINEARITY_SPACING, amplitude) for n, amplitude in enumerate(LINEARITY_AMPLITUDES)]
    end_us = (pulses[-1][0] + LINEARITY_SPACING) * 1e6
    records = held(run_model(folder, path, pulses, end_us, vdd), pulses)
    inl = post.endpoint_inl([r["peak"] - r["baseline"] for r in records], [r["held"] - r["baseline"] for r in records])
    with open(folder / "linearity.csv", "w") as output:
        output.write("amplitude_mv,pedestal_mv,inl_mv\n")
        for record, deviation in zip(records, inl):
            output.write(f"{record['nominal'] * 1e3:.1f},{record['pedestal'] * 1e3:.4f},{deviation * 1e3:.4f}\n")
    print(f"amplitudes = {len(records)}")
    print(f"ped_worst_mv = {post.worst([r['pedestal'] for r in records]) * 1e3:.4f}")
    print(f"ped_min_mv = {min(r['pedestal'] for r in records) * 1e3:.4f}")
    print(f"ped_max_mv = {max(r['pedestal'] for r in records) * 1e3:.4f}")
    print(f"inl_worst_mv = {post.worst(inl) * 1e3:.4f}")


def spectrum_pulses(seed):
    generator = np.random.default_rng(seed)
    pulses, start = [], LINEARITY_FIRST
    while True:
        start += generator.exponential(1 / SPECTRUM_RATE)
        if start > SPECTRUM_LENGTH:
            return pulses
        draw = generator.random()
        amplitude = generator.uniform(*SPECTRUM_CONTINUUM)
        for line, share in SPECTRUM_LINES:
            if draw < share:
                amplitude = line
                break
            draw -= share
        pulses.append((start, amplitude))


def spectrum_holds(table, pulses):
    """Each hold with its held amplitude and the pulses that may own it."""
    time, vout, hold = table["time"], table["vout"], table["hold"]
    holds = []
    for rise, fall in post.high_intervals(time, hold, post.HOLD_LEVEL):
        if fall < rise + post.SAMPLE_END:
            continue
        held = post.window_mean(time, vout, rise + post.SAMPLE_START, rise + post.SAMPLE_END)
        owners = [(start, amplitude) for start, amplitude in pulses
                  if rise - post.PEAKING_TIME - post.HOLD_LATE <= start <= rise - post.PEAKING_TIME + post.HOLD_EARLY]
        holds.append({"rise": rise, "amplitude": held - 0.5, "owners": owners})
    return holds


def spectrum(folder):
    vdd = float(environment("SIGNOFF_VDD"))
    path, _ = characterise(folder)
    pulses = spectrum_pulses(SPECTRUM_SEED)
    step = 20e-9
    time, noise = noise_pwl.shaped_noise(SPECTRUM_SEED, SPECTRUM_NOISE_RMS, post.PEAKING_TIME, step,
                                         SPECTRUM_LENGTH + 40e-6)
    np.savetxt(folder / "spectrum_noise.pwl", np.column_stack((time, noise)), fmt="%.9e")
    end_us = (SPECTRUM_LENGTH + 30e-6) * 1e6
    table = run_model(folder, path, pulses, end_us, vdd, noise="spectrum_noise.pwl", record_step_ns=20)
    holds = spectrum_holds(table, pulses)
    if not holds:
        raise BenchError("the spectrum run held nothing")

    with open(folder / "spectrum.csv", "w") as output:
        output.write("rise_us,held_mv,owners,owner_mv\n")
        for record in holds:
            owner = record["owners"][0][1] * 1e3 if len(record["owners"]) == 1 else float("nan")
            output.write(f"{record['rise'] * 1e6:.3f},{record['amplitude'] * 1e3:.4f},{len(record['owners'])},{owner:.4f}\n")

    lone = [record for record in holds if len(record["owners"]) == 1]
    errors = np.array([record["amplitude"] - record["owners"][0][1] for record in lone])
    print(f"pulses = {len(pulses)}")
    print(f"holds = {len(holds)}")
    print(f"lone_holds = {len(lone)}")
    print(f"shared_holds = {sum(len(record['owners']) > 1 for record in holds)}")
    print(f"ownerless_holds = {sum(not record['owners'] for record in holds)}")
    print(f"live_fraction = {len(lone) / len(pulses):.4f}")
    print(f"ped_mean_mv = {errors.mean() * 1e3:.4f}")
    print(f"ped_rms_mv = {errors.std() * 1e3:.4f}")
    for line, _ in SPECTRUM_LINES:
        found = np.array([record["amplitude"] for record in lone if record["owners"][0][1] == line])
        label = post.label(line)
        if found.size < 2:
            raise BenchError(f"fewer than two lone holds of the {line * 1e3:g} mV line")
        print(f"line_{label}_count = {found.size}")
        print(f"line_{label}_shift_mv = {(found.mean() - line) * 1e3:.4f}")
        print(f"line_{label}_fwhm_mv = {2.3548 * found.std(ddof=1) * 1e3:.4f}")


def resting_current(parameters):
    """Current drawn from x at rest, where M2 gives exactly the keep-alive current."""
    low, high = 1e-12, 1e-3
    if not mirror_output(parameters, low) < parameters["ik"] < mirror_output(parameters, high):
        raise BenchError("the mirror table does not reach the keep-alive current")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if mirror_output(parameters, middle) < parameters["ik"]:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def operating_point(log):
    values = {}
    for name in ("vx", "vrise", "vstop"):
        found = re.search(rf"^op_{name} = (\S+)", log, re.MULTILINE)
        if not found:
            raise BenchError(f"the noise run printed no op_{name}")
        values[name] = float(found.group(1))
    return values


def noise(folder):
    path, parameters = characterise(folder)
    persistence = parameters["cmp_rise_delay"]
    rest = resting_current(parameters)
    rise, stop = parameters["cmp_rise_a"], parameters["cmp_stop_a"]
    deck(folder, "noise.sp", ())
    point = operating_point((folder / "noise.log").read_text())
    if not point["vrise"] < point["vx"] < point["vstop"]:
        raise BenchError("x does not rest between the rise and stop references")

    # the diode's slope from the span between the two references, which lie about equally far from rest on a log scale
    slope = (point["vstop"] - point["vrise"]) / math.log(rise / stop)
    gm = rest / slope
    spectrum = rice.read_spectrum(folder / "noise.dat")
    arm_rate, stop_rate = rice.rates(spectrum, SPECTRUM_NOISE_RMS, post.PEAKING_TIME, gm, rise - rest, rest - stop,
                                     persistence)
    largest = rice.largest_rms(spectrum, post.PEAKING_TIME, gm, rise - rest, rest - stop, persistence)
    own = math.sqrt(rice.integral(spectrum[0], spectrum[1] ** 2))
    print(f"rest_na = {rest * 1e9:.3f}")
    print(f"rise_over_rest = {rise / rest:.3f}")
    print(f"stop_over_rest = {stop / rest:.4f}")
    print(f"slope_mv = {slope * 1e3:.2f}")
    print(f"slope_rise_mv = {(point['vx'] - point['vrise']) / math.log(rise / rest) * 1e3:.2f}")
    print(f"slope_stop_mv = {(point['vstop'] - point['vx']) / math.log(rest / stop) * 1e3:.2f}")
    print(f"persistence_ns = {persistence * 1e9:.1f}")
    print(f"x_own_noise_mv = {own * 1e3:.3f}")
    print(f"arm_rate_hz = {arm_rate:.4g}")
    print(f"stop_rate_hz = {stop_rate:.4g}")
    print(f"largest_shaper_rms_mv = {largest * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["agreement", "linearity", "spectrum", "noise"])
    arguments = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        {"agreement": agreement, "linearity": linearity, "spectrum": spectrum, "noise": noise}[arguments.run](folder)
    except (BenchError, post.MeasureError, rice.SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
