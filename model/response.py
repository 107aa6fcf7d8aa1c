"""Reading figures off a frequency response: values between points, the -3 dB bandwidth, band integrals."""

import numpy as np


class ModelError(Exception):
    """A simulation failed, an output is missing or garbled, or a figure cannot be read off a curve."""


def decibels(values):
    return 20 * np.log10(np.abs(values))


def interpolate(frequency, values, at):
    """Complex values at the frequencies `at`, linear in log frequency between the points given.

    The frequencies asked for must lie within those given; nothing is extrapolated."""
    frequency = np.asarray(frequency, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise ModelError(f"asked for {at.min():.4g} to {at.max():.4g} Hz, "
                         f"outside the simulated {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    where = np.log(np.clip(at, frequency[0], frequency[-1]))
    grid = np.log(frequency)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return np.interp(where, grid, values.real) + 1j * np.interp(where, grid, values.imag)
    return np.interp(where, grid, values)


def bandwidth(frequency, response, reference=100e6, drop_db=3.0):
    """First frequency above `reference` where |response| falls drop_db below its value there.

    The level in dB is interpolated linearly in log frequency between the two points that straddle it."""
    frequency = np.asarray(frequency, dtype=float)
    level = decibels(response) - decibels(interpolate(frequency, response, reference))
    above = frequency > reference
    for index in np.flatnonzero(above)[:-1]:
        if level[index] >= -drop_db > level[index + 1]:
            share = (-drop_db - level[index]) / (level[index + 1] - level[index])
            low, high = np.log(frequency[index]), np.log(frequency[index + 1])
            return float(np.exp(low + share * (high - low)))
    raise ModelError(f"the response does not fall {drop_db:g} dB below its {reference:.4g} Hz value "
                     f"by {frequency[-1]:.4g} Hz")


def integrate(frequency, density, start, stop):
    """Integral of a power spectral density from start to stop.

    Each segment between two points is taken as a power law, as ngspice integrates its noise, so the
    integral of a density that is a power law between the points is exact."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if start < frequency[0] * (1 - 1e-9) or stop > frequency[-1] * (1 + 1e-9) or stop <= start:
        raise ModelError(f"cannot integrate {start:.4g} to {stop:.4g} Hz over points from "
                         f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("a noise density is zero, negative or not finite")
    inside = (frequency > start) & (frequency < stop)
    edges = np.concatenate(([start], frequency[inside], [stop]))
    levels = np.exp(np.interp(np.log(edges), np.log(frequency), np.log(density)))
    total = 0.0
    for low, high, level_low, level_high in zip(edges[:-1], edges[1:], levels[:-1], levels[1:]):
        ratio = high / low
        exponent = np.log(level_high / level_low) / np.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += level_low * low * np.log(ratio)
        else:
            total += level_low * low * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return float(total)
