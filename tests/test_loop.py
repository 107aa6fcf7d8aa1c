import os
import tempfile
import unittest
import unittest.mock

import numpy as np

from measure import loop
from measure.common import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQ = np.logspace(6, 11, 2001)


def two_pole(gain, first, second):
    s = 1j * FREQ
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(gain, first, second):
    low, high = 1.0, 1e13
    for _ in range(200):
        middle = np.sqrt(low * high)
        size = gain / np.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if size > 1 else (low, middle)
    return 180 - np.degrees(np.arctan(low / first) + np.arctan(low / second))


def shaped(magnitude_db, phase_deg):
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))


def three_crossings(margins):
    """|T| crosses 0 dB at 4, 9 and 13 GHz; the phase passes the given margins there."""
    points = np.log10([1e6, 4e9, 9e9, 13e9, 1e11])
    magnitude = np.interp(np.log10(FREQ), points, [20, 0, -6, 0, -30])
    magnitude = np.where((FREQ > 4e9) & (FREQ < 13e9),
                         np.interp(np.log10(FREQ), np.log10([4e9, 6e9, 9e9, 11e9, 13e9]), [0, -3, 0, 3, 0]),
                         magnitude)
    phase = np.interp(np.log10(FREQ), np.log10([1e6, 4e9, 9e9, 13e9, 1e11]),
                      [0] + [margin - 180 for margin in margins] + [-300])
    return shaped(magnitude, phase)


class PhaseMargin(unittest.TestCase):
    def test_two_pole_known_answer(self):
        for gain, first, second in [(10, 1e9, 20e9), (30, 0.5e9, 8e9)]:
            expected = two_pole_margin(gain, first, second)
            margin, found = loop.phase_margin(FREQ, two_pole(gain, first, second))
            self.assertEqual(len(found), 1)
            self.assertAlmostEqual(margin, expected, delta=0.2)

    def test_half_gain_moves_margin(self):
        full, _ = loop.phase_margin(FREQ, two_pole(30, 0.5e9, 8e9))
        half, _ = loop.phase_margin(FREQ, two_pole(15, 0.5e9, 8e9))
        self.assertGreater(half - full, 5)

    def test_three_crossings_worst_last(self):
        margin, found = loop.phase_margin(FREQ, three_crossings([80, 65, 40]))
        self.assertEqual(len(found), 3)
        self.assertAlmostEqual(margin, 40, delta=0.5)
        self.assertAlmostEqual(found[0][1], 80, delta=0.5)

    def test_three_crossings_worst_first_and_middle(self):
        margin, _ = loop.phase_margin(FREQ, three_crossings([40, 65, 80]))
        self.assertAlmostEqual(margin, 40, delta=0.5)
        margin, _ = loop.phase_margin(FREQ, three_crossings([70, 35, 60]))
        self.assertAlmostEqual(margin, 35, delta=0.5)

    def test_phase_past_minus_180_is_negative_margin(self):
        margin, _ = loop.phase_margin(FREQ, three_crossings([80, 65, -20]))
        self.assertAlmostEqual(margin, -20, delta=0.5)

    def test_crossing_frequency(self):
        _, found = loop.phase_margin(FREQ, three_crossings([80, 65, 40]))
        self.assertAlmostEqual(found[1][0] / 1e9, 9, delta=0.05)

    def test_negative_loop_gain_fails(self):
        with self.assertRaisesRegex(MeasureError, "negative"):
            loop.phase_margin(FREQ, -two_pole(10, 1e9, 20e9))

    def test_no_crossing_fails(self):
        with self.assertRaisesRegex(MeasureError, "stays below"):
            loop.phase_margin(FREQ, two_pole(0.5, 1e9, 20e9))
        with self.assertRaisesRegex(MeasureError, "stays below"):
            loop.phase_margin(FREQ, -two_pole(0.1, 1e9, 20e9))
        with self.assertRaisesRegex(MeasureError, "stays above"):
            loop.phase_margin(FREQ, 2 + 0 * FREQ)


class LoopFiles(unittest.TestCase):
    def write(self, ratio):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        for freq, value in zip(FREQ, ratio):
            handle.write(f" {freq:.8e} {value.real:.8e} {value.imag:.8e}\n")
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_command_prints_each_figure(self):
        first = self.write(three_crossings([80, 65, 40]))
        second = self.write(two_pole(10, 1e9, 20e9))
        with unittest.mock.patch("builtins.print") as printed:
            status = loop.main([f"pm_tia_deg={first}", f"pm_tia_deg={second}"])
        lines = [call.args[0] for call in printed.call_args_list]
        figures = [line for line in lines if line.startswith("pm_tia_deg = ")]
        self.assertEqual(status, 0)
        self.assertEqual(len(figures), 2)
        self.assertAlmostEqual(float(figures[0].split("=")[1]), 40, delta=0.5)

    def test_missing_file_fails(self):
        self.assertEqual(loop.main(["pm_tia_deg=/nonexistent/loop.txt"]), 1)

    def test_garbled_files_fail(self):
        for name in ["loop_garbled.txt", "loop_short_row.txt"]:
            with self.assertRaises(MeasureError):
                loop.read_ratio(os.path.join(CASES, name))
            self.assertEqual(loop.main([f"pm_tia_deg={os.path.join(CASES, name)}"]), 1)

    def test_note_without_crossing_passes(self):
        quiet = self.write(-two_pole(0.1, 1e9, 20e9))
        self.assertEqual(loop.main([f"pm_tia_deg={self.write(two_pole(10, 1e9, 20e9))}",
                                    "--note", f"pm_postamp_cm_deg={quiet}"]), 0)


if __name__ == "__main__":
    unittest.main()
