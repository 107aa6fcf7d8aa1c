import unittest

import numpy as np

from measure.prbs import prbs7
from model import specification
from model.response import ModelError, interpolate
from model.restore import closed_loop, loop_ratio, low_corner, ratio_at
from model.wander import LongEye, fibonacci, prbs31, wander

FREQUENCY = np.geomspace(10e6, 30e9, 174)
RESTORE_FREQUENCY = np.geomspace(1e3, 30e9, 375)
PERIOD = 2 ** 31 - 1


def first_order(frequency, corner):
    ratio = 1j * np.asarray(frequency) / corner
    return ratio / (1 + ratio)


def register(count, state):
    """PRBS31 one stage at a time, as measure/prbs.py runs PRBS7."""
    bits = []
    for _ in range(count):
        bits.append(state >> 30 & 1)
        feedback = (state >> 30 ^ state >> 27) & 1
        state = (state << 1 | feedback) & 0x7FFFFFFF
    return bits


def step_matrix():
    """The register's step over GF(2), column i being the state that follows the state 1 << i."""
    matrix = np.zeros((31, 31), dtype=np.int64)
    for stage in range(31):
        following = prbs31(32, state=1 << stage)[1:32]
        matrix[:, stage] = following[::-1]
    return matrix


def gf2_power(matrix, exponent):
    result = np.eye(len(matrix), dtype=np.int64)
    while exponent:
        if exponent & 1:
            result = result @ matrix % 2
        matrix = matrix @ matrix % 2
        exponent >>= 1
    return result


class Prbs31(unittest.TestCase):
    def test_first_bits(self):
        """From all ones: the run of 31 ones, then 28 zeros, 3 ones, 25 zeros and 6 ones."""
        expected = [1] * 31 + [0] * 28 + [1] * 3 + [0] * 25 + [1] * 6
        self.assertEqual(prbs31(len(expected)).tolist(), expected)

    def test_against_register(self):
        for state in (2 ** 31 - 1, 1, 0x5A5A5A5A):
            with self.subTest(state=state):
                self.assertEqual(prbs31(3000, state=state).tolist(), register(3000, state))

    def test_prbs7_by_the_same_register(self):
        self.assertEqual(fibonacci(3 * 127, 7, 6, 0x7F).tolist(), prbs7(3 * 127))

    def test_period(self):
        """The step matrix to the power 2^31 - 1 is the identity. That number is prime, and no nonzero
        state is its own successor, so every nonzero state returns after exactly 2^31 - 1 bits."""
        matrix = step_matrix()
        np.testing.assert_array_equal(gf2_power(matrix, PERIOD), np.eye(31, dtype=np.int64))
        self.assertFalse(np.array_equal(matrix, np.eye(31, dtype=np.int64)))

    def test_no_state_repeats_in_the_record(self):
        bits = prbs31(specification.PRBS31_BITS + 30).astype(np.int64)
        states = np.zeros(specification.PRBS31_BITS, dtype=np.int64)
        for stage in range(31):
            states |= bits[stage:stage + specification.PRBS31_BITS] << (30 - stage)
        self.assertEqual(len(np.unique(states)), specification.PRBS31_BITS)
        self.assertEqual(states[0], 2 ** 31 - 1)

    def test_bits_before_the_seed(self):
        """The bits that precede the seed's state continue the same sequence into it."""
        bits = prbs31(500, state=0x1234567, before=700).astype(int)
        self.assertEqual(bits[700:].tolist(), prbs31(500, state=0x1234567).tolist())
        np.testing.assert_array_equal(bits[31:], bits[:-31] ^ bits[3:-28])

    def test_bad_seed(self):
        with self.assertRaises(ValueError):
            prbs31(10, state=0)
        with self.assertRaises(ValueError):
            prbs31(10, state=2 ** 31)


class Corner(unittest.TestCase):
    def test_first_order(self):
        """|jx / (1 + jx)| is 3 dB down at x = 1 / sqrt(10^0.3 - 1), 0.24 % above the corner."""
        for corner in (3e3, 40e3, 1e6):
            with self.subTest(corner=corner):
                response = 1000 * first_order(RESTORE_FREQUENCY, corner)
                expected = corner / np.sqrt(10 ** 0.3 - 1)
                self.assertAlmostEqual(low_corner(RESTORE_FREQUENCY, response) / expected, 1, delta=5e-4)

    def test_highest_crossing_taken(self):
        """A second high-pass at 5 kHz below one at 200 kHz: the corner is the upper one's."""
        response = first_order(RESTORE_FREQUENCY, 200e3) * first_order(RESTORE_FREQUENCY, 5e3)
        found = low_corner(RESTORE_FREQUENCY, response)
        self.assertGreater(found, 190e3)
        self.assertLess(found, 220e3)

    def test_flat_fails(self):
        """The loop not running leaves Zt flat down to 1 kHz, with no corner to find."""
        with self.assertRaisesRegex(ModelError, "does not fall"):
            low_corner(RESTORE_FREQUENCY, np.full(len(RESTORE_FREQUENCY), 1000.0 + 0j))


class Ratio(unittest.TestCase):
    @staticmethod
    def response(frequency):
        return -2000 * first_order(frequency, 30e3) / (1 + 1j * np.asarray(frequency) / 8e9)

    def setUp(self):
        self.chain = self.response(RESTORE_FREQUENCY)
        self.ratio_frequency, self.ratio = loop_ratio(RESTORE_FREQUENCY, self.chain)

    def test_ratio(self):
        """The chain over its 10 MHz value, up to 10 MHz."""
        self.assertAlmostEqual(self.ratio_frequency[-1], 10e6)
        self.assertAlmostEqual(abs(self.ratio[-1] - 1), 0, delta=1e-12)
        expected = self.response(self.ratio_frequency) / self.response(10e6)
        np.testing.assert_allclose(self.ratio, expected, rtol=1e-5)

    def test_ratio_at(self):
        found = ratio_at(self.ratio_frequency, self.ratio, [0, 1e3, 30e3, 10e6, 1e9])
        self.assertEqual(found[0], 0)
        self.assertAlmostEqual(abs(found[2]), np.sqrt(0.5), delta=1e-3)
        self.assertEqual(found[4], 1)
        with self.assertRaisesRegex(ModelError, "known from"):
            ratio_at(self.ratio_frequency, self.ratio, [0, 500.0])

    def test_closed_loop(self):
        """Below the blocks' sweep Zt keeps its 10 MHz value, with its sign, and the loop shapes it; the
        corner read off the model is the chain's."""
        response = -2000 / (1 + 1j * FREQUENCY / 8e9)
        closed = closed_loop(FREQUENCY, response, self.ratio_frequency, self.ratio, RESTORE_FREQUENCY)
        low = RESTORE_FREQUENCY < 10e6
        np.testing.assert_allclose(closed[low], -abs(response[0]) * self.ratio[:np.count_nonzero(low)], rtol=1e-9)
        np.testing.assert_allclose(closed[~low], interpolate(FREQUENCY, response, RESTORE_FREQUENCY[~low]),
                                   rtol=1e-9)
        self.assertAlmostEqual(low_corner(RESTORE_FREQUENCY, closed) / low_corner(RESTORE_FREQUENCY, self.chain),
                               1, delta=1e-4)
        with self.assertRaises(ModelError):
            closed_loop(FREQUENCY, response, self.ratio_frequency, self.ratio, [40e9])


def flat(frequency=FREQUENCY, ohms=1000.0):
    return np.full(len(frequency), ohms + 0j)


def blocks(high, low, repeats):
    return np.tile(np.concatenate([np.ones(high, dtype=np.uint8), np.zeros(low, dtype=np.uint8)]), repeats)


def high_pass(bits_per_tau):
    """A first-order loop ratio of time constant `bits_per_tau` bits, from 1 kHz to 30 GHz."""
    corner = 1 / (2 * np.pi * bits_per_tau * specification.BIT_TIME)
    return RESTORE_FREQUENCY, first_order(RESTORE_FREQUENCY, corner), corner


class Wander(unittest.TestCase):
    swing = specification.PEAK_TO_PEAK_CURRENT * 1000

    def test_square_wave(self):
        """10000 ones and 10000 zeros through a high-pass of tau = 20000 bits: in the steady state each
        half starts at A / (1 + e^-x) and droops by e^-x, x = 0.5, so the eye is A (1 - tanh(x / 2)) and
        the wander's peak to peak A tanh(x / 2), with A = 60 mV on 1 kohm."""
        model = LongEye(FREQUENCY, flat(), *high_pass(20000), 0.0, self.swing, bits=blocks(10000, 10000, 16),
                        settle=20000)
        self.assertEqual(model.errors, 0)
        self.assertAlmostEqual(model.eye / (self.swing * (1 - np.tanh(0.25))), 1, delta=1e-3)
        self.assertAlmostEqual(model.wander_pp / (self.swing * np.tanh(0.25)), 1, delta=1e-3)

    def test_unequal_halves(self):
        """3000 ones and 7000 zeros, tau = 10000 bits: the ones start at V1 = A (1 - e^-0.7) / (1 - e^-1)
        and the zeros at V2 = A (1 - e^-0.3) / (1 - e^-1) below zero, so the zeros close the eye to
        2 V2 e^-0.7 = 0.407 A, whatever the noise takes off."""
        model = LongEye(FREQUENCY, flat(), *high_pass(10000), 1e-3, self.swing, bits=blocks(3000, 7000, 32),
                        settle=10000)
        expected = 2 * self.swing * (1 - np.exp(-0.3)) / (1 - np.exp(-1)) * np.exp(-0.7)
        self.assertAlmostEqual(model.eye / expected, 1, delta=1e-3)
        self.assertAlmostEqual(model.opening_pct, 100 * (model.eye - 2 * 7.03e-3) / self.swing, delta=1e-9)

    def test_wander_of_a_step(self):
        """A step through 1 - H of a first order is the step's low-pass, 1 - exp(-t / tau)."""
        levels = np.concatenate([np.zeros(20000), np.ones(20000)])
        ratio_frequency, ratio, _ = high_pass(1000)
        found = wander(levels, ratio_frequency, ratio)
        np.testing.assert_allclose(found[20000 + np.array([1000, 2000, 5000])] - found[19999],
                                   1 - np.exp(-np.array([1.0, 2.0, 5.0])), atol=2e-3)

    def test_inverting_receiver(self):
        """A receiver of negative Zt reads the bits wrong at a zero threshold, all but those sampled on an
        edge at the delay with the fewest errors."""
        model = LongEye(FREQUENCY, flat(ohms=-1000.0), *high_pass(20000), 0.0, 0.06,
                        bits=blocks(10000, 10000, 16), settle=20000)
        self.assertGreater(model.errors, 0.99 * model.count)
        self.assertLess(model.eye, 0)

    def test_prbs31_record(self):
        """From all ones, settled on the bits before, in whole blocks for the FFT."""
        model = LongEye(FREQUENCY, flat(), *high_pass(20000), 0.0, self.swing, count=2 ** 17)
        self.assertEqual(model.count, 2 ** 17)
        self.assertGreaterEqual(model.settle, 100000)
        self.assertEqual((model.settle + model.count) % 2 ** 16, 0)
        self.assertEqual(model.bits[:31].tolist(), [1] * 31)
        self.assertEqual(model.errors, 0)
        self.assertGreater(model.wander_pp, 0)

    def test_bad_corner_fails(self):
        ratio_frequency, ratio, _ = high_pass(20000)
        for corner in (0.0, -30e3, 100.0):
            with self.subTest(corner=corner):
                with self.assertRaises(ModelError):
                    LongEye(FREQUENCY, flat(), ratio_frequency, ratio, corner, 0.0, 0.06)

    def test_settling_out_of_range_fails(self):
        for settle in (None, 0, 40000):
            with self.subTest(settle=settle):
                with self.assertRaisesRegex(ModelError, "settle"):
                    LongEye(FREQUENCY, flat(), *high_pass(2000), 0.0, 0.06, bits=blocks(1000, 1000, 20),
                            settle=settle)


if __name__ == "__main__":
    unittest.main()
