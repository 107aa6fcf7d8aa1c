"""Phase margin of a return ratio T(f), taken as the smallest over every 0 dB crossing.

The closed loop is 1/(1 + T), so a crossing's margin is 180 degrees plus the phase of T there,
with the phase unwrapped from the lowest frequency, where T must be positive and real.
"""

import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.common import MeasureError, read_columns


def crossings(freq, ratio):
    """Frequency and phase margin at each crossing of |T| through 1, in order of frequency."""
    magnitude_db = 20 * np.log10(np.abs(ratio))
    if not np.any(magnitude_db >= 0) or not np.any(magnitude_db <= 0):
        side = "above" if np.all(magnitude_db >= 0) else "below"
        raise MeasureError(f"|T| stays {side} 0 dB, from {magnitude_db.min():.1f} to {magnitude_db.max():.1f} dB")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    start = (phase[0] + 180) % 360 - 180
    if abs(start) > 90:
        raise MeasureError(f"T is negative at {freq[0]:.3g} Hz (phase {start:.0f} deg); check the probe's sign")
    phase += start - phase[0]
    log_freq = np.log10(freq)
    found = []
    for index in range(len(freq) - 1):
        here, there = magnitude_db[index], magnitude_db[index + 1]
        if here == 0:
            found.append((freq[index], 180 + phase[index]))
            continue
        if here * there < 0:
            share = here / (here - there)
            at = log_freq[index] + share * (log_freq[index + 1] - log_freq[index])
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            found.append((10 ** at, 180 + angle))
    if magnitude_db[-1] == 0:
        found.append((freq[-1], 180 + phase[-1]))
    return found


def phase_margin(freq, ratio):
    found = crossings(freq, ratio)
    return min(margin for _, margin in found), found


def read_ratio(path):
    data = read_columns(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the smallest phase margin over every 0 dB crossing of each loop file "
        "(wrdata columns: frequency, Re T, Im T; relative names are read in $SIGNOFF_DIR).")
    parser.add_argument("loops", nargs="+", metavar="FIGURE=FILE",
                        help="figure name and loop file, for example pm_tia_deg=loop_tia_sig.txt")
    parser.add_argument("--note", action="append", default=[], metavar="FIGURE=FILE",
                        help="a loop that is reported only; no crossing is printed as a note")
    args = parser.parse_args(argv)
    failed = False
    for item, required in [(loop, True) for loop in args.loops] + [(note, False) for note in args.note]:
        figure, _, path = item.partition("=")
        if not figure or not path:
            parser.error(f"{item}: expected FIGURE=FILE")
        try:
            margin, found = phase_margin(*read_ratio(path))
        except MeasureError as error:
            if required or "0 dB" not in str(error):
                print(f"error: {figure} from {path}: {error}", file=sys.stderr)
                failed = True
            else:
                print(f"note: {figure} from {path}: {error}")
            continue
        places = ", ".join(f"{margin_at:.1f} deg at {freq / 1e9:.2f} GHz" for freq, margin_at in found)
        print(f"note: {figure} crossings: {places}")
        print(f"{figure} = {margin:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
