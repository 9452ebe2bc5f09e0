# ==============================================================================
# tone.py: single-tone amplitude and compression
# ==============================================================================

import math

import numpy as np

from .dataio import DataError

Z0 = 50.0


def fundamental(time, signal, frequency, start, periods):
    """Complex amplitude (peak) of the tone at frequency over whole periods from start.

    The signal is taken as piecewise linear between its time points, as the
    simulator's own interpolation has it, and the Fourier integral is exact
    for that shape, so uneven time steps need no resampling.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    stop = start + periods / frequency
    if periods < 1 or start < time[0] - 1e-15 or stop > time[-1] * (1 + 1e-9):
        raise DataError(f"window {start:g} to {stop:g} s lies outside the run")

    inside = (time > start) & (time < stop)
    knots = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(knots, time, signal)
    omega = 2 * math.pi * frequency
    left, right = knots[:-1], knots[1:]
    width = right - left
    keep = width > 0
    left, right, width = left[keep], right[keep], width[keep]
    slope = (values[1:] - values[:-1])[keep] / width
    base = values[:-1][keep]

    # integral of (base + slope (t - left)) exp(-j omega t) over each piece
    e_left = np.exp(-1j * omega * (left - start))
    e_right = np.exp(-1j * omega * (right - start))
    j_omega = 1j * omega
    piece = (base * (e_left - e_right) / j_omega
             + slope * ((e_left - e_right) / j_omega ** 2 - width * e_right / j_omega))
    return 2 * np.sum(piece) / (stop - start)


def available_dbm(emf_peak):
    """Available power of a source of emf_peak volts behind Z0."""
    return 10 * math.log10(emf_peak ** 2 / (8 * Z0) / 1e-3)


def transducer_gain_db(output_peak, emf_peak):
    """Power into the Z0 load against the source's available power."""
    return 20 * math.log10(2 * abs(output_peak) / emf_peak)


def sweep(input_dbm, gain_db, reference_points=2):
    """The sweep in rising input power, and its small-signal gain.

    The small-signal gain is the mean of the reference_points lowest inputs.
    """
    order = np.argsort(input_dbm)
    power = np.asarray(input_dbm, dtype=float)[order]
    gain = np.asarray(gain_db, dtype=float)[order]
    if len(power) < reference_points + 1:
        raise DataError("too few power steps for a compression point")
    return power, gain, float(np.mean(gain[:reference_points]))


def p1db(input_dbm, gain_db, reference_points=2):
    """Input power where gain first falls 1 dB below its small-signal value.

    Returns None when the gain never falls by 1 dB in the sweep.
    """
    power, gain, small_signal = sweep(input_dbm, gain_db, reference_points)
    drop = small_signal - gain
    for index in range(1, len(power)):
        if drop[index] >= 1:
            fraction = (1 - drop[index - 1]) / (drop[index] - drop[index - 1])
            return float(power[index - 1] + fraction * (power[index] - power[index - 1]))
    return None


def load_dbm(output_peak):
    """Power of a tone of output_peak volts across the Z0 load."""
    return 10 * math.log10(abs(output_peak) ** 2 / (2 * Z0) / 1e-3)


def two_tone_levels(time, emf, output, low_hz, high_hz, start, window):
    """Available input power a tone, and the output powers of the tones and products.

    The tones' EMFs sum in emf behind Z0, output is across the Z0 load, and
    every tone and product must repeat a whole number of times in window
    seconds from start. Each tone is paired with the product beside it
    (2 f1 - f2 below the low tone, 2 f2 - f1 above the high one), and each
    figure is the mean of the two sides in dB.
    """
    def peak(signal, frequency):
        periods = frequency * window
        if frequency <= 0 or abs(periods - round(periods)) > 1e-6 * periods:
            raise DataError(f"{frequency:g} Hz does not repeat a whole number of times in {window:g} s")
        return abs(fundamental(time, signal, frequency, start, int(round(periods))))

    pairs = ((low_hz, 2 * low_hz - high_hz), (high_hz, 2 * high_hz - low_hz))
    levels = []
    for tone_hz, product_hz in pairs:
        source, wanted, product = peak(emf, tone_hz), peak(output, tone_hz), peak(output, product_hz)
        if min(source, wanted, product) <= 0:
            raise DataError(f"the tone at {tone_hz:g} Hz or its product is missing from the run")
        levels.append((available_dbm(source), load_dbm(wanted), load_dbm(product)))
    return tuple(float(np.mean(column)) for column in zip(*levels))


def two_tone_iip3(time, emf, output, low_hz, high_hz, start, window):
    """Input third-order intercept, in dBm, of a run with two equal tones.

    The intercept is the input power a tone plus half the tones' lead over
    their products at the output.
    """
    input_dbm, tone_dbm, product_dbm = two_tone_levels(time, emf, output, low_hz, high_hz, start, window)
    return input_dbm + (tone_dbm - product_dbm) / 2
