import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "bench" / "noise_pwl.py"
PEAKING_TIME = 2e-6


def generate(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def test_rms_and_record(tmp_path):
    path = tmp_path / "noise.pwl"
    assert generate(path, "--seed", "3").returncode == 0
    time, volts = np.loadtxt(path).T
    assert math.sqrt(np.mean(volts**2)) == pytest.approx(0.3e-3, rel=0.02)
    assert time[0] == 0
    assert time[-1] == pytest.approx(260e-6)
    assert np.diff(time) == pytest.approx(20e-9)


def test_spectrum_peaks_at_the_shaper_band(tmp_path):
    path = tmp_path / "noise.pwl"
    assert generate(path, "--length-us", "5000").returncode == 0
    time, volts = np.loadtxt(path).T
    length = 4096
    window = np.hanning(length)
    power = np.mean([np.abs(np.fft.rfft(volts[start:start + length] * window)) ** 2
                     for start in range(0, volts.size - length, length // 2)], axis=0)
    frequency = np.fft.rfftfreq(length, time[1] - time[0])

    # x^2/(1+x^2)^5 peaks at x = 1/2, with x = 2 pi f tp/4
    expected = 1 / (math.pi * PEAKING_TIME)
    assert frequency[np.argmax(power)] == pytest.approx(expected, rel=0.3)


def test_same_seed_same_file(tmp_path):
    first, second, other = tmp_path / "first.pwl", tmp_path / "second.pwl", tmp_path / "other.pwl"
    for path, seed in ((first, "7"), (second, "7"), (other, "8")):
        assert generate(path, "--seed", seed).returncode == 0
    assert first.read_bytes() == second.read_bytes()
    assert first.read_bytes() != other.read_bytes()


def test_white_part_density_and_start(tmp_path):
    plain, both = tmp_path / "plain.pwl", tmp_path / "both.pwl"
    assert generate(plain, "--length-us", "400").returncode == 0
    assert generate(both, "--length-us", "400", "--white-nv", "50", "--white-from-us", "200").returncode == 0
    time, shaped = np.loadtxt(plain).T
    _, total = np.loadtxt(both).T
    white = total - shaped
    assert np.all(white[time < 200e-6] == 0)

    # 50 nV/sqrt(Hz) one-sided over samples 20 ns apart is 250 uV rms
    assert math.sqrt(np.mean(white[time >= 200e-6] ** 2)) == pytest.approx(250e-6, rel=0.05)

    # flat: the band below 2 MHz holds its share of the power, about 2/25
    segment = white[time >= 200e-6]
    power = np.abs(np.fft.rfft(segment)) ** 2
    frequency = np.fft.rfftfreq(segment.size, 20e-9)
    assert np.sum(power[frequency < 2e6]) / np.sum(power) == pytest.approx(2 / 25, rel=0.25)


@pytest.mark.parametrize("options", [
    ["--white-nv", "-5"],
    ["--white-nv", "50", "--white-from-us", "300"],
    ["--rms-mv", "0.3x"],
    ["--rms-mv", "-0.3"],
    ["--peaking-us", "nan"],
    ["--seed", "one"],
    ["--step-ns", "500"],
    ["--width-us", "260"],
])
def test_garbled_arguments_fail(tmp_path, options):
    path = tmp_path / "noise.pwl"
    done = generate(path, *options)
    assert done.returncode != 0
    assert not path.exists()


def test_missing_output_fails():
    assert subprocess.run([sys.executable, str(SCRIPT)], capture_output=True).returncode != 0
