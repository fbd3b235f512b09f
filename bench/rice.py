"""False-hold rate on a quiet baseline from the hold node's noise spectrum, by Rice's formula.

While the channel tracks, the mirror's input current is k (Ch dV/dt + Ik), so the
comparator's thresholds are slopes of the hold node: rise above the arm slope, which
must last for the rise persistence T, and stop below minus the stop slope. A hold needs
an arming first. Noise that stays above the arm slope for T also keeps the slope's
average over T above it, so the rate at which that average, (V(t + T) - V(t))/T, rises
through the arm slope bounds the arming rate from above. The hold node's spectrum is
the shaper noise through the loop's gain plus the channel's own noise, both from .noise.
"""

import math

import numpy as np


class SpectrumError(Exception):
    pass


def read_spectrum(path):
    """Frequency, output density and input-referred density from wrdata of a .noise run."""
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise SpectrumError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise SpectrumError(f"{path}: fewer than two points")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise SpectrumError(f"{path}: unreadable values") from None
    if rows.ndim != 2 or rows.shape[1] != 3:
        raise SpectrumError(f"{path}: expected frequency, output and input density")
    frequency, output, referred = rows.T
    if not (np.all(np.isfinite(rows)) and np.all(np.diff(frequency) > 0) and np.all(frequency > 0)
            and np.all(output > 0) and np.all(referred > 0)):
        raise SpectrumError(f"{path}: densities must be positive and frequencies rising")
    return frequency, output, referred


def integral(frequency, values):
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(frequency)))


def shaper_density(frequency, rms, peaking):
    """One-sided density (V^2/Hz) of white noise through a CR-RC^4 shaper, scaled to the given rms."""
    x = 2 * math.pi * frequency * peaking / 4
    shape = x ** 2 / (1 + x ** 2) ** 5
    return rms ** 2 * shape / integral(frequency, shape)


def rice_rate(frequency, density, level):
    """Up-crossings a second of a level by a zero-mean Gaussian process of one-sided density."""
    m0 = integral(frequency, density)
    m2 = integral(frequency, (2 * math.pi * frequency) ** 2 * density)
    if not m0 > 0 or not m2 > 0:
        raise SpectrumError("the process has no power")
    return math.sqrt(m2 / m0) / (2 * math.pi) * math.exp(-level ** 2 / (2 * m0))


def hold_density(spectrum, shaper_rms, peaking):
    frequency, output, referred = spectrum
    gain = (output / referred) ** 2
    return gain * shaper_density(frequency, shaper_rms, peaking) + output ** 2


def slope_density(frequency, hold, persistence):
    """Density of the hold node's slope averaged over the persistence time."""
    if persistence <= 0:
        return (2 * math.pi * frequency) ** 2 * hold
    return hold * (2 * np.sin(math.pi * frequency * persistence) / persistence) ** 2


def rates(spectrum, shaper_rms, peaking, arm_slope, stop_slope, persistence):
    """Arming rate (slope above arm_slope for the persistence) and stop rate (slope below -stop_slope)."""
    if arm_slope <= 0 or stop_slope <= 0:
        raise SpectrumError("the arm and stop slopes must be positive")
    frequency = spectrum[0]
    hold = hold_density(spectrum, shaper_rms, peaking)
    arm = rice_rate(frequency, slope_density(frequency, hold, persistence), arm_slope)
    stop = rice_rate(frequency, slope_density(frequency, hold, 0.0), stop_slope)
    return arm, stop


def largest_rms(spectrum, peaking, arm_slope, stop_slope, persistence, rate=1.0):
    """Largest shaper rms whose arming rate stays below the given rate, by bisection on a log scale."""
    low, high = 1e-6, 1.0
    if rates(spectrum, low, peaking, arm_slope, stop_slope, persistence)[0] >= rate:
        raise SpectrumError("the channel's own noise alone arms the latch more often than that")
    if rates(spectrum, high, peaking, arm_slope, stop_slope, persistence)[0] < rate:
        raise SpectrumError("no shaper noise up to 1 V rms reaches that rate")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if rates(spectrum, middle, peaking, arm_slope, stop_slope, persistence)[0] < rate:
            low = middle
        else:
            high = middle
    return low
