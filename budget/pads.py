# ==============================================================================
# pads.py: resistive pi pad sizing
# ==============================================================================

import math


def pi_pad(loss_db, z0=50.0):
    """Shunt and series resistance of a matched pi pad of loss_db at z0."""
    if not loss_db > 0 or not z0 > 0:
        raise ValueError("loss and impedance must be positive")
    k = 10 ** (loss_db / 20)
    shunt = z0 * (k + 1) / (k - 1)
    series = z0 * (k * k - 1) / (2 * k)
    return shunt, series


def pi_loss_db(shunt, series, z0=50.0):
    """Insertion loss of a pi pad between z0 ports."""
    load = 1 / (1 / shunt + 1 / z0)
    node = load / (load + series)
    source = 1 / (1 / shunt + 1 / (series + load))
    gain = 2 * source / (source + z0) * node
    return -20 * math.log10(gain)
