import os
import shutil
import tempfile
import unittest

import numpy as np

from model import eye, ladder, noise, spice, specification
from model.receiver import Receiver, in_rms
from model.response import ModelError, bandwidth, decibels, integrate, interpolate
from model.stability import edwards_sinsky, from_impedances, tia_with_coil

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = np.geomspace(10e6, 30e9, 174)               # as ngspice's ac dec 50 10meg 30g
NOISE_FREQUENCY = 10e6 * 10 ** (np.arange(174) / 50)    # as its noise dec 50 10meg 30g
RESTORE_FREQUENCY = np.geomspace(1e3, 30e9, 375)        # as its ac dec 50 1k 30g
RESTORE_CORNER = 40e3
BOLTZMANN = 1.380649e-23


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


# A receiver with known blocks, written as the model's runs would write it

class Blocks:
    """Zin = 100 ohm || 150 fF; x = -1 kohm, one pole at 50 GHz; post-amplifier -2, one pole at 40 GHz;
    amplifier noise e = 1 nV/rtHz, i = 10 pA/rtHz, correlated by 0.3 at 30 degrees."""

    voltage_density = 1e-9 ** 2
    current_density = 10e-12 ** 2
    correlation = 0.3 * np.sqrt(1e-9 ** 2 * 10e-12 ** 2) * np.exp(0.5j)
    temperature = 27.0

    def input_impedance(self, f):
        return 1 / (1 / 100 + 2j * np.pi * f * 150e-15)

    def x_difference(self, f):
        return -1000 / (1 + 1j * f / 50e9)

    def postamp(self, f):
        return -2 / (1 + 1j * f / 40e9)

    def transfer(self, f):
        return self.x_difference(f) * self.postamp(f)

    def level(self, impedance):
        """|Zs|^2 Si + Se + 2 Re(Zs G)"""
        return (np.abs(impedance) ** 2 * self.current_density + self.voltage_density
                + 2 * (impedance * self.correlation).real)

    def source(self, f, coil=True):
        """The ladder seen back from in, and the share of the photocurrent that reaches a short there."""
        capacitor = 1 / (2j * np.pi * f * specification.PHOTODIODE_CAPACITANCE)
        series = specification.PHOTODIODE_RESISTANCE
        if coil:
            series = series + specification.COIL_RESISTANCE + 2j * np.pi * f * specification.COIL_INDUCTANCE
        return capacitor + series, capacitor / (capacitor + series)

    def chain(self, f, coil=True):
        """Zt by the current divider of the photocurrent between the junction and the rest."""
        impedance, share = self.source(f, coil)
        return share * impedance / (impedance + self.input_impedance(f)) * self.transfer(f)

    def chain_noise(self, f):
        impedance, _ = self.source(f)
        thermal = 4 * BOLTZMANN * (self.temperature + 273.15) * impedance.real
        return (np.abs(self.transfer(f) / (impedance + self.input_impedance(f))) ** 2
                * (self.level(impedance) + thermal))


def write_complex(path, frequency, *vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, np.real(vector), np.imag(vector)]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def restore_loop(f, corner=RESTORE_CORNER):
    """A first-order high-pass"""
    return 1j * f / corner / (1 + 1j * f / corner)


def write_runs(folder, blocks=None, chain=None):
    blocks = blocks or Blocks()
    f, fn = FREQUENCY, NOISE_FREQUENCY
    zin = blocks.input_impedance(f)
    x_signal = blocks.x_difference(f) * 0.9
    write_complex(os.path.join(folder, "blocks_ac.txt"), f, zin, x_signal, x_signal - blocks.x_difference(f),
                  blocks.transfer(f) / 2, -blocks.transfer(f) / 2)
    write_complex(os.path.join(folder, "port2_ac.txt"), f, 0.02 * zin, 25 / (1 + 1j * f / 60e9))
    for name, resistance, capacitance in spice.NOISE_SOURCES:
        impedance = noise.source_impedance(fn, resistance, capacitance)
        if name == "open":
            density = np.abs(blocks.transfer(fn)) ** 2 * blocks.current_density
        else:
            density = (np.abs(blocks.transfer(fn) / (impedance + blocks.input_impedance(fn))) ** 2
                       * blocks.level(impedance))
        np.savetxt(os.path.join(folder, f"blocks_noise_{name}.txt"), np.column_stack([fn, np.sqrt(density)]),
                   fmt="%.10e")
    chain = chain or blocks.chain
    # The chain's outputs are per volt of drive, 1 uA of photocurrent.
    write_complex(os.path.join(folder, "chain_ac.txt"), f, chain(f) * 0.5e-6, -chain(f) * 0.5e-6)
    write_complex(os.path.join(folder, "chain_shorted_ac.txt"), f, blocks.chain(f, coil=False) * 0.5e-6,
                  -blocks.chain(f, coil=False) * 0.5e-6)
    np.savetxt(os.path.join(folder, "chain_noise.txt"), np.column_stack([fn, np.sqrt(blocks.chain_noise(fn))]),
               fmt="%.10e")
    fr = RESTORE_FREQUENCY
    closed = blocks.chain(fr) * restore_loop(fr)
    write_complex(os.path.join(folder, "restore_ac.txt"), fr, closed * 0.5e-6, -closed * 0.5e-6)
    return "\n".join(f"dc_output code{code} {level}" for code, level in ((32, -0.001), (0, 0.068), (63, -0.07)))


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.log = write_runs(self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def receiver(self, log=None):
        return Receiver(spice.Simulations(self.folder, self.log if log is None else log), Blocks.temperature)


# Response figures

def single_pole_bandwidth(pole):
    """Where one pole falls 3 dB below its value at 100 MHz, as the ac bench reads the bandwidth."""
    return pole * np.sqrt(10 ** 0.3 * (1 + (specification.MID_BAND / pole) ** 2) - 1)


class SinglePole(unittest.TestCase):
    def test_bandwidth(self):
        for pole in (2e9, 7.3e9, 15e9):
            found = bandwidth(FREQUENCY, 1000 / (1 + 1j * FREQUENCY / pole))
            self.assertAlmostEqual(found / single_pole_bandwidth(pole), 1, delta=5e-4)

    def test_integrated_noise(self):
        pole, density = 5e9, 10e-12 ** 2
        response = 1000 / (1 + 1j * NOISE_FREQUENCY / pole)
        output = np.abs(response) ** 2 * density
        low, high = specification.NOISE_BAND
        middle = 1000 / np.sqrt(1 + (specification.MID_BAND / pole) ** 2)
        expected = np.sqrt(density * pole * (np.arctan(high / pole) - np.arctan(low / pole))) * 1000 / middle
        self.assertAlmostEqual(in_rms(NOISE_FREQUENCY, output, middle) / expected, 1, delta=1e-4)

    def test_power_law_exact(self):
        for exponent in (-1, 0, 2):
            found = integrate(NOISE_FREQUENCY, NOISE_FREQUENCY ** exponent, 20e6, 7e9)
            expected = (np.log(7e9 / 20e6) if exponent == -1
                        else (7e9 ** (exponent + 1) - 20e6 ** (exponent + 1)) / (exponent + 1))
            self.assertAlmostEqual(found / expected, 1, delta=1e-9)

    def test_no_crossing_fails(self):
        with self.assertRaises(ModelError):
            bandwidth(FREQUENCY, 1000 / (1 + 1j * FREQUENCY / 60e9))

    def test_outside_sweep_fails(self):
        with self.assertRaises(ModelError):
            interpolate(FREQUENCY, FREQUENCY, [1e6])
        with self.assertRaises(ModelError):
            integrate(NOISE_FREQUENCY, NOISE_FREQUENCY, 10e6, 30e9)


# Ladder

class Ladder(unittest.TestCase):
    def test_butterworth_cutoff(self):
        """150 fF, 3 nH and 200 ohm: a second-order Butterworth, |H|^2 = 1 / (1 + (f / f0)^4), whose
        cutoff f0 is 1 / (2 pi sqrt(LC)), 7.50 GHz; read 3 dB below its 100 MHz value."""
        network = ladder.input_ladder(FREQUENCY, 150e-15, 0.0, 3e-9, 0.0)
        cutoff = 1 / (2 * np.pi * np.sqrt(3e-9 * 150e-15))
        expected = cutoff * (10 ** 0.3 * (1 + (specification.MID_BAND / cutoff) ** 4) - 1) ** 0.25
        found = bandwidth(FREQUENCY, ladder.current_transfer(network, np.full(len(FREQUENCY), 200.0)))
        self.assertAlmostEqual(found / expected, 1, delta=5e-4)
        self.assertAlmostEqual(cutoff / 1e9, 7.50, delta=0.01)

    def test_coil_shorted_single_pole(self):
        network = ladder.input_ladder(FREQUENCY, 150e-15, 0.0, coil_shorted=True)
        found = bandwidth(FREQUENCY, ladder.current_transfer(network, np.full(len(FREQUENCY), 100.0)))
        self.assertAlmostEqual(found / single_pole_bandwidth(1 / (2 * np.pi * 100 * 150e-15)), 1, delta=5e-4)

    def test_specification_ladder(self):
        """The design notes' ladder on 100 ohm and the TIA's 150 fF: about 11 GHz with 0.8 dB of peaking,
        and near 5.3 GHz with the coil shorted (the voltage across the termination)."""
        termination = 1 / (1 / 100 + 2j * np.pi * FREQUENCY * 150e-15)
        with_coil = ladder.current_transfer(ladder.input_ladder(FREQUENCY), termination) * termination
        shorted = ladder.current_transfer(ladder.input_ladder(FREQUENCY, coil_shorted=True), termination) * termination
        self.assertAlmostEqual(bandwidth(FREQUENCY, with_coil) / 1e9, 11, delta=0.3)
        self.assertAlmostEqual(decibels(with_coil).max() - decibels(with_coil)[0], 0.8, delta=0.1)
        self.assertAlmostEqual(bandwidth(FREQUENCY, shorted) / 1e9, 5.3, delta=0.2)

    def test_source_impedance(self):
        blocks = Blocks()
        network = ladder.input_ladder(FREQUENCY)
        impedance, share = blocks.source(FREQUENCY)
        np.testing.assert_allclose(ladder.source_impedance(network), impedance, rtol=1e-9)
        np.testing.assert_allclose(ladder.short_circuit_transfer(network), share, rtol=1e-9)


# Edwards-Sinsky factor

class EdwardsSinsky(unittest.TestCase):
    def test_textbook_example(self):
        """The microwave active-circuit textbook, section 14.6, example 14.1: mu1 1.1887, mu2 1.0435."""
        s = np.array([[[polar(0.760, 28), polar(0.144, -84)], [polar(1.647, -84), polar(0.410, 23)]]])
        mu1, mu2 = edwards_sinsky(s)
        self.assertAlmostEqual(mu1[0], 1.1887, delta=0.003)
        self.assertAlmostEqual(mu2[0], 1.0435, delta=0.003)

    def test_matched_attenuator(self):
        """S11 = S22 = 0, S21 = S12 = a: mu = 1 / a^2, 4 for a 6 dB pad."""
        mu1, mu2 = edwards_sinsky(np.array([[[0, 0.5], [0.5, 0]]]))
        self.assertAlmostEqual(mu1[0], 4.0)
        self.assertAlmostEqual(mu2[0], 4.0)

    def test_unilateral_ports_apart(self):
        """With S12 = 0, mu1 = 1 / |S22| and mu2 = 1 / |S11|, so a swapped port shows."""
        mu1, mu2 = edwards_sinsky(np.array([[[0.5, 0], [3.0, 0.25]]]))
        self.assertAlmostEqual(mu1[0], 4.0)
        self.assertAlmostEqual(mu2[0], 2.0)

    def test_coil_on_port_one(self):
        """A unilateral TIA behind the coil: mu2 follows Zin plus the coil, mu1 the output alone."""
        f = FREQUENCY
        impedance = np.zeros((len(f), 2, 2), dtype=complex)
        impedance[:, 0, 0] = Blocks().input_impedance(f)
        impedance[:, 1, 0] = -1000
        impedance[:, 1, 1] = 25
        mu1, mu2 = edwards_sinsky(tia_with_coil(f, impedance).s)
        port1 = (impedance[:, 0, 0] + specification.COIL_RESISTANCE
                 + 2j * np.pi * f * specification.COIL_INDUCTANCE)
        s11 = (port1 - 50) / (port1 + 50)
        np.testing.assert_allclose(mu1, np.full(len(f), 1 / abs((25 - 50) / (25 + 50))), rtol=1e-6)
        np.testing.assert_allclose(mu2, 1 / np.abs(s11), rtol=1e-6)

    def test_impedances_round_trip(self):
        impedance = np.array([[[100, 2], [-1000, 25]]] * len(FREQUENCY), dtype=complex)
        np.testing.assert_allclose(from_impedances(FREQUENCY, impedance).z, impedance, rtol=1e-9, atol=1e-9)


# The eye

class Eye(unittest.TestCase):
    def test_flat_response(self):
        """A flat 1 kohm: the eye is the whole 60 mV, less 2 x 7.03 sigma; the threshold is 64/127 of it.
        (The two poles that extend Zt above 30 GHz round the edges a little.)"""
        model = eye.Eye(FREQUENCY, np.full(len(FREQUENCY), 1000.0 + 0j), noise_sigma=1e-3)
        self.assertAlmostEqual(model.eye, 0.060, delta=0.6e-3)
        self.assertAlmostEqual(model.threshold, 0.060 * 64 / 127, delta=1e-5)
        self.assertEqual(model.errors, 0)
        self.assertAlmostEqual(model.opening_pct, 100 * (model.eye - 2 * 7.03e-3) / 0.060, delta=1e-9)

    def test_slow_response_closes(self):
        """A 2 GHz pole leaves the eye well short of the swing; a 20 GHz one hardly at all."""
        slow = eye.Eye(FREQUENCY, 1000 / (1 + 1j * FREQUENCY / 2e9), noise_sigma=0.0)
        fast = eye.Eye(FREQUENCY, 1000 / (1 + 1j * FREQUENCY / 20e9), noise_sigma=0.0)
        self.assertLess(slow.opening_pct, 80)
        self.assertGreater(fast.opening_pct, 95)

    def test_delay_found(self):
        """A pure delay of 230 ps is found as the best sampling delay, between the edges."""
        delayed = 1000 * np.exp(-2j * np.pi * FREQUENCY * 230e-12)
        model = eye.Eye(FREQUENCY, delayed, noise_sigma=0.0)
        self.assertGreaterEqual(model.delay, 250e-12)
        self.assertLessEqual(model.delay, 330e-12)
        self.assertAlmostEqual(model.eye, 0.060, delta=1e-3)


# The composed receiver against the chain

class Composition(Folder):
    def test_matches_hand_composition(self):
        receiver = self.receiver()
        figures = dict(receiver.figures())
        blocks = Blocks()
        expected = 20 * np.log10(abs(blocks.chain(np.array([specification.MID_BAND]))[0]))
        # A factor of 2 in the transimpedance would move it by 6 dB.
        self.assertAlmostEqual(figures["model_zt_dbohm"], expected, delta=0.01)
        self.assertAlmostEqual(figures["chain_zt_dbohm"], expected, delta=0.01)
        self.assertLess(figures["bw_error_pct"], 0.05)
        self.assertAlmostEqual(figures["model_in_rms_ua"] / figures["chain_in_rms_ua"], 1, delta=2e-3)
        self.assertAlmostEqual(figures["model_rin_ohm"], 100, delta=0.5)
        self.assertAlmostEqual(figures["model_tia_x_dbohm"], 60, delta=0.01)
        self.assertAlmostEqual(figures["model_postamp_db"], 20 * np.log10(2), delta=0.01)
        self.assertAlmostEqual(figures["lsb_mv"], 138 / 63, delta=1e-6)
        self.assertAlmostEqual(figures["restore_corner_khz"], 40 / np.sqrt(10 ** 0.3 - 1), delta=0.05)
        # The wander takes a little off the PRBS7 eye, and no more than a few percent of the swing.
        self.assertEqual(figures["model_prbs31_errors"], 0)
        self.assertLess(figures["eye_prbs31_pct"], figures["eye_opening_pct"])
        self.assertGreater(figures["eye_prbs31_pct"], figures["eye_opening_pct"] - 5)
        self.assertGreater(figures["model_prbs31_wander_mv"], 0)

    def test_loop_closed_curve(self):
        """The model with the loop running follows the chain from 1 kHz to 30 GHz."""
        receiver = self.receiver()
        _, header, (frequency, chain, model) = [curve for curve in receiver.curves()
                                                if curve[0] == "restore_transimpedance.csv"][0]
        self.assertEqual(header, "frequency_hz,chain_dbohm,model_dbohm")
        np.testing.assert_allclose(frequency, RESTORE_FREQUENCY)
        np.testing.assert_allclose(model, chain, atol=0.05)
        self.assertLess(chain[0], chain[-100] - 25)

    def test_correlated_noise_recovered(self):
        receiver = self.receiver()
        voltage, current, correlation = receiver.amplifier_noise
        np.testing.assert_allclose(voltage, Blocks.voltage_density, rtol=1e-3)
        # The block transfer is interpolated from the ac sweep's frequencies onto the noise runs'.
        np.testing.assert_allclose(current, Blocks.current_density, rtol=1e-3)
        np.testing.assert_allclose(correlation, Blocks.correlation, rtol=2e-3)

    def test_model_low_is_an_error(self):
        """A model 40 % below the chain gives +40 %, which fails the lone maximum of 10."""
        blocks = Blocks()
        self.log = write_runs(self.folder, chain=lambda f: blocks.chain(0.6 * f))
        figures = dict(self.receiver().figures())
        self.assertAlmostEqual(figures["bw_error_pct"], 40, delta=0.5)


class BadOutputs(Folder):
    def replace(self, name, case):
        shutil.copy(os.path.join(CASES, case), os.path.join(self.folder, name))

    def test_missing_file(self):
        os.remove(os.path.join(self.folder, "port2_ac.txt"))
        with self.assertRaisesRegex(ModelError, "no such file"):
            self.receiver()

    def test_garbled_rows(self):
        for case in ("model_garbled.txt", "model_short_row.txt", "model_nan.txt", "model_empty.txt"):
            with self.subTest(case=case):
                self.log = write_runs(self.folder)
                self.replace("blocks_ac.txt", case)
                with self.assertRaises(ModelError):
                    self.receiver()

    def test_short_sweep(self):
        data = np.loadtxt(os.path.join(self.folder, "chain_ac.txt"))
        np.savetxt(os.path.join(self.folder, "chain_ac.txt"), data[:-20], fmt="%.10e")
        with self.assertRaisesRegex(ModelError, "sweep"):
            self.receiver()

    def test_other_frequencies(self):
        data = np.loadtxt(os.path.join(self.folder, "chain_noise.txt"))
        data[5, 0] *= 1.001
        np.savetxt(os.path.join(self.folder, "chain_noise.txt"), data, fmt="%.10e")
        with self.assertRaisesRegex(ModelError, "frequencies"):
            self.receiver()

    def test_restore_missing_or_garbled(self):
        os.remove(os.path.join(self.folder, "restore_ac.txt"))
        with self.assertRaisesRegex(ModelError, "no such file"):
            self.receiver()
        for case in ("model_garbled.txt", "model_short_row.txt", "model_nan.txt", "model_empty.txt"):
            with self.subTest(case=case):
                self.replace("restore_ac.txt", case)
                with self.assertRaises(ModelError):
                    self.receiver()

    def test_restore_from_10_mhz(self):
        """The restore run's sweep must start at 1 kHz, as the chain's others start at 10 MHz."""
        shutil.copy(os.path.join(self.folder, "chain_ac.txt"), os.path.join(self.folder, "restore_ac.txt"))
        with self.assertRaisesRegex(ModelError, "sweep"):
            self.receiver()

    def test_loop_not_running(self):
        """With the loop cleared the chain stays flat down to 1 kHz, and no corner is read."""
        closed = Blocks().chain(RESTORE_FREQUENCY)
        write_complex(os.path.join(self.folder, "restore_ac.txt"), RESTORE_FREQUENCY, closed * 0.5e-6,
                      -closed * 0.5e-6)
        with self.assertRaisesRegex(ModelError, "does not fall"):
            self.receiver()

    def test_offsets_missing_or_garbled(self):
        with open(os.path.join(CASES, "model_offsets_missing.log")) as handle:
            missing = handle.read()
        with open(os.path.join(CASES, "model_offsets_garbled.log")) as handle:
            garbled = handle.read()
        for log in (missing, garbled):
            with self.assertRaises(ModelError):
                self.receiver(log)


# Decks and runs

class Decks(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def netlist(self, cells):
        path = os.path.join(self.folder, "cells.spice")
        with open(path, "w") as handle:
            handle.write("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
        return path

    def test_analog_top_drops_cells(self):
        text = spice.analog_top(self.netlist(spice.BLOCKS))
        includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
        self.assertEqual(len(includes), 1)
        self.assertTrue(includes[0].endswith("sg13g2_stdcell.spice"))
        self.assertNotIn("$PDK_ROOT", includes[0])
        self.assertIn(".subckt afe ", text)

    def test_netlist_lacking_a_cell(self):
        with self.assertRaisesRegex(ModelError, "coil"):
            spice.analog_top(self.netlist(["core", "dac", "comparator", "bias"]))

    def test_deck_errors_fail(self):
        with self.assertRaisesRegex(ModelError, "could not find|exited"):
            spice.run(self.folder, "broken", ["broken", ".include nowhere.sp", "R1 a 0 1k", ".end"], [])

    def test_missing_output_fails(self):
        lines = ["quiet", "I1 0 a dc 0 ac 1", "R1 a 0 1k", ".control", "ac dec 5 1meg 1g", ".endc", ".end"]
        with self.assertRaisesRegex(ModelError, "wrote no"):
            spice.run(self.folder, "quiet", lines, ["quiet_ac.txt"])

    def test_decks_include_header_and_netlist(self):
        environment = spice.Environment(self.folder, "/run/header.spice", "/run/cells.spice", 27.0, "tt")
        for name, (deck, _) in spice.DECKS.items():
            with self.subTest(deck=name):
                text = "\n".join(deck(environment))
                self.assertIn(".include /run/header.spice", text)
                self.assertIn(".include /run/cells.spice", text)
                self.assertIn("set num_threads=1", text)
                self.assertNotIn("circuits/", text)

    def test_restore_deck(self):
        """The loop runs (restore_en high through 100 ohm), on 30 uA of average photocurrent, from 1 kHz."""
        environment = spice.Environment(self.folder, "/run/header.spice", "/run/cells.spice", 27.0, "tt")
        lines = spice.restore_deck(environment)
        self.assertIn("Rrestore high restore_en 100", lines)
        self.assertIn("Vhigh high 0 {vddd}", lines)
        self.assertIn("Vdrive drive 0 dc 30 ac 1", lines)
        self.assertIn("ac dec 50 1000 3e+10", lines)
        self.assertNotIn(f".include {os.path.join(spice.BENCHES, 'logic_code32.inc')}", lines)
        self.assertIn("restore", spice.BLOCKS)

    def test_environment_needs_signoff(self):
        with self.assertRaises(ModelError):
            spice.Environment.from_variables({"SIGNOFF_DIR": "/tmp"})


class Plots(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        """A finished sign-off run: the model's files at each corner, the top bench's wave and the rssi
        sweeps, nominal at tt and by sample at slow and fast."""
        from model.__main__ import write_curves, write_figures
        from measure.prbs import drive_pwl, prbs7
        from model import plots
        cls.template = tempfile.mkdtemp()
        blocks = os.path.join(cls.template, "blocks")
        os.makedirs(blocks)
        receiver = Receiver(spice.Simulations(blocks, write_runs(blocks)), Blocks.temperature)
        figures = receiver.figures()
        for corner in plots.CORNERS:
            where = os.path.join(cls.template, "run", "spec", "model", corner)
            os.makedirs(where)
            write_curves(where, receiver.curves())
            write_figures(where, figures)
        points = np.array(drive_pwl(prbs7(127), plots.TOP_START, 100e-12, 20e-12, 0.1))
        time = np.arange(plots.TOP_START - 1e-9, plots.TOP_START + 15e-9, 1e-12)
        os.makedirs(os.path.join(cls.template, "run", "spec", "top", "tt"))
        np.savetxt(os.path.join(cls.template, "run", "spec", "top", "tt", "top_wave.txt"),
                   np.column_stack([time, np.interp(time, points[:, 0], points[:, 1])]))
        for name in ("tt", "slow_sample_10", "slow_sample_2", "fast_sample_1"):
            os.makedirs(os.path.join(cls.template, "run", "spec", "rssi", name))
            shutil.copy(os.path.join(CASES, "rssi_sweep.txt"), os.path.join(cls.template, "run", "spec", "rssi", name))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.template)

    def run_folder(self, rssi=True):
        run = os.path.join(tempfile.mkdtemp(), "run")
        self.addCleanup(shutil.rmtree, os.path.dirname(run))
        shutil.copytree(os.path.join(self.template, "run"), run)
        if not rssi:
            shutil.rmtree(os.path.join(run, "spec", "rssi"))
        return run

    def pictures(self, folder):
        return sorted(name for name in os.listdir(folder) if name.endswith(".png"))

    def test_missing_run_fails(self):
        from model import plots
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "spec", "model", "tt"))
            self.assertEqual(plots.main([folder, "--out", folder]), 1)
            self.assertEqual(self.pictures(folder), [])

    def test_every_picture(self):
        from model import plots
        run = self.run_folder()
        self.assertEqual(plots.main([run, "--out", run]), 0)
        self.assertEqual(self.pictures(run), sorted(plots.PICTURES))
        self.assertIn("rssi.png", plots.PICTURES)
        self.assertIn("restore_transimpedance.png", plots.PICTURES)

    def test_rssi_run_chosen(self):
        """The nominal run where there is one, or else the lowest-numbered sample."""
        from model import plots
        run = self.run_folder()
        self.assertEqual(plots.rssi_run(run, "tt")[0], "nominal")
        self.assertEqual(plots.rssi_run(run, "slow")[0], "sample 2")
        which, photocurrent, current = plots.rssi_run(run, "fast")
        self.assertEqual(which, "sample 1")
        np.testing.assert_allclose(photocurrent, [50e-6, 100e-6, 200e-6, 500e-6, 1e-3])
        np.testing.assert_allclose(current / photocurrent, 0.1, rtol=0.03)

    def test_rssi_missing_fails(self):
        from model import plots
        run = self.run_folder(rssi=False)
        self.assertEqual(plots.main([run, "--out", run]), 1)
        self.assertEqual(self.pictures(run), [])

    def test_rssi_garbled_fails(self):
        from model import plots
        for case in ("rssi_sweep_truncated.txt", "rssi_sweep_garbled.txt", "model_empty.txt"):
            with self.subTest(case=case):
                with self.assertRaises(plots.PlotError):
                    plots.read_sweep(os.path.join(CASES, case))


if __name__ == "__main__":
    unittest.main()
