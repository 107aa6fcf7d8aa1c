"""The input ladder as a scikit-rf network: photodiode junction, its series resistance and the coil.

Port 1 is the photodiode junction, where the photocurrent flows, and port 2 is the TIA input `in`. With
the ladder's ABCD matrix [[A, B], [C, D]] (port 2's current taken out of the ladder) and the TIA's input
impedance Zin on port 2:

    photocurrent = C V2 + D I2 and V2 = Zin I2, so I2 / photocurrent = 1 / (C Zin + D)

Seen back from port 2 with the photocurrent off (port 1 open), the source impedance is D / C, and the
current that the photocurrent drives into a short on port 2 is photocurrent / D.
"""

import numpy as np
import skrf

from model import specification
from model.response import ModelError


def line(frequency):
    """Lumped elements on the model's frequency points, with S-parameters on the reference impedance."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(frequency <= 0):
        raise ModelError("the ladder needs two or more positive frequencies")
    grid = skrf.Frequency.from_f(frequency, unit="hz")
    return skrf.media.DefinedGammaZ0(grid, z0=specification.REFERENCE_IMPEDANCE)


def coil(frequency, inductance=specification.COIL_INDUCTANCE, resistance=specification.COIL_RESISTANCE):
    """The coil, its inductance in series with its loss, from the photodiode's anode to `in`."""
    elements = line(frequency)
    return elements.inductor(inductance) ** elements.resistor(resistance)


def input_ladder(frequency, capacitance=specification.PHOTODIODE_CAPACITANCE,
                 photodiode_resistance=specification.PHOTODIODE_RESISTANCE,
                 inductance=specification.COIL_INDUCTANCE, coil_resistance=specification.COIL_RESISTANCE,
                 coil_shorted=False):
    """Photodiode junction (port 1) to `in` (port 2): a shunt capacitance, then the resistances and the coil.

    With coil_shorted the coil is left out, as the ac bench shorts it, and the photodiode's own
    resistance stays."""
    elements = line(frequency)
    network = elements.shunt_capacitor(capacitance) ** elements.resistor(photodiode_resistance)
    if not coil_shorted:
        network = network ** coil(frequency, inductance, coil_resistance)
    return network


def abcd(network):
    matrix = network.a
    return matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]


def current_transfer(network, termination):
    """Current into the termination on port 2 over the current fed into port 1: 1 / (C Zin + D)."""
    _, _, c, d = abcd(network)
    return 1 / (c * np.asarray(termination) + d)


def source_impedance(network):
    """Impedance seen back into port 2 with port 1 open: D / C."""
    _, _, c, d = abcd(network)
    return d / c


def short_circuit_transfer(network):
    """Current into a short on port 2 over the current fed into port 1: 1 / D."""
    _, _, _, d = abcd(network)
    return 1 / d
