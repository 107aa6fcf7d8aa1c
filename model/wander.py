"""The model's eye over a long PRBS31 record, with the restore loop's high-pass and so its baseline wander.

With the loop running, Zt(f) becomes Zt(f) H(f), H being the loop's ratio (model/restore.py), which is
Zt(f) less Zt(f) (1 - H(f)). The output at bit k is then the sample s_k of the receiver without the loop
(the pulse response of Zt(f) superposed over the bits, as the PRBS7 eye has it, but aperiodic) less the
wander w_k. H departs from one only below a few MHz, where Zt(f) is flat and a bit is a thousandth of a
period or less, so the wander is 1 - H applied to the drive's bit levels times Zt at DC, one sample a
bit, by FFT over the record. The threshold is zero, because H(0) = 0 leaves the output no mean.
"""

import numpy as np
from scipy.signal import oaconvolve

from model import specification
from model.eye import pulse_response
from model.response import ModelError
from model.restore import ratio_at

PRBS31_LENGTH = 31
PRBS31_TAP = 28

# Five time constants of a 950 Hz corner, below which the loop would take too long to settle
MAX_SETTLE_BITS = 2 ** 23

# The record and the bits it settles on are rounded up to a multiple of this, for the FFT
RECORD_BLOCK = 2 ** 16


def fibonacci(count, length, tap, state):
    """Bits of the Fibonacci register x^length + x^tap + 1, the oldest stage first out, as measure/prbs.py
    has PRBS7. The output obeys out[n + length] = out[n] ^ out[n + length - tap], so it is filled in blocks
    of `tap` bits at a time."""
    if not 0 < tap < length:
        raise ValueError("the tap must lie between 0 and the register's length")
    if not 0 < state < 2 ** length:
        raise ValueError(f"the seed must be a nonzero {length}-bit value")
    bits = np.empty(max(count, length), dtype=np.uint8)
    bits[:length] = [state >> (length - 1 - index) & 1 for index in range(length)]
    offset = length - tap
    for start in range(length, count, tap):
        stop = min(start + tap, count)
        bits[start:stop] = bits[start - length:stop - length] ^ bits[start - length + offset:stop - length + offset]
    return bits[:count]


def prbs31(count, state=2 ** 31 - 1, before=0):
    """PRBS31 (x^31 + x^28 + 1): the `before` bits that precede the seed's state in the sequence, then
    `count` bits from it. The preceding bits come from the reversed register, x^31 + x^3 + 1, whose seed is
    the state read backwards."""
    forward = fibonacci(count, PRBS31_LENGTH, PRBS31_TAP, state)
    if not before:
        return forward
    reversed_state = int(format(state, f"0{PRBS31_LENGTH}b")[::-1], 2)
    backward = fibonacci(PRBS31_LENGTH + before, PRBS31_LENGTH, PRBS31_LENGTH - PRBS31_TAP, reversed_state)
    return np.concatenate((backward[PRBS31_LENGTH:][::-1], forward))


def dc_value(frequency, response):
    """Zt at DC as the eye extends it: its lowest simulated magnitude, with the sign of its real part."""
    response = np.asarray(response, dtype=complex)
    return float(np.abs(response[0]) * np.sign(response[0].real))


def bit_taps(pulse, samples_per_bit, delay, before=8):
    """The pulse response at `delay` plus whole bits, from `before` bits ahead of it, over one period."""
    count = len(pulse) // samples_per_bit
    shifts = np.arange(-before, count - before)
    return pulse[(delay + shifts * samples_per_bit) % len(pulse)]


def samples(bits, taps, before=8):
    """Output at each bit's sampling instant, without the loop: the taps superposed over the bits."""
    full = oaconvolve(np.asarray(bits, dtype=float), taps)
    return full[before:before + len(bits)]


def wander(levels, ratio_frequency, ratio, bit_time=specification.BIT_TIME):
    """The bit levels through 1 - H, H being the loop's ratio, one sample a bit. The levels are taken as
    repeating, so the record must start with bits on which the loop settles."""
    levels = np.asarray(levels, dtype=float)
    harmonics = np.fft.rfftfreq(len(levels), bit_time)
    spectrum = np.fft.rfft(levels) * (1 - ratio_at(ratio_frequency, ratio, harmonics))
    return np.fft.irfft(spectrum, len(levels))


def margins(output, bits):
    """Distance of each sample from zero on its bit's side, negative for an error."""
    return np.where(np.asarray(bits) == 1, 1.0, -1.0) * output


class LongEye:
    """The eye at 1e-12 over `count` bits of PRBS31 from the all-ones state, threshold at zero, with the
    loop's ratio H on ratio_frequency and its corner in Hz.

    A pattern generator starts there, and the pattern's longest run and its slowest disparity lie in the
    first million bits after it. The loop settles on at least five time constants of bits that precede
    that state in the sequence, so the record starts as it does in a pattern that runs without end.
    Other bits can be given with the number of them to settle on."""

    def __init__(self, frequency, response, ratio_frequency, ratio, corner, noise_sigma, swing,
                 count=specification.PRBS31_BITS, step=1e-12, max_delay=500e-12, coarse=5e-12,
                 bits=None, settle=None):
        self.samples_per_bit = int(round(specification.BIT_TIME / step))
        if abs(self.samples_per_bit * step - specification.BIT_TIME) > 1e-6 * step:
            raise ModelError("the time step must divide the bit time")
        if not corner > 0:
            raise ModelError(f"the restore loop's corner is not positive: {corner}")
        if bits is None:
            least = max(specification.PULSE_BITS, int(np.ceil(5 / (2 * np.pi * corner * specification.BIT_TIME))))
            if least > MAX_SETTLE_BITS:
                raise ModelError(f"the restore loop's corner of {corner:.4g} Hz would take {least} bits to settle")
            settle = -(-(count + least) // RECORD_BLOCK) * RECORD_BLOCK - count
            bits = prbs31(count, before=settle)
        bits = np.asarray(bits)
        if settle is None or not specification.PULSE_BITS <= settle < len(bits):
            raise ModelError(f"the record of {len(bits)} bits needs {specification.PULSE_BITS} or more, "
                             f"and fewer than all, to settle on")
        self.settle, self.count = settle, len(bits) - settle
        self.bits = bits[settle:]

        # Pulse over a period long enough that its tail has died out
        period = specification.PULSE_BITS * specification.BIT_TIME
        _, self.pulse = pulse_response(frequency, response, period, step)

        # Wander, the same at every sampling delay
        levels = dc_value(frequency, response) * specification.PEAK_TO_PEAK_CURRENT * bits
        self.wander = wander(levels, ratio_frequency, ratio)[settle:]
        self.wander_pp = float(np.ptp(self.wander))

        # Sampling delay: a coarse search, then every step around the best
        coarse_step = int(round(coarse / step))
        last = int(round(max_delay / step))
        self.results = {}
        best = self.search(bits, range(0, last + 1, coarse_step))
        best = self.search(bits, range(max(0, best - coarse_step + 1), min(last, best + coarse_step - 1) + 1))
        self.delay = best * step
        self.errors, self.eye = self.results[best]
        self.swing = swing
        self.noise_sigma = noise_sigma
        self.opening = self.eye - 2 * specification.ERROR_RATE_Q * noise_sigma

    def search(self, bits, delays):
        """The delay (in steps) with the fewest errors, and among those the widest eye."""
        best = None
        for delay in delays:
            if delay not in self.results:
                output = samples(bits, bit_taps(self.pulse, self.samples_per_bit, delay))[self.settle:]
                distance = margins(output - self.wander, self.bits)
                self.results[delay] = (int(np.count_nonzero(distance < 0)), 2 * float(distance.min()))
            errors, eye = self.results[delay]
            if best is None or (errors, -eye) < (self.results[best][0], -self.results[best][1]):
                best = delay
        return best

    @property
    def opening_pct(self):
        return 100 * self.opening / self.swing
