"""The restore loop's high-pass: read off the chain with the loop running, and Zt(f) with it.

The loop integrates the output's mean back into the TIA inputs, so the closed loop multiplies Zt(f) by
1 / (1 + L(f)). L is an integrator that crosses unity near the corner, but its further poles (sense,
base filters) lift 1 / (1 + L) by 1 to 2 dB near 200 kHz, above a first order at the same corner, and
that widens the wander. So below the blocks' sweep the model takes the transistors' closed-loop response
over its value at 10 MHz, the loop's ratio. Above 10 MHz the loop is gone (1 / (1 + L) is within 0.02 dB
of one from 2 MHz up at tt) and Zt(f) stands as the blocks give it.
"""

import numpy as np

from model import specification
from model.response import ModelError, decibels, interpolate


def low_corner(frequency, response, reference=specification.MID_BAND, drop_db=3.0):
    """Highest frequency below `reference` where |response| is drop_db below its value there.

    The level in dB is interpolated linearly in log frequency between the two points that straddle it."""
    frequency = np.asarray(frequency, dtype=float)
    level = decibels(response) - decibels(interpolate(frequency, response, reference))
    below = np.flatnonzero(frequency < reference)
    for index in below[::-1]:
        if index + 1 < len(frequency) and level[index] < -drop_db <= level[index + 1]:
            share = (-drop_db - level[index]) / (level[index + 1] - level[index])
            low, high = np.log(frequency[index]), np.log(frequency[index + 1])
            return float(np.exp(low + share * (high - low)))
    raise ModelError(f"the response does not fall {drop_db:g} dB below its {reference:.4g} Hz value "
                     f"down to {frequency[0]:.4g} Hz")


def loop_ratio(frequency, response, top=specification.SWEEP_START):
    """The response over its value at `top`, on the points up to `top` and at `top` itself."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = frequency < top * (1 - 1e-9)
    if not np.any(inside):
        raise ModelError(f"no point of the loop's response below {top:.4g} Hz")
    points = np.append(frequency[inside], top)
    values = np.append(response[inside], interpolate(frequency, response, top))
    return points, values / values[-1]


def ratio_at(ratio_frequency, ratio, at):
    """The loop's ratio on the frequencies `at`: zero at DC, where the loop removes the mean, and one
    above its last point. Between DC and its first point nothing is known, so a frequency there fails."""
    ratio_frequency = np.asarray(ratio_frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    at = np.asarray(at, dtype=float)
    if np.any((at > 0) & (at < ratio_frequency[0] * (1 - 1e-9))):
        raise ModelError(f"the loop's response is known from {ratio_frequency[0]:.4g} Hz, "
                         f"asked for {at[at > 0].min():.4g} Hz")
    result = np.ones(len(at), dtype=complex)
    result[at == 0] = 0
    inside = (at > 0) & (at <= ratio_frequency[-1])
    result[inside] = interpolate(ratio_frequency, ratio, np.clip(at[inside], ratio_frequency[0], None))
    return result


def closed_loop(frequency, response, ratio_frequency, ratio, at):
    """Zt with the loop running on the frequencies `at`.

    Below the blocks' sweep Zt keeps its magnitude at the sweep's start, with the sign of its real part,
    as the eye extends it to DC, and the loop's ratio shapes it."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    at = np.asarray(at, dtype=float)
    if np.any(at > frequency[-1] * (1 + 1e-9)):
        raise ModelError(f"asked for {at.max():.4g} Hz, above the simulated {frequency[-1]:.4g} Hz")
    below = at < frequency[0] * (1 - 1e-9)
    open_loop = np.empty(len(at), dtype=complex)
    open_loop[below] = np.abs(response[0]) * np.sign(response[0].real)
    open_loop[~below] = interpolate(frequency, response, at[~below])
    return open_loop * ratio_at(ratio_frequency, ratio, at)
