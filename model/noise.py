"""Noise of the receiver as a noisy two-port behind the ladder.

Seen from `in`, the analog top is a noiseless amplifier with a voltage noise e in series with its input
and a current noise i across it, correlated. Behind a source impedance Zs that carries a short-circuit
current Isc, the current into the amplifier is

    (Isc Zs + i Zs + e) / (Zs + Zin)

so with T the transfer from the current into `in` to the differential output, the output density is

    |T / (Zs + Zin)|^2 N(Zs),   N(Zs) = |Zs|^2 Si + Se + 2 Re(Zs G)

where Si = <|i|^2>, Se = <|e|^2> and G = <i e*>. Four .noise runs of the block simulation, with the
input behind four known noiseless source impedances, give the four real numbers at each frequency: the
open input gives Si, and a short, a resistance and a capacitance give Se, Re G and Im G.

Behind the ladder, Zs is the ladder's impedance seen back from `in` and Isc = photocurrent / D (its ABCD
entry). The ladder's own noise is the thermal noise of its resistances (the coil's loss and the
photodiode's series resistance), 4 k T Re(Zs) in series with Zs, uncorrelated with the amplifier's. The
output density over the signal's, referred to the photocurrent, is then

    |D|^2 (N(Zs) + 4 k T Re(Zs)) / |Zs|^2

This is exact for a linear circuit. Neglected: noise below the lowest simulated frequency (flicker noise
there), and any noise of the photodiode but its series resistance (the bench model has none either).
"""

import numpy as np

from model import ladder
from model.response import ModelError

BOLTZMANN = 1.380649e-23


def source_impedance(frequency, resistance, capacitance):
    """A resistance in series with a capacitance, as the block simulation's source for its noise runs."""
    return resistance + 1 / (2j * np.pi * np.asarray(frequency) * capacitance)


def amplifier_noise(frequency, open_density, source_densities, transfer, input_impedance):
    """Se (V^2/Hz), Si (A^2/Hz) and G (A V/Hz) from output densities (V^2/Hz).

    source_densities holds three or more (source impedance, output density) pairs besides the open run."""
    gain = np.abs(np.asarray(transfer)) ** 2
    if np.any(gain <= 0):
        raise ModelError("the block transfer is zero, so its noise cannot be referred to its input")
    if len(source_densities) < 3:
        raise ModelError("the correlated two-port needs three source impedances besides the open input")
    current_density = np.asarray(open_density) / gain
    rows, measured = [], []
    for impedance, density in source_densities:
        impedance = np.asarray(impedance, dtype=complex)
        rows.append(np.stack([np.ones(len(frequency)), 2 * impedance.real, -2 * impedance.imag], axis=-1))
        level = np.asarray(density) * np.abs(impedance + input_impedance) ** 2 / gain
        measured.append(level - np.abs(impedance) ** 2 * current_density)
    system = np.stack(rows, axis=1)            # (points, runs, 3)
    measured = np.stack(measured, axis=1)      # (points, runs)
    solution = np.array([np.linalg.lstsq(matrix, values, rcond=None)[0]
                         for matrix, values in zip(system, measured)])
    voltage_density = solution[:, 0]
    correlation = solution[:, 1] + 1j * solution[:, 2]
    return voltage_density, current_density, correlation


def amplifier_level(impedance, voltage_density, current_density, correlation):
    """N(Zs) = |Zs|^2 Si + Se + 2 Re(Zs G)."""
    return np.abs(impedance) ** 2 * current_density + voltage_density + 2 * (impedance * correlation).real


def input_referred_density(network, voltage_density, current_density, correlation, temperature_celsius):
    """Noise density (A^2/Hz) referred to the photocurrent, with the ladder network's thermal noise."""
    source = ladder.source_impedance(network)
    thermal = 4 * BOLTZMANN * (temperature_celsius + 273.15) * source.real
    level = amplifier_level(source, voltage_density, current_density, correlation) + thermal
    if np.any(level <= 0):
        raise ModelError("the composed noise density is not positive")
    return level / np.abs(source) ** 2 / np.abs(ladder.short_circuit_transfer(network)) ** 2
