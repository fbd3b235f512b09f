"""Parameters of the real-number model from block runs at one corner, as a signoff command bench."""

import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import post  # noqa: E402

DECK_DIR = Path(__file__).resolve().parent / "model"
DECKS = ["mirror", "gate", "hold", "buf", "cmp", "latch", "ka"]
PARALLEL_RUNS = 2

# the latch is set by stop at 1 us in the ka deck; lines are fitted clear of the edge
KA_BEFORE = (0.6e-6, 0.98e-6)
KA_AFTER = (1.2e-6, 1.9e-6)

# gmin stepping may fail on its way to an operating point; source stepping failing hands the
# point to a transient, which can leave the latches metastable
ERROR_PATTERN = re.compile(
    r"error|aborted|timestep too small|singular matrix|no convergence|failed!"
    r"|source stepping failed|transient op",
    re.IGNORECASE,
)
RESULT_PATTERN = re.compile(r"^result (\w+) =(.*)$")

# sanity ranges in SI units, for every scalar and every table entry
RANGES = {
    "vdd": (1.5, 2.1),
    "gate_vin": (0.4, 1.3),
    "gate_gm": (50e-6, 500e-6),
    "gate_vos": (-20e-3, 20e-3),
    "gate_imax": (1e-6, 100e-6),
    "mirror_in": (1e-9, 50e-6),
    "mirror_out": (1e-11, 10e-6),
    "mirror_ratio": (2.0, 50.0),
    "ik": (0.2e-9, 20e-9),
    "ch": (1e-12, 4e-12),
    "leak_v": (0.4, 1.3),
    "leak_a": (-1e-9, 1e-9),
    "buf_vin": (0.4, 1.3),
    "buf_vos": (-30e-3, 30e-3),
    "buf_tau": (1e-9, 200e-9),
    "cmp_rise_a": (10e-9, 1e-6),
    "cmp_rise_delay": (10e-9, 2e-6),
    "cmp_stop_a": (0.1e-9, 1e-6),
    "cmp_stop_delay": (1e-9, 2e-6),
    "latch_delay": (10e-12, 100e-9),
    "ka_step_v": (-5e-3, 5e-3),
}


SCALARS = [
    "vdd", "gate_imax", "ik", "ch", "buf_tau", "cmp_rise_a", "cmp_rise_delay",
    "cmp_stop_a", "cmp_stop_delay", "latch_delay", "ka_step_v",
]
TABLES = {
    "gate": (["vin", "gm", "vos"], 5),
    "mirror": (["in", "out"], 6),
    "leak": (["v", "a"], 4),
    "buf": (["vin", "vos"], 5),
}


class MeasureError(Exception):
    pass


# deck text and logs

def write_deck(template, header, netlist):
    lines = template.splitlines()
    if not lines or lines[0].startswith((".", "*")) or not lines[0].strip():
        raise MeasureError("deck template does not start with a title line")
    placeholders = {".include SIGNOFF_HEADER": header, ".include SIGNOFF_NETLIST": netlist}
    found = set()
    for index, line in enumerate(lines):
        if line.strip() in placeholders:
            found.add(line.strip())
            lines[index] = f".include {placeholders[line.strip()]}"
    missing = set(placeholders) - found
    if missing:
        raise MeasureError(f"deck template lacks {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def check_log(text, name):
    for line in text.splitlines():
        if ERROR_PATTERN.search(line):
            raise MeasureError(f"{name}: {line.strip()}")


def parse_results(text, name):
    results = {}
    for line in text.splitlines():
        if not line.startswith("result"):
            continue
        match = RESULT_PATTERN.match(line.strip())
        if not match:
            raise MeasureError(f"{name}: unreadable line '{line.strip()}'")
        words = match.group(2).split()
        if not words:
            raise MeasureError(f"{name}: no value in '{line.strip()}'")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{name}: unreadable value in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{name}: non-finite value in '{line.strip()}'")
        results.setdefault(match.group(1), []).append(values)
    return results


def rows(results, key, width, count=None):
    if key not in results:
        raise MeasureError(f"no result {key}")
    table = results[key]
    if any(len(row) != width for row in table):
        raise MeasureError(f"result {key} has rows other than {width} values wide")
    if count is not None and len(table) != count:
        raise MeasureError(f"result {key} has {len(table)} rows, {count} expected")
    return table


def scalar(results, key):
    return rows(results, key, 1, 1)[0][0]


def read_columns(path):
    try:
        return post.read_table(path)
    except post.MeasureError as error:
        raise MeasureError(str(error)) from None


# measurements

def crossing(time, value, level, rising, after=None):
    """First time after `after` at which value crosses level in the given direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    times = time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (
        time[index + 1] - time[index]
    )
    if after is not None:
        times = times[times > after]
    if times.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.4g}")
    return float(times[0])


def delay(time, cause, cause_level, cause_rising, effect, effect_level, effect_rising):
    """From the first edge of cause to the next edge of effect."""
    start = crossing(time, cause, cause_level, cause_rising)
    if (np.interp(start, time, effect) > effect_level) == effect_rising:
        raise MeasureError("the output has switched before its input")
    return crossing(time, effect, effect_level, effect_rising, after=start) - start


def line_fit(time, value, start, end):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points from {start:.4g} to {end:.4g} s")
    slope, intercept = np.polyfit(time[inside], value[inside], 1)
    return float(slope), float(intercept)


def step_between_lines(time, value, instant, before, after):
    """Jump at instant between straight lines fitted before and after it."""
    if not before[1] <= instant <= after[0]:
        raise MeasureError(f"the step at {instant:.4g} s lies outside the gap between the fits")
    slope_before, intercept_before = line_fit(time, value, *before)
    slope_after, intercept_after = line_fit(time, value, *after)
    return (slope_after * instant + intercept_after) - (slope_before * instant + intercept_before)


def area(time, value):
    return float(np.sum((value[1:] + value[:-1]) / 2 * np.diff(time)))


def first_order_tau(time, stimulus, response, settle_fraction=0.02):
    """Time constant of the first-order lag with the same delay as the response to a step.

    Both waveforms are normalised to their own step, and the time constant is the area
    between the normalised stimulus and response.
    """
    time = np.asarray(time, dtype=float)
    settled = time >= time[0] + (1 - settle_fraction) * (time[-1] - time[0])
    normal = []
    for wave in (np.asarray(stimulus, dtype=float), np.asarray(response, dtype=float)):
        start, end = wave[0], float(np.mean(wave[settled]))
        if abs(end - start) < 1e-9:
            raise MeasureError("no step in the waveform")
        shape = (wave - start) / (end - start)
        if np.max(np.abs(shape[settled] - 1)) > 0.01:
            raise MeasureError("the waveform has not settled by the end of the run")
        normal.append(shape)
    tau = area(time, normal[0] - normal[1])
    if not tau > 0:
        raise MeasureError("the response leads its stimulus")
    return tau


def log_inverse(inputs, outputs, target):
    """Input at which a rising table reaches target, straight between points on log scales."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if np.any(inputs <= 0) or np.any(outputs <= 0) or not target > 0:
        raise MeasureError("log interpolation needs positive values")
    if np.any(np.diff(outputs) <= 0):
        raise MeasureError("the table does not rise")
    if not outputs[0] <= target <= outputs[-1]:
        raise MeasureError(f"{target:.4g} lies outside the table ({outputs[0]:.4g} to {outputs[-1]:.4g})")
    return float(np.exp(np.interp(np.log(target), np.log(outputs), np.log(inputs))))


def largest(values):
    if not values:
        raise MeasureError("nothing to take the largest of")
    return max(values)


# parameters from each deck

def mirror_parameters(results):
    with_keepalive = scalar(results, "rest_kahigh")
    without_keepalive = scalar(results, "rest_kalow")
    table = rows(results, "mirror", 2)
    if len(table) < 6:
        raise MeasureError("fewer than six mirror points")
    inputs = [row[0] for row in table]
    outputs = [row[1] - with_keepalive for row in table]
    return {"ik": without_keepalive - with_keepalive}, inputs, outputs


def gate_parameters(results, inputs, outputs, keepalive, no_input_hold):
    rest = rows(results, "rest", 3)
    transconductance = rows(results, "gm", 2, len(rest))
    sink = rows(results, "sink", 2, 1)[0]
    if len(rest) < 5:
        raise MeasureError("fewer than five gate levels")
    resting_current = log_inverse(inputs, outputs, keepalive)
    params = {"gate_points": len(rest)}
    for index, ((level, vin, difference), (level_gm, gm)) in enumerate(zip(rest, transconductance)):
        if level != level_gm:
            raise MeasureError(f"gate levels {level} and {level_gm} out of step")
        if not gm > 0:
            raise MeasureError(f"gate transconductance {gm:.4g} S at {level} V is not positive")
        params[f"gate_vin_{index}"] = vin
        params[f"gate_gm_{index}"] = gm
        params[f"gate_vos_{index}"] = difference - resting_current / gm
    params["gate_imax"] = log_inverse(inputs, outputs, sink[1] - no_input_hold)
    return params, resting_current


def hold_parameters(results, vdd):
    leak = rows(results, "leak", 3)
    if len(leak) < 4:
        raise MeasureError("fewer than four leakage levels")
    params = {"ch": scalar(results, "ch"), "leak_points": len(leak)}
    for index, (level, current, x) in enumerate(leak):
        if abs(x - vdd) > 0.01:
            raise MeasureError(f"hold: x at {x:.4g} V is not pulled to vdd at {level} V")
        params[f"leak_v_{index}"] = level
        params[f"leak_a_{index}"] = current
    return params


def buf_parameters(results, directory):
    offset = rows(results, "offset", 3)
    if len(offset) < 5:
        raise MeasureError("fewer than five buffer levels")
    params = {"buf_points": len(offset)}
    for index, (_, vin, vout) in enumerate(offset):
        params[f"buf_vin_{index}"] = vin
        params[f"buf_vos_{index}"] = vout - vin
    taus = []
    for (level,) in rows(results, "step", 1):
        wave = read_columns(Path(directory) / f"buf_step_{level:g}")
        taus.append(first_order_tau(wave["time"], wave["in"], wave["out"]))
    params["buf_tau"] = largest(taus)
    return params


def cmp_parameters(results, directory, vdd):
    threshold = rows(results, "threshold", 3, 1)[0]
    low_end = rows(results, "low_end", 3, 1)[0]
    high_end = rows(results, "high_end", 3, 1)[0]
    if not (low_end[0] < 0 < high_end[0] and low_end[1] < vdd / 2 < high_end[1] and high_end[2] < vdd / 2 < low_end[2]):
        raise MeasureError("cmp: the search range does not bracket rest, rise and stop")
    params = {"cmp_rise_a": threshold[1] * 1e-9}
    rise = read_columns(Path(directory) / "cmp_rise")
    params["cmp_rise_delay"] = delay(rise["time"], rise["wave"], 0.5, True, rise["rise"], vdd / 2, True)
    params["cmp_stop_a"] = threshold[2] * 1e-9
    stop = read_columns(Path(directory) / "cmp_stop")
    params["cmp_stop_delay"] = delay(stop["time"], stop["wave"], 0.5, True, stop["stop"], vdd / 2, True)
    return params, threshold[0] * 1e-9


def latch_parameters(directory, vdd):
    wave = read_columns(Path(directory) / "latch_set")
    delay(wave["time"], wave["stop"], vdd / 2, True, wave["pk"], vdd / 2, True)
    return {"latch_delay": delay(wave["time"], wave["stop"], vdd / 2, True, wave["ka"], vdd / 2, False)}


def ka_parameters(directory, vdd):
    wave = read_columns(Path(directory) / "ka_step")
    instant = crossing(wave["time"], wave["ka"], vdd / 2, False)
    step = step_between_lines(wave["time"], wave["hold"], instant, KA_BEFORE, KA_AFTER)
    return {"ka_step_v": step}


def check_names(params):
    failures = [f"{name} is missing" for name in SCALARS if name not in params]
    expected = set(SCALARS)
    for table, (fields, least) in TABLES.items():
        points = params.get(f"{table}_points")
        if not isinstance(points, int) or not least <= points <= 32:
            failures.append(f"{table}_points = {points} is not a count from {least} to 32")
            continue
        expected.add(f"{table}_points")
        for index in range(points):
            for field in fields:
                name = f"{table}_{field}_{index}"
                expected.add(name)
                if name not in params:
                    failures.append(f"{name} is missing")
    failures += [f"{name} is not a parameter of the model" for name in params if name not in expected]
    return failures


def check_ranges(params):
    failures = []
    for name, value in params.items():
        if name.endswith("_points"):
            continue
        key = re.sub(r"_\d+$", "", name)
        low, high = RANGES[key]
        if not (math.isfinite(value) and low <= value <= high):
            failures.append(f"{name} = {value:.4g} lies outside {low:.4g} to {high:.4g}")
    for table, field in (("gate", "vin"), ("leak", "v"), ("buf", "vin"), ("mirror", "in")):
        points = params.get(f"{table}_points", 0)
        column = [params[f"{table}_{field}_{index}"] for index in range(points)]
        if any(later <= earlier for earlier, later in zip(column, column[1:])):
            failures.append(f"{table}_{field} does not rise")
    points = params.get("mirror_points", 0)
    for index in range(points):
        ratio = params[f"mirror_in_{index}"] / params[f"mirror_out_{index}"]
        low, high = RANGES["mirror_ratio"]
        if not low <= ratio <= high:
            failures.append(f"mirror ratio {ratio:.4g} at point {index} lies outside {low:g} to {high:g}")
    if params["cmp_rise_a"] <= params["cmp_stop_a"]:
        failures.append("cmp_rise_a is not above cmp_stop_a")
    return failures


def check_rest(mirror_rest, comparator_rest, tolerance=0.05):
    """The two decks find the mirror's resting current independently and must agree."""
    if abs(mirror_rest / comparator_rest - 1) > tolerance:
        return [f"resting current {mirror_rest:.4g} A from the mirror table, {comparator_rest:.4g} A in the comparator run"]
    return []


def collect(results, directory, vdd):
    mirror, inputs, outputs = mirror_parameters(results["mirror"])
    gate, resting = gate_parameters(
        results["gate"], inputs, outputs, mirror["ik"], scalar(results["mirror"], "rest_kahigh")
    )
    comparator, comparator_rest = cmp_parameters(results["cmp"], directory, vdd)

    params = {"vdd": vdd}
    params.update(gate)
    params["mirror_points"] = len(inputs)
    for index, (current, output) in enumerate(zip(inputs, outputs)):
        params[f"mirror_in_{index}"] = current
        params[f"mirror_out_{index}"] = output
    params.update(mirror)
    params.update(hold_parameters(results["hold"], vdd))
    params.update(buf_parameters(results["buf"], directory))
    params.update(comparator)
    params.update(latch_parameters(directory, vdd))
    params.update(ka_parameters(directory, vdd))
    return params, {"resting_current": resting, "comparator_rest": comparator_rest}


# runs

def run_deck(name, directory):
    deck = Path(directory) / f"model_{name}.sp"
    log = Path(directory) / f"model_{name}.log"
    with open(log, "w") as output:
        code = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=directory, stdout=output, stderr=subprocess.STDOUT
        ).returncode
    text = log.read_text()
    if code != 0:
        raise MeasureError(f"{name}: ngspice exit {code}")
    check_log(text, name)
    return parse_results(text, name)


def environment():
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(key)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    header, netlist, directory = (Path(os.environ[key]) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    if not directory.is_dir():
        raise MeasureError(f"{directory}: no such folder")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    return header, netlist, directory, vdd


def netlist_origin(netlist):
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("* medhold_core"):
            return line[2:].strip()
    return "medhold_core of unknown origin"


def write_parameters(path, params, corner_line):
    lines = [f"# {corner_line}"]
    for name, value in params.items():
        lines.append(f"{name} {value}" if name.endswith("_points") else f"{name} {value:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 bench/model_params.py OUT_FILE", file=sys.stderr)
        return 2
    output = Path(argv[1])
    try:
        output.unlink(missing_ok=True)
        header, netlist, directory, vdd = environment()
        for name in DECKS:
            template = (DECK_DIR / f"{name}.sp").read_text()
            (directory / f"model_{name}.sp").write_text(write_deck(template, header, netlist))

        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            futures = {name: pool.submit(run_deck, name, directory) for name in DECKS}
            results = {name: future.result() for name, future in futures.items()}

        params, checks = collect(results, directory, vdd)
        failures = check_names(params)
        if not failures:
            failures = check_ranges(params) + check_rest(checks["resting_current"], checks["comparator_rest"])
    except (MeasureError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1

    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"rest_current_mirror = {checks['resting_current']:.6g}")
    print(f"rest_current_cmp = {checks['comparator_rest']:.6g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    if failures:
        for failure in failures:
            print(f"model_params: {failure}", file=sys.stderr)
        return 1

    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    corner_line = (
        f"medhold_model parameters at corner {corner} ({os.environ.get('SIGNOFF_PROCESS', '?')}, "
        f"{vdd:g} V, {os.environ.get('SIGNOFF_TEMP', '?')} C), written by bench/model_params.py "
        f"from ngspice block runs; {netlist_origin(netlist)}"
    )
    write_parameters(output, params, corner_line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
