"""False-hold rate on a quiet baseline from the noise at the comparator's input, by Rice's formula.

The comparator watches the mirror gate x, whose voltage gives the current that the gate
draws from the mirror. Near rest a change of that current is gm1 times the change of x,
with gm1 the diode's transconductance at the resting current. Rise switches when the
current exceeds the rise threshold, and must last for the rise persistence T; stop
switches when it falls below the stop threshold. A hold needs an arming first. A
current that stays above the rise threshold for T also keeps its average over T above
it, so the rate at which that average rises through the threshold bounds the arming
rate from above. The noise at x is the shaper noise through the loop's gain to x plus
the channel's own noise there, both from .noise.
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


def current_density(spectrum, shaper_rms, peaking, gm):
    """Density (A^2/Hz) of the mirror current's noise: gm1 times the noise at x."""
    frequency, output, referred = spectrum
    gain = (output / referred) ** 2
    return gm ** 2 * (gain * shaper_density(frequency, shaper_rms, peaking) + output ** 2)


def averaged(frequency, density, persistence):
    """Density of a process averaged over a window of the persistence time."""
    if persistence <= 0:
        return density
    return density * np.sinc(frequency * persistence) ** 2


def rates(spectrum, shaper_rms, peaking, gm, arm_gap, stop_gap, persistence):
    """Arming rate (current above rest by arm_gap for the persistence) and stop rate (below rest by stop_gap)."""
    if arm_gap <= 0 or stop_gap <= 0 or gm <= 0:
        raise SpectrumError("the thresholds' distances from rest and gm1 must be positive")
    frequency = spectrum[0]
    current = current_density(spectrum, shaper_rms, peaking, gm)
    arm = rice_rate(frequency, averaged(frequency, current, persistence), arm_gap)
    stop = rice_rate(frequency, current, stop_gap)
    return arm, stop


def largest_rms(spectrum, peaking, gm, arm_gap, stop_gap, persistence, rate=1.0):
    """Largest shaper rms whose arming rate stays below the given rate, by bisection on a log scale."""
    low, high = 1e-6, 1.0
    if rates(spectrum, low, peaking, gm, arm_gap, stop_gap, persistence)[0] >= rate:
        raise SpectrumError("the channel's own noise alone arms the latch more often than that")
    if rates(spectrum, high, peaking, gm, arm_gap, stop_gap, persistence)[0] < rate:
        raise SpectrumError("no shaper noise up to 1 V rms reaches that rate")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if rates(spectrum, middle, peaking, gm, arm_gap, stop_gap, persistence)[0] < rate:
            low = middle
        else:
            high = middle
    return low
