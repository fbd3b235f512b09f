"""The datasheet's plots, from the runs that make plots-runs leaves in build/.

    python3 doc/plots.py [BUILD] [OUTPUT] [TRANSISTOR_RUNS]

reads the sweep and func runs of the transistors (extracted core, from BUILD/plots or
from another signoff output folder such as build/signoff/medhold), the model's linearity
runs and the droop map, and writes OUTPUT/plot_*.png. A run that is missing stops the
script.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import post  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LEVELS = ["0.01", "0.1", "0.3", "0.7"]


def figure():
    fig, axes = plt.subplots(figsize=(5.6, 3.4), dpi=110)
    axes.grid(True, color="0.88")
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def folder(root, bench, corner):
    path = root / "spec" / bench / corner
    if not path.is_dir():
        raise SystemExit(f"plots: no run in {path}")
    return path


def transistor_records(runs, corner):
    path = folder(runs, "sweep", corner)
    return post.events(post.read_table(path / "sweep.dat"), post.read_pulses(path / "run.log"))


def model_linearity(build, corner):
    path = folder(build / f"model/linearity_{corner}", "model_linearity", corner) / "linearity.csv"
    if not path.is_file():
        raise SystemExit(f"plots: no {path}")
    return np.genfromtxt(path, delimiter=",", names=True)


def pedestal_and_inl(build, runs, output):
    fig_ped, ped = figure()
    fig_inl, inl = figure()
    for corner in CORNERS:
        records = transistor_records(runs, corner)
        amplitude = np.array([r["peak"] - r["baseline"] for r in records]) * 1e3
        held = np.array([r["held"] - r["baseline"] for r in records]) * 1e3
        pedestal = np.array([r["pedestal"] for r in records]) * 1e3
        deviation = np.array(post.endpoint_inl(amplitude, held))
        model = model_linearity(build, corner)
        colour = COLOURS[corner]
        ped.plot(amplitude, pedestal, "o-", color=colour, label=f"{corner}, transistors")
        ped.plot(model["amplitude_mv"], model["pedestal_mv"], ":", color=colour, label=f"{corner}, model")
        inl.plot(amplitude, deviation, "o-", color=colour, label=f"{corner}, transistors")
        inl.plot(model["amplitude_mv"], model["inl_mv"], ":", color=colour, label=f"{corner}, model")
    for axes, name in ((ped, "pedestal (mV)"), (inl, "INL, endpoint fit (mV)")):
        axes.set_xlabel("pulse amplitude (mV)")
        axes.set_ylabel(name)
        axes.legend(fontsize=7, ncol=2)
    save(fig_ped, output / "plot_pedestal.png")
    save(fig_inl, output / "plot_inl.png")


def hold_transient(runs, output):
    path = folder(runs, "func", "tt")
    table = post.read_table(path / "func.dat")
    time = table["time"] * 1e6
    inside = (time > 8) & (time < 26)
    fig, axes = figure()
    axes.plot(time[inside], table["vin"][inside], label="vin")
    axes.plot(time[inside], table["vout"][inside], label="vout")
    axes.plot(time[inside], table["hold"][inside] * 0.1 + 0.4, label="hold (logic, scaled)")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.legend(fontsize=7)
    save(fig, output / "plot_hold.png")


def droop_value(path):
    log = path / "run.log"
    found = re.search(r"^droop_signed_uv_us\s*=\s*(\S+)", log.read_text() if log.is_file() else "", re.MULTILINE)
    if not found:
        raise SystemExit(f"plots: no droop figure in {log}")
    return float(found.group(1))


def droop_map(build, output):
    fig, axes = plt.subplots(1, 3, figsize=(8.4, 3.0), dpi=110, sharey=True)
    for panel, corner in zip(axes, CORNERS):
        runs = build / "droop_map" / corner / "spec" / "droop"
        for level in LEVELS:
            points = []
            for path in sorted(runs.glob(f"{corner}_level_{level}_temp_*")):
                temp = float(re.search(r"_temp_(-?[0-9.]+)_", path.name).group(1))
                points.append((temp, droop_value(path)))
            if len(points) < 2:
                raise SystemExit(f"plots: fewer than two temperatures for {corner} at {level} V")
            points.sort()
            panel.plot(*zip(*points), "o-", label=f"{float(level) * 1e3:g} mV held")
        panel.set_title(corner, fontsize=9)
        panel.set_xlabel("temperature (C)")
        panel.grid(True, color="0.88")
    axes[0].set_ylabel("droop (uV/us, signed)")
    axes[0].legend(fontsize=7)
    save(fig, output / "plot_droop.png")


def main(argv):
    build = Path(argv[1]) if len(argv) > 1 else ROOT / "build"
    output = Path(argv[2]) if len(argv) > 2 else ROOT / "doc"
    runs = Path(argv[3]) if len(argv) > 3 else build / "plots"
    pedestal_and_inl(build, runs, output)
    hold_transient(runs, output)
    droop_map(build, output)


if __name__ == "__main__":
    main(sys.argv)
