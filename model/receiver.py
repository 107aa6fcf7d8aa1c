"""The receiver composed from its block simulations, and the chain on transistors beside it.

    Zt(f) = (current into in / photocurrent) x (v(xsig) - v(xdum)) / current into in
            x (v(outp) - v(outn)) / (v(xsig) - v(xdum))

The first factor is the ladder (model/ladder.py) terminated by the TIA's input impedance Zin(f); the two
others are the TIA's transfer to x with the post-amplifier as its load and the post-amplifier's
differential response with its real load, both from the run that drives a current into `in`. The
composition is exact for a linear circuit, because the ladder meets the receiver at `in` alone; what
remains is the difference between the specification's ladder and the netlists of the photodiode and coil.

With the restore loop running, Zt(f) takes the loop's ratio below the blocks' sweep (model/restore.py),
and the PRBS31 eye takes the wander that follows from it (model/wander.py).
"""

import functools

import numpy as np

from model import specification
from model.eye import Eye
from model.ladder import current_transfer, input_ladder
from model.noise import amplifier_noise, input_referred_density, source_impedance
from model.restore import closed_loop, loop_ratio, low_corner
from model.response import bandwidth, decibels, integrate, interpolate
from model.stability import edwards_sinsky, tia_with_coil
from model.wander import LongEye


def in_rms(frequency, output_density, transimpedance_mid):
    """Output noise integrated over the noise band, over the mid-band transimpedance (A rms)."""
    return np.sqrt(integrate(frequency, output_density, *specification.NOISE_BAND)) / transimpedance_mid


class Receiver:
    def __init__(self, simulations, temperature):
        runs = simulations
        self.frequency = frequency = runs.frequency

        # Blocks
        self.input_impedance = runs.input_impedance
        self.tia_to_x = runs.x_difference
        self.postamp = runs.output / runs.x_difference
        self.block_transfer = runs.output

        # Model
        self.ladder = input_ladder(frequency)
        self.input_current = current_transfer(self.ladder, self.input_impedance)
        self.transimpedance = self.input_current * self.tia_to_x * self.postamp
        shorted = input_ladder(frequency, coil_shorted=True)
        self.transimpedance_shorted = current_transfer(shorted, self.input_impedance) * self.tia_to_x * self.postamp

        # Model noise, on the noise runs' frequencies
        self.noise_frequency = noise_frequency = runs.noise_frequency
        _, _, open_density = runs.noise_densities["open"]
        sources = [(source_impedance(noise_frequency, resistance, capacitance), density)
                   for name, (resistance, capacitance, density) in runs.noise_densities.items() if name != "open"]
        self.amplifier_noise = amplifier_noise(
            noise_frequency, open_density, sources, interpolate(frequency, self.block_transfer, noise_frequency),
            interpolate(frequency, self.input_impedance, noise_frequency))
        self.input_noise_density = input_referred_density(input_ladder(noise_frequency), *self.amplifier_noise,
                                                          temperature)
        self.output_noise_density = (np.abs(interpolate(frequency, self.transimpedance, noise_frequency)) ** 2
                                     * self.input_noise_density)
        # The decision circuit sees the whole output noise, so the eye takes it over the whole sweep.
        self.noise_sigma = np.sqrt(integrate(noise_frequency, self.output_noise_density,
                                             noise_frequency[0], noise_frequency[-1]))

        # Edwards-Sinsky factor of the coil and TIA two-port: port 1 at the anode, port 2 at xsig
        impedance = np.empty((len(frequency), 2, 2), dtype=complex)
        impedance[:, 0, 0], impedance[:, 1, 0] = runs.input_impedance, runs.x_signal
        impedance[:, 0, 1], impedance[:, 1, 1] = runs.reverse_input, runs.x_signal_driven
        self.two_port = tia_with_coil(frequency, impedance)
        self.mu1, self.mu2 = edwards_sinsky(self.two_port.s)

        # Eye
        self.eye = Eye(frequency, self.transimpedance, self.noise_sigma)

        # Restore loop, its corner from the chain with the loop running
        self.restore_frequency = runs.restore_frequency
        self.restore_chain = runs.restore_output
        self.restore_corner = low_corner(self.restore_frequency, self.restore_chain)
        self.loop_ratio = loop_ratio(self.restore_frequency, self.restore_chain)
        self.restore_model = closed_loop(frequency, self.transimpedance, *self.loop_ratio, self.restore_frequency)

        # Chain on transistors
        self.chain = runs.chain_output
        self.chain_shorted = runs.chain_shorted_output
        self.chain_noise_density = runs.chain_noise_density
        self.chain_input_noise_density = (self.chain_noise_density
                                          / np.abs(interpolate(frequency, self.chain, noise_frequency)) ** 2)
        self.chain_noise_sigma = np.sqrt(integrate(noise_frequency, self.chain_noise_density,
                                                   noise_frequency[0], noise_frequency[-1]))

        self.levels = runs.levels

    @functools.cached_property
    def long_eye(self):
        return LongEye(self.frequency, self.transimpedance, *self.loop_ratio, self.restore_corner,
                       self.noise_sigma, self.eye.swing)

    def mid(self, response):
        return abs(interpolate(self.frequency, response, specification.MID_BAND))

    def figures(self):
        """Name and value of each figure, in the order printed."""
        model_bw = bandwidth(self.frequency, self.transimpedance, specification.MID_BAND)
        chain_bw = bandwidth(self.frequency, self.chain, specification.MID_BAND)
        lowest = int(np.argmin(self.mu1))
        levels = self.levels
        return [
            ("model_zt_dbohm", 20 * np.log10(self.mid(self.transimpedance))),
            ("model_bw_ghz", model_bw / 1e9),
            ("model_bw_shorted_ghz", bandwidth(self.frequency, self.transimpedance_shorted,
                                               specification.MID_BAND) / 1e9),
            ("model_in_rms_ua", in_rms(self.noise_frequency, self.output_noise_density,
                                       self.mid(self.transimpedance)) * 1e6),
            ("model_rin_ohm", interpolate(self.frequency, self.input_impedance, specification.MID_BAND).real),
            ("model_tia_x_dbohm", 20 * np.log10(self.mid(self.tia_to_x))),
            ("model_postamp_db", 20 * np.log10(self.mid(self.postamp))),
            ("chain_zt_dbohm", 20 * np.log10(self.mid(self.chain))),
            ("chain_bw_ghz", chain_bw / 1e9),
            ("chain_bw_shorted_ghz", bandwidth(self.frequency, self.chain_shorted, specification.MID_BAND) / 1e9),
            ("chain_in_rms_ua", in_rms(self.noise_frequency, self.chain_noise_density, self.mid(self.chain)) * 1e6),
            ("bw_error_pct", abs(model_bw - chain_bw) / chain_bw * 100),
            ("model_eye_mv", self.eye.eye * 1e3),
            ("model_swing_mv", self.eye.swing * 1e3),
            ("model_noise_sigma_mv", self.noise_sigma * 1e3),
            ("chain_noise_sigma_mv", self.chain_noise_sigma * 1e3),
            ("model_eye_errors", self.eye.errors),
            ("model_eye_delay_ps", self.eye.delay * 1e12),
            ("model_eye_threshold_mv", self.eye.threshold * 1e3),
            ("eye_opening_pct", self.eye.opening_pct),
            ("restore_corner_khz", self.restore_corner / 1e3),
            ("model_prbs31_eye_mv", self.long_eye.eye * 1e3),
            ("model_prbs31_wander_mv", self.long_eye.wander_pp * 1e3),
            ("model_prbs31_errors", self.long_eye.errors),
            ("model_prbs31_delay_ps", self.long_eye.delay * 1e12),
            ("eye_prbs31_pct", self.long_eye.opening_pct),
            ("es_mu_min", float(self.mu1[lowest])),
            ("es_mu_min_ghz", float(self.frequency[lowest]) / 1e9),
            ("es_mu2_min", float(np.min(self.mu2))),
            ("offset_mv", levels[32] * 1e3),
            ("range_low_mv", levels[0] * 1e3),
            ("range_high_mv", levels[63] * 1e3),
            ("lsb_mv", abs(levels[63] - levels[0]) / 63 * 1e3),
        ]

    def curves(self):
        """Name, header and columns of each CSV file for the datasheet."""
        noise_frequency = self.noise_frequency
        eye_step = 2  # samples of the 1 ps grid
        return [
            ("transimpedance.csv",
             "frequency_hz,chain_dbohm,chain_coil_shorted_dbohm,model_dbohm,model_coil_shorted_dbohm",
             [self.frequency, decibels(self.chain), decibels(self.chain_shorted), decibels(self.transimpedance),
              decibels(self.transimpedance_shorted)]),
            ("input_noise.csv", "frequency_hz,chain_pa_per_rthz,model_pa_per_rthz",
             [noise_frequency, np.sqrt(self.chain_input_noise_density) * 1e12,
              np.sqrt(self.input_noise_density) * 1e12]),
            ("model_eye.csv", "time_ps,output_mv",
             [self.eye.time[::eye_step] * 1e12, self.eye.output[::eye_step] * 1e3]),
            ("stability.csv", "frequency_hz,mu1,mu2", [self.frequency, self.mu1, self.mu2]),
            ("restore_transimpedance.csv", "frequency_hz,chain_dbohm,model_dbohm",
             [self.restore_frequency, decibels(self.restore_chain), decibels(self.restore_model)]),
        ]
