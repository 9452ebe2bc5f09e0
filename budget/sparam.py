# ==============================================================================
# sparam.py: S-parameters and stability from ngspice AC runs
# ==============================================================================

from pathlib import Path

import numpy as np
import skrf

from .dataio import DataError, read_table, vector

Z0 = 50.0


def from_excitations(port1_path, port2_path, inside="v(rfin)", outside="port2", emf=2.0):
    """Two-port S-parameters from two AC runs.

    Each run drives one port from a source of emf volts behind Z0 and ends
    the other in Z0. Port voltages are read from the vectors inside (port 1)
    and outside (port 2).
    """
    freq1, run1 = read_table(port1_path)
    freq2, run2 = read_table(port2_path)
    if len(freq1) != len(freq2) or not np.allclose(freq1, freq2, rtol=1e-9):
        raise DataError("the two excitations were not run on one frequency grid")

    incident = emf / 2
    s = np.empty((len(freq1), 2, 2), dtype=complex)
    s[:, 0, 0] = vector(run1, inside, port1_path) / incident - 1
    s[:, 1, 0] = vector(run1, outside, port1_path) / incident
    s[:, 0, 1] = vector(run2, inside, port2_path) / incident
    s[:, 1, 1] = vector(run2, outside, port2_path) / incident - 1
    frequency = skrf.Frequency.from_f(freq1, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z0)


def db(value):
    return 20 * np.log10(np.abs(value))


def at(network, frequency):
    """Index of the grid point at frequency, which must lie on the grid."""
    grid = network.f
    index = int(np.argmin(np.abs(grid - frequency)))
    if abs(grid[index] - frequency) > 1e-6 * frequency:
        raise DataError(f"{frequency:g} Hz is not on the grid")
    return index


def band(network, low, high):
    mask = (network.f >= low * (1 - 1e-9)) & (network.f <= high * (1 + 1e-9))
    if not mask.any():
        raise DataError(f"no grid point from {low:g} to {high:g} Hz")
    return mask


def rollett_k(network):
    return network.stability


def figures(network, centre=2.45e9, match_band=(2.4e9, 2.5e9), stability_band=(0.5e9, 10e9)):
    """The sparam bench's printed figures."""
    index = at(network, centre)
    in_band = band(network, *match_band)
    wide = band(network, *stability_band)
    s = network.s
    return {
        "s21_db": float(db(s[index, 1, 0])),
        "s11_db": float(np.max(db(s[in_band, 0, 0]))),
        "k_min": float(np.min(rollett_k(network)[wide])),
        "s22_db": float(db(s[index, 1, 1])),
        "s12_db": float(db(s[index, 0, 1])),
    }


def output_impedance(network, frequency, source=Z0):
    """Impedance seen into port 2 with port 1 ended in source ohms."""
    index = at(network, frequency)
    s = network.s[index]
    gamma_source = (source - Z0) / (source + Z0)
    gamma_out = s[1, 1] + s[0, 1] * s[1, 0] * gamma_source / (1 - s[0, 0] * gamma_source)
    return complex(Z0 * (1 + gamma_out) / (1 - gamma_out))


def input_reflection(network, frequency, load):
    """Reflection at port 1 with port 2 ended in load ohms."""
    s = network.s[at(network, frequency)]
    gamma_load = (load - Z0) / (load + Z0)
    return complex(s[0, 0] + s[0, 1] * s[1, 0] * gamma_load / (1 - s[1, 1] * gamma_load))


def matching_load(network, frequency):
    """The load at port 2 that matches port 1 to Z0.

    Its reflection is S11 / det S. For a lossy two-port this is not the
    conjugate of port 2's own impedance, which leaves port 1 mismatched.
    """
    s = network.s[at(network, frequency)]
    determinant = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    if abs(determinant) < 1e-12:
        raise DataError("det S is zero, so no load matches port 1")
    gamma = s[0, 0] / determinant
    if abs(gamma) >= 1:
        raise DataError(f"the matching load would be active (|reflection| {abs(gamma):.3f})")
    return complex(Z0 * (1 + gamma) / (1 - gamma))


def available_loss_db(network, frequency):
    """Loss of available power from a Z0 source at port 1 to port 2."""
    s = network.s[at(network, frequency)]
    gain = abs(s[1, 0]) ** 2 / (1 - abs(s[1, 1]) ** 2)
    return float(-10 * np.log10(gain))


def write_touchstone(network, path, comments=()):
    """Write network as a Touchstone 1.0 file in GHz, real and imaginary, with comment lines."""
    path = Path(path)
    if network.nports != 2:
        raise DataError(f"a two-port was expected, not {network.nports} ports")
    if not np.all(np.isfinite(network.s)):
        raise DataError("an S-parameter is not finite")
    copy = network.copy()
    copy.name = path.stem
    copy.frequency.unit = "ghz"
    copy.comments = "\n".join(f" {line}" for line in comments)
    text = copy.write_touchstone(return_string=True, skrf_comment=False, form="ri",
                                 format_spec_freq="{:.9g}", format_spec_A="{:.12e}", format_spec_B="{:.12e}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
