"""Edwards-Sinsky stability factors of a two-port (microwave active-circuit textbook, section 14.6).

    mu1 = (1 - |S11|^2) / (|S22 - Delta S11*| + |S12 S21|)
    mu2 = (1 - |S22|^2) / (|S11 - Delta S22*| + |S12 S21|),   Delta = S11 S22 - S12 S21

The two-port is unconditionally stable where mu1 > 1 (equivalently mu2 > 1). mu1 is the distance from the
centre of the load's Smith chart to the nearest load that makes the input reflection reach 1.
"""

import numpy as np
import skrf

from model import specification
from model.ladder import coil, line
from model.response import ModelError


def edwards_sinsky(scattering):
    """mu1 and mu2 of S-parameters shaped (points, 2, 2)."""
    s = np.asarray(scattering, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ModelError("the Edwards-Sinsky factor needs a two-port")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    coupling = np.abs(s12 * s21)
    mu1 = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + coupling)
    mu2 = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + coupling)
    return mu1, mu2


def from_impedances(frequency, impedance):
    """A scikit-rf two-port from Z-parameters (points, 2, 2), on the reference impedance."""
    impedance = np.asarray(impedance, dtype=complex)
    grid = line(frequency).frequency
    return skrf.Network(frequency=grid, s=skrf.network.z2s(impedance, specification.REFERENCE_IMPEDANCE),
                        z0=specification.REFERENCE_IMPEDANCE)


def tia_with_coil(frequency, impedance):
    """The coil (port 1 at the photodiode's anode) cascaded with the TIA two-port (`in` to x).

    impedance holds the TIA's Z-parameters: Z11 and Z21 from a current into `in`, Z12 and Z22 from a
    current into x."""
    return coil(frequency) ** from_impedances(frequency, impedance)
