"""Vertical eye and bit errors of the received PRBS7, with the decision threshold at the signal mean or
at a fixed level.

The receiver is dark before and after the pattern, so the signal mean is the dark level plus the area
of the response above it, over the length of the pattern. This is the mean of the same pattern repeated
without end, and it does not depend on the delay through the receiver. Each bit is sampled once, at one
delay after its launch common to every bit, swept in steps of 1 ps. The eye is twice the smallest
distance of a sample from the threshold on its correct side (negative when a bit is wrong). The delay
with the fewest errors, and among those the widest eye, is reported. A fixed threshold (zero, for a
receiver whose restore loop removes the average photocurrent) replaces the mean where it is given.
"""

import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.common import MeasureError, read_columns
from measure.prbs import prbs7


def average(time, volts, start, end, step=1e-12):
    grid = np.linspace(start, end, int(round((end - start) / step)) + 1)
    return np.trapezoid(np.interp(grid, time, volts), grid) / (end - start)


def signal_mean(time, volts, count, start, bit_time, dark, tail):
    dark_level = average(time, volts, start - dark, start)
    span = count * bit_time + tail
    return dark_level + (average(time, volts, start, start + span) - dark_level) * span / (count * bit_time)


def eye_at(time, volts, bits, start, bit_time, delay, mean):
    samples = np.interp(start + delay + bit_time * np.arange(len(bits)), time, volts)
    sign = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    margins = sign * (samples - mean)
    return 2 * margins.min(), int(np.count_nonzero(margins < 0))


def measure(time, volts, bits, start, bit_time, max_delay, dark=200e-12, tail=1e-9, step=1e-12, threshold=None):
    """Best delay, its eye (V), bit errors and threshold (V); fewest errors first, then the widest eye.

    threshold, where given (V), is used in place of the signal mean."""
    if max_delay > tail:
        raise MeasureError("the largest delay must not pass the tail after the pattern")
    end = start + len(bits) * bit_time + tail
    if time[0] > start - dark or time[-1] < end:
        raise MeasureError(f"the waveform spans {time[0]:.4g} s to {time[-1]:.4g} s, "
                           f"but {start - dark:.4g} s to {end:.4g} s is needed")
    if threshold is None:
        mean = signal_mean(time, volts, len(bits), start, bit_time, dark, tail)
    elif np.isfinite(threshold):
        mean = float(threshold)
    else:
        raise MeasureError(f"the threshold {threshold} is not a number")
    best = None
    for delay in np.arange(0.0, max_delay + step / 2, step):
        eye, errors = eye_at(time, volts, bits, start, bit_time, delay, mean)
        if best is None or (errors, -eye) < (best[2], -best[1]):
            best = (delay, eye, errors, mean)
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print eye_mv and bit_errors of the received PRBS7 "
                                     "(wrdata columns: time, differential output in V; a relative name is "
                                     "read in $SIGNOFF_DIR).")
    parser.add_argument("wave")
    parser.add_argument("--start", type=float, default=1.3e-6, help="launch of the first bit, s")
    parser.add_argument("--bit", type=float, default=100e-12, help="bit time, s")
    parser.add_argument("--bits", type=int, default=127)
    parser.add_argument("--max-delay", type=float, default=500e-12, help="largest delay tried, s")
    parser.add_argument("--dark", type=float, default=200e-12, help="dark time read before the pattern, s")
    parser.add_argument("--tail", type=float, default=1e-9, help="time read after the pattern, s")
    parser.add_argument("--threshold", type=float, help="fixed decision threshold, V (default: the signal mean)")
    args = parser.parse_args(argv)
    try:
        data = read_columns(args.wave, 2, repeats=True)
        delay, eye, errors, mean = measure(data[:, 0], data[:, 1], prbs7(args.bits), args.start,
                                           args.bit, args.max_delay, args.dark, args.tail,
                                           threshold=args.threshold)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: sampled {delay * 1e12:.0f} ps after each launch, threshold {mean * 1e3:.2f} mV")
    print(f"eye_mv = {eye * 1e3:.3f}")
    print(f"bit_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
