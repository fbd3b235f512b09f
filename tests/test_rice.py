import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import rice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def flat(band=1e5, density=1e-12, points=20001):
    frequency = np.linspace(1.0, band, points)
    return frequency, np.full(points, density)


def test_rice_rate_of_flat_band():
    frequency, density = flat()
    # a flat band B crosses zero upwards B/sqrt(3) times a second
    assert rice.rice_rate(frequency, density, 0.0) == pytest.approx(1e5 / math.sqrt(3), rel=1e-3)
    sigma = math.sqrt(1e-12 * 1e5)
    assert rice.rice_rate(frequency, density, sigma) == pytest.approx(1e5 / math.sqrt(3) * math.exp(-0.5), rel=1e-3)
    assert rice.rice_rate(frequency, density, -sigma) == pytest.approx(rice.rice_rate(frequency, density, sigma))


def test_rice_rate_needs_power():
    frequency, density = flat(density=0.0)
    with pytest.raises(rice.SpectrumError):
        rice.rice_rate(frequency, density, 1.0)


def test_shaper_density_rms_and_peak():
    frequency = np.logspace(2, 9, 4000)
    density = rice.shaper_density(frequency, 0.3e-3, 2e-6)
    assert math.sqrt(rice.integral(frequency, density)) == pytest.approx(0.3e-3, rel=1e-6)
    # x^2/(1+x^2)^5 peaks at x = 1/2, at f = 1/(pi tp)
    assert frequency[np.argmax(density)] == pytest.approx(1 / (math.pi * 2e-6), rel=0.01)


def test_average_over_the_persistence():
    frequency = np.array([1e3, 1e6, 2e6])
    density = np.array([1.0, 2.0, 3.0])
    assert rice.averaged(frequency, density, 0.0) == pytest.approx(density)
    # a 1 us window keeps slow noise, removes a 1 MHz tone and passes a fraction of 2.5 MHz
    assert rice.averaged(frequency, density, 1e-6)[0] == pytest.approx(1.0, rel=1e-5)
    assert rice.averaged(frequency, density, 1e-6)[1] == pytest.approx(0.0, abs=1e-12)
    assert rice.averaged(np.array([2.5e6]), np.array([1.0]), 1e-6)[0] == pytest.approx((1 / (2.5 * math.pi)) ** 2)


def spectrum():
    # a loop of 1.6 MHz with little noise of its own, 1 V at x for each volt of shaper noise
    frequency = np.logspace(3, 8, 400)
    gain = 1 / np.sqrt(1 + (frequency / 1.6e6) ** 2)
    referred = np.full(frequency.size, 1e-10)
    return frequency, referred * gain, referred


def test_current_density_scales_with_gm():
    one = rice.current_density(spectrum(), 0.3e-3, 2e-6, 1e-6)
    two = rice.current_density(spectrum(), 0.3e-3, 2e-6, 2e-6)
    assert two == pytest.approx(4 * one)
    # with little noise of its own, the shaper's rms comes through at low frequency
    frequency = spectrum()[0]
    assert math.sqrt(rice.integral(frequency, one)) == pytest.approx(1e-6 * 0.3e-3, rel=0.05)


def test_rates_fall_with_the_thresholds_in_either_order():
    arm_low, stop_low = rice.rates(spectrum(), 0.3e-3, 2e-6, 1e-4, 60e-9, 15e-9, 400e-9)
    arm_high, stop_high = rice.rates(spectrum(), 0.3e-3, 2e-6, 1e-4, 90e-9, 20e-9, 400e-9)
    assert arm_high < arm_low and stop_high < stop_low
    # the persistence lowers the arming rate, and the arming level is the larger one
    assert rice.rates(spectrum(), 0.3e-3, 2e-6, 1e-4, 60e-9, 15e-9, 0.0)[0] > arm_low
    assert arm_low < stop_low


def test_rates_need_positive_thresholds():
    with pytest.raises(rice.SpectrumError):
        rice.rates(spectrum(), 0.3e-3, 2e-6, 1e-4, -60e-9, 15e-9, 400e-9)
    with pytest.raises(rice.SpectrumError):
        rice.rates(spectrum(), 0.3e-3, 2e-6, 1e-4, 60e-9, 0.0, 400e-9)
    with pytest.raises(rice.SpectrumError):
        rice.rates(spectrum(), 0.3e-3, 2e-6, 0.0, 60e-9, 15e-9, 400e-9)


def test_largest_rms_meets_the_rate():
    largest = rice.largest_rms(spectrum(), 2e-6, 1e-4, 60e-9, 15e-9, 400e-9)
    assert rice.rates(spectrum(), largest, 2e-6, 1e-4, 60e-9, 15e-9, 400e-9)[0] == pytest.approx(1.0, rel=1e-3)
    assert rice.largest_rms(spectrum(), 2e-6, 1e-4, 120e-9, 15e-9, 400e-9) == pytest.approx(2 * largest, rel=0.05)


def test_read_spectrum(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency onoise_spectrum inoise_spectrum\n 1e3 2e-7 1e-7\n 2e3 3e-7 1e-7\n")
    frequency, output, referred = rice.read_spectrum(path)
    assert list(frequency) == [1e3, 2e3] and list(output) == [2e-7, 3e-7]


@pytest.mark.parametrize("text", ["", "f o i\n1e3 1e-7 1e-7\n", "f o i\n1e3 1e-7\n2e3 1e-7\n",
                                  "f o i\n2e3 1e-7 1e-7\n1e3 1e-7 1e-7\n", "f o i\n1e3 x 1e-7\n2e3 1e-7 1e-7\n",
                                  "f o i\n1e3 0 1e-7\n2e3 1e-7 1e-7\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise.dat"
    path.write_text(text)
    with pytest.raises(rice.SpectrumError):
        rice.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(rice.SpectrumError):
        rice.read_spectrum(tmp_path / "none.dat")
