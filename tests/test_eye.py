import os
import tempfile
import unittest
import unittest.mock

import numpy as np

from measure import eye
from measure.common import MeasureError, read_columns
from measure.prbs import balanced_levels, densify, drive_pwl, prbs7

CASES = os.path.join(os.path.dirname(__file__), "cases")
START = 1.3e-6
BIT = 100e-12


def received(bits, one, zero, delay=37e-12, tau=0.0, edge=20e-12, step=0.5e-12, levels=None):
    """The drive waveform scaled to output levels, delayed, and optionally through one real pole.

    levels, where given, replaces the drive with one level a bit (0 for a zero, 1 for a one)."""
    points = np.array(drive_pwl(bits, START, BIT, edge, 1.0))
    time = np.arange(START - 0.3e-9, START + (len(bits) + 12) * BIT, step)
    level = np.interp(time - delay, points[:, 0], points[:, 1])
    if levels is not None:
        index = np.floor((time - delay - START) / BIT).astype(int)
        inside = (index >= 0) & (index < len(bits))
        level = np.where(inside, np.asarray(levels)[np.clip(index, 0, len(bits) - 1)], 0.0)
    if tau:
        filtered = np.empty_like(level)
        state = level[0]
        for index, value in enumerate(level):
            state += (value - state) * step / tau
            filtered[index] = state
        level = filtered
    return time, zero + (one - zero) * level


class Prbs(unittest.TestCase):
    def test_sequence(self):
        bits = prbs7(254)
        self.assertEqual(bits[:127], bits[127:])
        self.assertEqual(sum(bits[:127]), 64)
        self.assertEqual(bits[:10], [1, 1, 1, 1, 1, 1, 1, 0, 0, 0])

    def test_drive_edges(self):
        points = drive_pwl([0, 1, 1, 0], START, BIT, 20e-12, 60.0)
        self.assertEqual(points[-1][1], 0.0)
        self.assertIn((START + BIT + 20e-12, 60.0), points)
        self.assertIn((START + 3 * BIT + 20e-12, 0.0), points)
        times = [time for time, _ in points]
        self.assertEqual(times, sorted(set(times)))

    def test_dense_drive_keeps_the_waveform(self):
        points = drive_pwl(prbs7(20), START, BIT, 20e-12, 60.0)
        dense = np.array(densify(points, 5e-12))
        sparse = np.array(points)
        self.assertLessEqual(np.diff(dense[dense[:, 0] >= START, 0]).max(), 5.01e-12)
        probe = np.linspace(START - 1e-9, START + 22 * BIT, 4001)
        self.assertTrue(np.allclose(np.interp(probe, *dense.T), np.interp(probe, *sparse.T)))
        self.assertEqual(dense[1, 0], START)

    def test_balanced_levels(self):
        bits = prbs7(127)
        high, low = balanced_levels(bits, 60.0)
        self.assertAlmostEqual(high - low, 60.0)
        self.assertAlmostEqual(64 * high + 63 * low, 0.0, places=9)
        self.assertAlmostEqual(high, 60.0 * 63 / 127)
        with self.assertRaises(ValueError):
            balanced_levels([1, 1, 1], 60.0)

    def test_balanced_drive_rests_at_zero(self):
        points = drive_pwl([1, 0, 0], START, BIT, 20e-12, 2.0, -1.0)
        self.assertEqual(points[0][1], 0.0)
        self.assertIn((START + 20e-12, 2.0), points)
        self.assertIn((START + BIT + 20e-12, -1.0), points)
        self.assertEqual(points[-1], (START + 3 * BIT + 20e-12, 0.0))

    def test_committed_balanced_pattern_is_generated(self):
        from measure import prbs
        committed = os.path.join(os.path.dirname(CASES), "..", "benches", "prbs7_balanced.inc")
        with unittest.mock.patch("builtins.print") as printed:
            prbs.main(["--balanced", "--high", "1", "--start", "0.5e-9", "--grid", "0", "--source", "Vpattern pattern 0"])
        lines = [call.args[0] for call in printed.call_args_list]
        with open(committed) as handle:
            self.assertEqual(handle.read().splitlines(), lines)

    def test_edges_only_pattern_has_no_points_between_edges(self):
        from measure import prbs
        with unittest.mock.patch("builtins.print") as printed:
            prbs.main(["--start", "0.5e-9", "--grid", "0", "--bits", "3"])
        rows = [call.args[0] for call in printed.call_args_list if call.args[0].startswith("+ ") and
                not call.args[0].startswith("+ )")]
        times = [float(row.split()[1]) for row in rows]
        # Three ones from the all-ones seed: dark, the rising edge, the fall after the pattern and the tail
        self.assertEqual(len(times), 6)
        self.assertEqual(times[:2], [0.0, 0.5e-9])
        self.assertAlmostEqual(times[2], 0.5e-9 + 20e-12)

    def test_committed_drive_is_generated(self):
        from measure import prbs
        committed = os.path.join(os.path.dirname(CASES), "..", "benches", "prbs7.inc")
        with unittest.mock.patch("builtins.print") as printed:
            prbs.main(["--grid", "25e-12"])
        lines = [call.args[0] for call in printed.call_args_list]
        with open(committed) as handle:
            self.assertEqual(handle.read().splitlines(), lines)


class Eye(unittest.TestCase):
    bits = prbs7(127)

    def test_clean_eye_known_answer(self):
        time, volts = received(self.bits, 0.05, -0.04)
        delay, opening, errors, mean = eye.measure(time, volts, self.bits, START, BIT, 500e-12)
        self.assertEqual(errors, 0)
        expected_mean = -0.04 + 0.09 * (64 / 127)
        self.assertAlmostEqual(mean, expected_mean, delta=2e-4)
        self.assertAlmostEqual(opening, 2 * (0.05 - expected_mean), delta=5e-4)
        self.assertGreater(delay, 37e-12 + 20e-12)
        self.assertLess(delay, 37e-12 + BIT)

    def worst_bit(self, index, level):
        levels = [float(bit) for bit in self.bits]
        levels[index] = level
        time, volts = received(self.bits, 0.05, -0.05, levels=levels)
        return eye.measure(time, volts, self.bits, START, BIT, 200e-12)

    def test_worst_bit_early_or_late(self):
        ones = [index for index, bit in enumerate(self.bits) if bit]
        zeros = [index for index, bit in enumerate(self.bits) if not bit]
        for index, level, bound in [(ones[1], 0.8, 0.03), (ones[-2], 0.8, 0.03),
                                    (zeros[1], 0.3, -0.02), (zeros[-2], 0.3, -0.02)]:
            _, opening, errors, mean = self.worst_bit(index, level)
            self.assertEqual(errors, 0)
            self.assertAlmostEqual(opening, 2 * abs(bound - mean), delta=3e-4, msg=f"bit {index}")

    def test_half_swing_halves_eye(self):
        full = eye.measure(*received(self.bits, 0.05, -0.05, tau=30e-12), self.bits, START, BIT, 500e-12)
        half = eye.measure(*received(self.bits, 0.025, -0.025, tau=30e-12), self.bits, START, BIT, 500e-12)
        self.assertAlmostEqual(half[1] / full[1], 0.5, delta=0.01)
        self.assertLess(full[1], 0.1)

    def test_inverted_output_is_all_errors(self):
        time, volts = received(self.bits, -0.05, 0.05)
        _, opening, errors, _ = eye.measure(time, volts, self.bits, START, BIT, 50e-12)
        self.assertLess(opening, 0)
        self.assertGreater(errors, 50)

    def test_one_bit_late_pattern_fails(self):
        late = [0] + self.bits[:-1]
        time, volts = received(late, 0.05, -0.05, delay=0.0)
        _, opening, errors, _ = eye.measure(time, volts, self.bits, START, BIT, 90e-12)
        self.assertLess(opening, 0)
        self.assertGreater(errors, 10)

    def test_flipped_bit_is_one_error(self):
        flipped = list(self.bits)
        flipped[60] = 1 - flipped[60]
        time, volts = received(flipped, 0.05, -0.05)
        _, opening, errors, _ = eye.measure(time, volts, self.bits, START, BIT, 500e-12)
        self.assertEqual(errors, 1)
        self.assertLess(opening, 0)

    def test_fixed_threshold_known_answer(self):
        time, volts = received(self.bits, 0.05, -0.03)
        _, opening, errors, threshold = eye.measure(time, volts, self.bits, START, BIT, 500e-12, threshold=0.0)
        self.assertEqual((errors, threshold), (0, 0.0))
        self.assertAlmostEqual(opening, 0.06, delta=5e-4)
        _, opening, errors, _ = eye.measure(time, volts, self.bits, START, BIT, 500e-12, threshold=0.01)
        self.assertAlmostEqual(opening, 0.08, delta=5e-4)

    def test_mean_above_zero_fails_at_zero(self):
        time, volts = received(self.bits, 0.105, 0.01)
        _, opening, errors, _ = eye.measure(time, volts, self.bits, START, BIT, 500e-12)
        self.assertEqual(errors, 0)
        _, opening, errors, _ = eye.measure(time, volts, self.bits, START, BIT, 500e-12, threshold=0.0)
        self.assertEqual(errors, 63)
        self.assertAlmostEqual(opening, -0.02, delta=5e-4)

    def test_threshold_not_a_number_fails(self):
        time, volts = received(self.bits, 0.05, -0.05)
        with self.assertRaisesRegex(MeasureError, "not a number"):
            eye.measure(time, volts, self.bits, START, BIT, 500e-12, threshold=float("nan"))

    def test_short_waveform_fails(self):
        time, volts = received(self.bits, 0.05, -0.05)
        keep = time < START + 130 * BIT
        with self.assertRaisesRegex(MeasureError, "is needed"):
            eye.measure(time[keep], volts[keep], self.bits, START, BIT, 500e-12)


class EyeFiles(unittest.TestCase):
    def test_command(self):
        bits = prbs7(127)
        time, volts = received(bits, 0.05, -0.05)
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        self.addCleanup(os.unlink, handle.name)
        np.savetxt(handle, np.column_stack([time, volts]))
        handle.close()
        with unittest.mock.patch("builtins.print") as printed:
            self.assertEqual(eye.main([handle.name]), 0)
        lines = [call.args[0] for call in printed.call_args_list]
        self.assertIn("bit_errors = 0", lines)
        value = [line for line in lines if line.startswith("eye_mv = ")][0]
        self.assertAlmostEqual(float(value.split("=")[1]), 100.0, delta=1.0)

    def test_repeated_time_point(self):
        data = read_columns(os.path.join(CASES, "eye_repeated_time.txt"), 2, repeats=True)
        self.assertEqual(data[:, 0].tolist(), [1e-9, 2e-9, 3e-9])
        self.assertEqual(data[1, 1], 0.021)
        with self.assertRaisesRegex(MeasureError, "does not rise"):
            read_columns(os.path.join(CASES, "eye_repeated_time.txt"), 2)
        with self.assertRaisesRegex(MeasureError, "does not rise"):
            read_columns(os.path.join(CASES, "eye_falling_time.txt"), 2, repeats=True)

    def test_missing_and_garbled(self):
        self.assertEqual(eye.main(["/nonexistent/wave.txt"]), 1)
        self.assertEqual(eye.main([os.path.join(CASES, "eye_text.txt")]), 1)


if __name__ == "__main__":
    unittest.main()
