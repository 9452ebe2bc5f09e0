# ==============================================================================
# extract.py: model parameters from block runs, and their composition
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

from budget.dataio import DataError, read_table, vector

Z0 = 50.0
T0 = 290.0
BOLTZMANN = 1.380649e-23
FREQUENCY = 2.45e9
STATES = range(6)
OPEN_OHM = 1e9
TERMINALS = ("rfin", "out", "vss")


# ------------------------------------------------------------------------------
# Matrices
# ------------------------------------------------------------------------------

def s_from_runs(paths, names, emf=2.0):
    """S-matrix from one AC run a port, each port's source emf volts behind Z0.

    Run j drives port j and ends the others in Z0. Its table holds the port
    voltages, named in port order by names.
    """
    size = len(names)
    if len(paths) != size:
        raise DataError(f"{len(paths)} runs for {size} ports")
    incident = emf / 2
    s = np.empty((size, size), dtype=complex)
    for column, path in enumerate(paths):
        _, vectors = read_table(path)
        for row, name in enumerate(names):
            values = vector(vectors, name, path)
            if len(values) != 1 or not np.iscomplexobj(values):
                raise DataError(f"{path}: {name} must be one complex value")
            s[row, column] = values[0] / incident - (row == column)
    return s


def to_z(s, z0=Z0):
    """Impedance matrix of an n-port from its S-matrix, every port at z0."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 2 or s.shape[0] != s.shape[1] or not np.all(np.isfinite(s)):
        raise DataError("an S-matrix must be square and finite")
    unit = np.eye(len(s))
    return z0 * (unit + s) @ np.linalg.inv(unit - s)


def reciprocal(matrix, tolerance=0.1):
    """The symmetric part of a matrix whose transpose differs by at most tolerance.

    The attenuator is reciprocal but for its drivers, which VSS moves. Their
    share of the VSS terms reaches 6 % in state 5 at ss_hot, and the model's
    agreement with the chain is what judges the symmetric part.
    """
    matrix = np.asarray(matrix, dtype=complex)
    difference = np.abs(matrix - matrix.T)
    if np.any(difference > tolerance * np.abs(matrix + matrix.T) / 2 + 1e-12):
        raise DataError(f"not reciprocal:\n{matrix}")
    return (matrix + matrix.T) / 2


# ------------------------------------------------------------------------------
# Attenuator
# ------------------------------------------------------------------------------

def delta_elements(z):
    """The six impedances that join every pair of RFIN, OUT, VSS and the reference.

    They are read from the admittance matrix: -1/Y[i, j] between terminals i
    and j, and 1/(sum of row i) from terminal i to the reference. A missing
    element is OPEN_OHM.
    """
    y = np.linalg.inv(reciprocal(z))
    elements = {}

    def impedance(admittance):
        return complex(OPEN_OHM) if abs(admittance) < 1 / OPEN_OHM else 1 / admittance

    for i in range(3):
        for j in range(i + 1, 3):
            elements[f"{TERMINALS[i]}_{TERMINALS[j]}"] = impedance(-y[i, j])
    for i in range(3):
        elements[f"{TERMINALS[i]}_ref"] = impedance(y[i].sum())
    return elements


def delta_admittance(elements):
    """Admittance matrix over RFIN, OUT and VSS of the six elements."""
    y = np.zeros((3, 3), dtype=complex)
    for name, value in elements.items():
        first, second = name.split("_")
        i = TERMINALS.index(first)
        admittance = 1 / value
        y[i, i] += admittance
        if second != "ref":
            j = TERMINALS.index(second)
            y[j, j] += admittance
            y[i, j] -= admittance
            y[j, i] -= admittance
    return y


def attenuator_parameters(states):
    """Parameters of eskarn_attenuator from each state's three-port impedance matrix."""
    missing = sorted(set(STATES) - set(states))
    if missing:
        raise DataError(f"attenuator states {missing} missing")
    parameters = {}
    for state in STATES:
        for name, value in delta_elements(states[state]).items():
            parameters[f"r_{name}{state}"] = value.real
            parameters[f"x_{name}{state}"] = value.imag
    return parameters


def attenuator_elements(parameters, state):
    names = [f"{TERMINALS[i]}_{TERMINALS[j]}" for i in range(3) for j in range(i + 1, 3)]
    names += [f"{terminal}_ref" for terminal in TERMINALS]
    return {name: complex(parameters[f"r_{name}{state}"], parameters[f"x_{name}{state}"])
            for name in names}


# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------

def amplifier_parameters(z):
    """Parameters r11 .. x33 of eskarn_amplifier from its three-port impedance matrix."""
    z = np.asarray(z, dtype=complex)
    if z.shape != (3, 3):
        raise DataError("the amplifier's impedance matrix must be 3 x 3")
    parameters = {}
    for i in range(3):
        for j in range(3):
            parameters[f"r{i + 1}{j + 1}"] = z[i, j].real
            parameters[f"x{i + 1}{j + 1}"] = z[i, j].imag
    return parameters


def amplifier_z(parameters):
    return np.array([[complex(parameters[f"r{i}{j}"], parameters[f"x{i}{j}"]) for j in (1, 2, 3)]
                     for i in (1, 2, 3)])


def noise_parameters(runs):
    """Correlated input noise of the stage from runs at four source impedances.

    Each run is (source impedance, output noise density in V^2/Hz with a
    noiseless source, EMF-to-output gain). Referred to the EMF the density is
    |v + i Zs|^2 = Sv + Si |Zs|^2 + 2 Re(C conj(Zs)) with C = <v conj(i)>,
    which is linear in Sv, Si, Re C and Im C. The current is then written as
    i = gamma v + u with gamma = conj(C) / Sv.
    """
    if len(runs) != 4:
        raise DataError(f"four noise runs needed, {len(runs)} given")
    rows, densities = [], []
    for source, output_density, gain in runs:
        source = complex(source)
        if source.real <= 0 or abs(gain) == 0:
            raise DataError("a noise run needs a source with a positive resistance and a gain")
        rows.append([1, abs(source) ** 2, 2 * source.real, 2 * source.imag])
        densities.append(output_density / abs(gain) ** 2)
    try:
        sv, si, c_re, c_im = np.linalg.solve(np.array(rows), np.array(densities))
    except np.linalg.LinAlgError:
        raise DataError("the four source impedances do not fix the noise") from None
    correlation = complex(c_re, c_im)
    su = si - abs(correlation) ** 2 / sv if sv > 0 else -1
    if sv <= 0 or su < -1e-3 * si:
        raise DataError(f"noise densities not physical (Sv {sv:.3g}, Si {si:.3g}, C {correlation:.3g})")
    gamma = correlation.conjugate() / sv
    return {"noise_v2": sv, "noise_u2": max(su, 0.0), "gamma_re": gamma.real, "gamma_im": gamma.imag}


def source_density(parameters, source):
    """EMF-referred noise density of the stage from a source impedance, V^2/Hz."""
    gamma = complex(parameters["gamma_re"], parameters["gamma_im"])
    sv, su = parameters["noise_v2"], parameters["noise_u2"]
    return sv * abs(1 + gamma * source) ** 2 + su * abs(source) ** 2


def noise_figure_db(parameters, source=Z0):
    """The stage's own spot noise figure from a source impedance."""
    return 10 * math.log10(1 + source_density(parameters, source) / (4 * BOLTZMANN * T0 * complex(source).real))


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

TRIAL_VSAT = 0.5


def saturation(p1db_dbm, trial_p1db_dbm, trial_vsat=TRIAL_VSAT):
    """The tanh limit that moves the model stage's own P1dB to p1db_dbm.

    The stage is linear but for vsat tanh(x / vsat), so scaling vsat and the
    input's amplitude together scales every signal, and the P1dB found with
    trial_vsat moves by 20 log10 of the ratio.
    """
    if not (math.isfinite(p1db_dbm) and math.isfinite(trial_p1db_dbm)):
        raise DataError("a compression point is not finite")
    return trial_vsat * 10 ** ((p1db_dbm - trial_p1db_dbm) / 20)


# ------------------------------------------------------------------------------
# Composition
# ------------------------------------------------------------------------------

def admittance(blocks, size):
    y = np.zeros((size, size), dtype=complex)
    for matrix, nodes in blocks:
        block = np.linalg.inv(np.asarray(matrix, dtype=complex))
        for i, row in enumerate(nodes):
            for j, column in enumerate(nodes):
                y[row, column] += block[i, j]
    return y


def bench_voltages(blocks, size, source, vss, load, bond, frequency=FREQUENCY, z0=Z0):
    """Node voltages of blocks in the benches' set-up, for an EMF of 2 V.

    The source node is driven from z0, the load node is ended in z0 to the VSS
    node, and VSS reaches the board through the bond's inductance.
    """
    y = admittance(blocks, size)
    y[vss, vss] += 1 / (2j * math.pi * frequency * bond)
    y[source, source] += 1 / z0
    for i, j, sign in ((load, load, 1), (vss, vss, 1), (load, vss, -1), (vss, load, -1)):
        y[i, j] += sign / z0
    current = np.zeros(size, dtype=complex)
    current[source] = 2 / z0
    return np.linalg.solve(y, current)


def chain(attenuator_z, amplifier_z_matrix, bond, z0=Z0):
    """S21 and S11 of the attenuator and amplifier joined at the LNA's input and VSS.

    Nodes: RFIN, the LNA's input, VSS and RFOUT against the board ground, in
    the benches' set-up.
    """
    voltage = bench_voltages([(attenuator_z, (0, 1, 2)), (amplifier_z_matrix, (1, 3, 2))], 4,
                             0, 2, 3, bond, z0=z0)
    return voltage[3] - voltage[2], voltage[0] - 1


def bond_henry(fixture):
    """The benches' VSS bond inductance from the fixture's .param line."""
    match = re.search(r"\bbond_vss\s*=\s*([0-9.eE+-]+)(n?)", Path(fixture).read_text())
    if not match:
        raise DataError(f"{fixture}: no bond_vss")
    return float(match[1]) * (1e-9 if match[2] else 1)


# ------------------------------------------------------------------------------
# Cards
# ------------------------------------------------------------------------------

def card(name, module, parameters, comment=""):
    """A .model card, one parameter a line."""
    lines = [f"* {comment}"] if comment else []
    lines.append(f".model {name} {module}")
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise DataError(f"{name}: {key} is not finite")
        lines.append(f"+ {key:<12} = {value:.9g}")
    return "\n".join(lines) + "\n"
