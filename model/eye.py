"""The model's eye: the pulse response of Zt(f) superposed over the repeated PRBS7 pattern.

The pattern repeats without end, so the output is periodic over the pattern's length, and Zt(f) is
needed only at the pattern's harmonics, k / (127 bits x 100 ps), up to half the sampling rate. Zt(f) is
simulated from 10 MHz to 30 GHz; to invert it, it is extended:
- at DC (the only harmonic below 10 MHz) by its 10 MHz magnitude, with the sign of its real part there.
  The receiver is DC coupled, and the DC term only sets the output's mean, which the threshold follows,
  so it does not move the eye;
- above 30 GHz by two more poles, its magnitude falling as (30 GHz / f)^2 from its 30 GHz value, with
  its phase going on at the group delay it has at 30 GHz. There the drive's own spectrum is small (20 ps
  edges put its first null at 50 GHz) and Zt is 48 dB below mid-band at tt: setting Zt to zero above
  30 GHz instead moved the eye by 0.02 mV.
Between simulated points the magnitude is interpolated in dB over log frequency and the unwrapped phase
linearly in frequency.

The threshold is the signal mean, every bit is sampled at one delay after its launch, and the eye is
twice the smallest distance of a sample from the threshold on its correct side, as measure/eye.py reads
the transistors' eye. The delay with the fewest errors, and among those the widest eye, is taken.
"""

import numpy as np

from measure.prbs import prbs7
from model import specification
from model.response import ModelError, interpolate


def extended(frequency, response, harmonics):
    """Zt at the harmonics (uniform, from 0 Hz), extended below and above the simulated band."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    harmonics = np.asarray(harmonics, dtype=float)
    magnitude = np.abs(response)
    phase = np.unwrap(np.angle(response))
    result = np.zeros(len(harmonics), dtype=complex)
    inside = (harmonics >= frequency[0]) & (harmonics <= frequency[-1])
    level = np.interp(np.log(harmonics[inside]), np.log(frequency), np.log(magnitude))
    result[inside] = np.exp(level + 1j * np.interp(harmonics[inside], frequency, phase))
    below = harmonics < frequency[0]
    if np.any(harmonics[below] > 0):
        raise ModelError("the pattern's first harmonic lies below the simulated band")
    result[below] = magnitude[0] * np.sign(response[0].real)
    above = harmonics > frequency[-1]
    delay = -(phase[-1] - phase[-2]) / (2 * np.pi * (frequency[-1] - frequency[-2]))
    result[above] = (magnitude[-1] * (frequency[-1] / harmonics[above]) ** 2
                     * np.exp(1j * (phase[-1] - 2 * np.pi * delay * (harmonics[above] - frequency[-1]))))
    return result


def drive_pulse(time, swing=specification.PEAK_TO_PEAK_CURRENT, bit_time=specification.BIT_TIME,
                edge=specification.EDGE_TIME):
    """One bit of photocurrent launched at time 0: linear edges that start at each bit boundary."""
    rise = np.clip(time / edge, 0, 1)
    fall = np.clip((time - bit_time) / edge, 0, 1)
    return swing * (rise - fall)


def pulse_response(frequency, response, period, step):
    """Output (V) to one bit of the drive, on a grid of `step` over one period of the pattern."""
    count = int(round(period / step))
    time = np.arange(count) * step
    harmonics = np.fft.rfftfreq(count, step)
    spectrum = np.fft.rfft(drive_pulse(time)) * extended(frequency, response, harmonics)
    return time, np.fft.irfft(spectrum, count)


def superpose(pulse, bits, samples_per_bit):
    """The periodic output: one pulse response for each one, each shifted to its bit's launch."""
    output = np.zeros_like(pulse)
    for index, bit in enumerate(bits):
        if bit:
            output += np.roll(pulse, index * samples_per_bit)
    return output


def best_eye(output, bits, samples_per_bit, max_delay_samples):
    """(delay in samples, eye in V, bit errors, threshold in V), threshold at the mean of the output."""
    threshold = float(np.mean(output))
    sign = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    launches = np.arange(len(bits)) * samples_per_bit
    best = None
    for delay in range(max_delay_samples + 1):
        samples = output[(launches + delay) % len(output)]
        margins = sign * (samples - threshold)
        eye, errors = 2 * float(margins.min()), int(np.count_nonzero(margins < 0))
        if best is None or (errors, -eye) < (best[2], -best[1]):
            best = (delay, eye, errors, threshold)
    return best


class Eye:
    """The model's eye for a response Zt(f) (ohm) and an output noise sigma (V)."""

    def __init__(self, frequency, response, noise_sigma, step=1e-12, max_delay=500e-12):
        self.bits = prbs7(specification.PATTERN_BITS)
        self.step = step
        self.samples_per_bit = int(round(specification.BIT_TIME / step))
        if abs(self.samples_per_bit * step - specification.BIT_TIME) > 1e-6 * step:
            raise ModelError("the time step must divide the bit time")
        period = len(self.bits) * specification.BIT_TIME
        self.time, self.pulse = pulse_response(frequency, response, period, step)
        self.output = superpose(self.pulse, self.bits, self.samples_per_bit)
        delay, self.eye, self.errors, self.threshold = best_eye(
            self.output, self.bits, self.samples_per_bit, int(round(max_delay / step)))
        self.delay = delay * step
        # The peak-to-peak signal at mid-band, where the transimpedance is specified
        self.swing = specification.PEAK_TO_PEAK_CURRENT * abs(interpolate(frequency, response, specification.MID_BAND))
        self.noise_sigma = noise_sigma
        self.opening = self.eye - 2 * specification.ERROR_RATE_Q * noise_sigma

    @property
    def opening_pct(self):
        return 100 * self.opening / self.swing
