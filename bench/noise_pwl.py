#!/usr/bin/env python3
"""Seeded shaper noise for the noise bench, as a PWL file of time and volts."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ORDER = 4


def impulse_response(peaking, step):
    """CR-RC^4 network with time constant peaking/4, so that its pulse peaks at the peaking time."""
    tau = peaking / ORDER
    time = np.arange(0.0, 40 * tau, step)
    return (time / tau) ** (ORDER - 1) * np.exp(-time / tau) * (ORDER - time / tau)


def shaped_noise(seed, rms, peaking, step, length):
    points = int(round(length / step)) + 1
    response = impulse_response(peaking, step)

    # white noise from before zero, so that the record starts settled
    white = np.random.default_rng(seed).standard_normal(points + response.size - 1)
    size = white.size + response.size - 1
    spectrum = np.fft.rfft(white, size) * np.fft.rfft(response, size)
    noise = np.fft.irfft(spectrum, size)[response.size - 1:response.size - 1 + points]

    noise -= noise.mean()
    noise *= rms / math.sqrt(np.mean(noise ** 2))
    return np.arange(points) * step, noise


def white_noise(seed, density, start, time):
    """Band-limited white noise of one-sided density (V/sqrt(Hz)) from start on, zero before it.

    Independent samples a step apart, joined by straight lines, have a one-sided density
    of sigma*sqrt(2*step) at low frequency.
    """
    step = time[1] - time[0]
    sigma = density / math.sqrt(2 * step)
    noise = sigma * np.random.default_rng(seed + 1000003).standard_normal(time.size)
    noise[time < start] = 0.0
    return noise


def positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--rms-mv", type=positive, default=0.3)
    parser.add_argument("--peaking-us", type=positive, default=2.0)
    parser.add_argument("--step-ns", type=positive, default=20.0)
    parser.add_argument("--length-us", type=positive, default=260.0)
    parser.add_argument("--white-nv", type=float, default=0.0)
    parser.add_argument("--white-from-us", type=float, default=0.0)
    args = parser.parse_args(argv)
    if args.seed < 0:
        parser.error("--seed must not be negative")
    if args.length_us * 1e3 < 100 * args.step_ns or args.step_ns * 1e-3 > args.peaking_us / 20:
        parser.error("the record needs 100 points or more, and 20 or more per peaking time")

    if not (math.isfinite(args.white_nv) and args.white_nv >= 0 and math.isfinite(args.white_from_us)
            and 0 <= args.white_from_us < args.length_us):
        parser.error("--white-nv must not be negative and --white-from-us must lie inside the record")

    time, noise = shaped_noise(args.seed, args.rms_mv * 1e-3, args.peaking_us * 1e-6, args.step_ns * 1e-9, args.length_us * 1e-6)
    if args.white_nv > 0:
        noise = noise + white_noise(args.seed, args.white_nv * 1e-9, args.white_from_us * 1e-6, time)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(args.output, np.column_stack([time, noise]), fmt=["%.9e", "%.6e"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
