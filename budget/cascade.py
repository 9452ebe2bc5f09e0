# ==============================================================================
# cascade.py: Friis noise cascade
# ==============================================================================

import math

T0 = 290.0


def db_to_ratio(value_db):
    return 10 ** (value_db / 10)


def ratio_to_db(value):
    return 10 * math.log10(value)


def passive_noise_factor(loss_db, temperature=T0):
    """Noise factor of a matched passive of loss_db held at temperature (K)."""
    if loss_db < 0 or temperature <= 0:
        raise ValueError("a passive has loss >= 0 dB and a positive temperature")
    return 1 + (db_to_ratio(loss_db) - 1) * temperature / T0


def cascade(stages):
    """Noise figure (dB) and gain (dB) of stages given as (gain_db, nf_db) pairs."""
    if not stages:
        raise ValueError("a cascade needs at least one stage")
    factor = 0.0
    gain = 1.0
    for index, (gain_db, nf_db) in enumerate(stages):
        stage_factor = db_to_ratio(nf_db)
        if stage_factor < 1:
            raise ValueError(f"stage {index + 1}: noise figure below 0 dB")
        factor += stage_factor if index == 0 else (stage_factor - 1) / gain
        gain *= db_to_ratio(gain_db)
    return ratio_to_db(factor), ratio_to_db(gain)


def passive_stage(loss_db, temperature=T0):
    """A (gain_db, nf_db) stage for a matched passive at temperature (K)."""
    return -loss_db, ratio_to_db(passive_noise_factor(loss_db, temperature))
