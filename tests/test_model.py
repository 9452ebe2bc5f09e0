# ==============================================================================
# test_model.py: known answers of the model's extraction and composition
# ==============================================================================

import math

import numpy as np
import pytest

from budget import tone
from budget.dataio import DataError
from model import extract

Z0 = 50.0


def s_of(z):
    z = np.asarray(z, dtype=complex)
    unit = np.eye(len(z))
    return (z - Z0 * unit) @ np.linalg.inv(z + Z0 * unit)


def write_runs(folder, s, names):
    """One table a port, as the model bench's decks write them (EMF of 2 V)."""
    paths = []
    for column in range(len(names)):
        voltages = s[:, column] + np.eye(len(names))[:, column]
        header = "frequency " + " ".join(f"{name} {name}" for name in names)
        row = "2.45e9 " + " ".join(f"{value.real:.17g} {value.imag:.17g}" for value in voltages)
        path = folder / f"port{column + 1}.dat"
        path.write_text(header + "\n" + row + "\n")
        paths.append(path)
    return paths


# a three-port with every element different, so a swapped port shows
ELEMENTS = {"rfin_out": 5.3 + 0.1j, "rfin_vss": 2.8 - 85.6j, "out_vss": 2.7 - 88.4j,
            "rfin_ref": 1204 - 2503j, "out_ref": 876 - 2719j, "vss_ref": 10.4 - 218j}

AMPLIFIER = np.array([[11.0 + 43.4j, -0.66 + 1.5j, -0.48 + 1.46j],
                      [205.3 + 166.5j, -22.0 - 36.0j, -67.1 - 16.3j],
                      [-15.4 + 44.7j, 6.15 + 5.54j, 6.32 + 4.62j]])


# ------------------------------------------------------------------------------
# Matrices from runs
# ------------------------------------------------------------------------------

def test_runs_give_the_s_matrix(tmp_path):
    z = np.linalg.inv(extract.delta_admittance(ELEMENTS))
    s = s_of(z)
    names = ["v(rfin)", "v(out)", "v(vss)"]
    found = extract.s_from_runs(write_runs(tmp_path, s, names), names)
    assert np.allclose(found, s, atol=1e-12)
    assert np.allclose(extract.to_z(found), z, rtol=1e-9)


def test_runs_in_the_wrong_order_differ(tmp_path):
    names = ["v(rfin)", "v(out)", "v(vss)"]
    paths = write_runs(tmp_path, s_of(np.linalg.inv(extract.delta_admittance(ELEMENTS))), names)
    swapped = extract.delta_elements(extract.to_z(extract.s_from_runs(paths, ["v(out)", "v(rfin)", "v(vss)"])))
    assert swapped["rfin_out"] != pytest.approx(ELEMENTS["rfin_out"], rel=1e-2)
    assert swapped["rfin_vss"] != pytest.approx(ELEMENTS["rfin_vss"], rel=1e-2)


def test_missing_run_fails(tmp_path):
    with pytest.raises(DataError):
        extract.s_from_runs([tmp_path / "port1.dat", tmp_path / "port2.dat"], ["v(in)", "v(out)"])


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "port1.dat"
    path.write_text("frequency v(in) v(in)\n2.45e9 0.5 nonsense\n")
    with pytest.raises(DataError):
        extract.s_from_runs([path], ["v(in)"])


def test_real_run_fails(tmp_path):
    path = tmp_path / "port1.dat"
    path.write_text("frequency v(in)\n2.45e9 0.5\n")
    with pytest.raises(DataError):
        extract.s_from_runs([path], ["v(in)"])


# ------------------------------------------------------------------------------
# Attenuator
# ------------------------------------------------------------------------------

def test_delta_round_trip():
    z = np.linalg.inv(extract.delta_admittance(ELEMENTS))
    found = extract.delta_elements(z)
    for name, value in ELEMENTS.items():
        assert found[name] == pytest.approx(value, rel=1e-9), name


def test_six_db_pad_as_a_delta():
    series, shunt = 37.352, 150.476
    z = np.linalg.inv(extract.delta_admittance(
        {"rfin_out": series, "rfin_vss": extract.OPEN_OHM, "out_vss": extract.OPEN_OHM,
         "rfin_ref": shunt, "out_ref": shunt, "vss_ref": 1.0}))
    s = s_of(z)
    assert 20 * math.log10(abs(s[1, 0])) == pytest.approx(-6.0, abs=1e-3)
    assert abs(s[0, 0]) < 1e-4


def test_one_sided_network_is_refused():
    z = np.linalg.inv(extract.delta_admittance(ELEMENTS))
    z[0, 2] *= 1.5
    with pytest.raises(DataError):
        extract.delta_elements(z)


def test_attenuator_parameters_name_each_state():
    z = np.linalg.inv(extract.delta_admittance(ELEMENTS))
    parameters = extract.attenuator_parameters({state: z for state in extract.STATES})
    assert parameters["r_rfin_out3"] == pytest.approx(5.3, rel=1e-9)
    assert parameters["x_rfin_vss5"] == pytest.approx(-85.6, rel=1e-9)
    assert len(parameters) == 6 * 12
    assert extract.attenuator_elements(parameters, 2)["out_ref"] == pytest.approx(876 - 2719j, rel=1e-9)


def test_missing_state_fails():
    z = np.linalg.inv(extract.delta_admittance(ELEMENTS))
    with pytest.raises(DataError):
        extract.attenuator_parameters({state: z for state in range(5)})


# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------

def test_amplifier_parameters_keep_row_and_column():
    parameters = extract.amplifier_parameters(AMPLIFIER)
    assert parameters["r21"] == pytest.approx(205.3)
    assert parameters["x12"] == pytest.approx(1.5)
    assert parameters["x32"] == pytest.approx(5.54)
    assert np.allclose(extract.amplifier_z(parameters), AMPLIFIER)


def test_amplifier_matrix_must_be_three_ports():
    with pytest.raises(DataError):
        extract.amplifier_parameters(np.eye(2))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

SV, SI, CORRELATION = 3.1e-19, 1.4e-22, 1.2e-21 - 2.5e-21j
SOURCES = (50, 25, 100, 50 + 50j)


def emf_density(source):
    return SV + SI * abs(source) ** 2 + 2 * (CORRELATION * np.conj(source)).real


def test_noise_round_trip():
    gains = (4.1 + 4.5j, 3.0 - 1.0j, 5.5 + 0.2j, 2.0 + 2.0j)
    runs = [(source, emf_density(source) * abs(gain) ** 2, gain) for source, gain in zip(SOURCES, gains)]
    parameters = extract.noise_parameters(runs)
    assert parameters["noise_v2"] == pytest.approx(SV, rel=1e-6)
    for source in SOURCES + (30 - 20j, 75 + 10j):
        assert extract.source_density(parameters, source) == pytest.approx(emf_density(source), rel=1e-6)


def test_noise_figure_of_a_known_stage():
    # Sv alone of 4 k T0 50 gives F = 2 from 50 ohm
    parameters = {"noise_v2": 4 * extract.BOLTZMANN * extract.T0 * 50, "noise_u2": 0,
                  "gamma_re": 0, "gamma_im": 0}
    assert extract.noise_figure_db(parameters, 50) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert extract.noise_figure_db(parameters, 100) == pytest.approx(10 * math.log10(1.5), abs=1e-9)


def test_noise_needs_four_runs():
    with pytest.raises(DataError):
        extract.noise_parameters([(50, 1e-18, 1.0)] * 3)


def test_unphysical_noise_fails():
    runs = [(source, 1e-19 * (1 if index else 50), 1.0) for index, source in enumerate(SOURCES)]
    with pytest.raises(DataError):
        extract.noise_parameters(runs)


# ------------------------------------------------------------------------------
# Compression and composition
# ------------------------------------------------------------------------------

def test_saturation_scales_with_the_compression_point():
    assert extract.saturation(-16.0, -10.0, 0.5) == pytest.approx(0.5 * 10 ** (-6 / 20))
    assert extract.saturation(-4.0, -10.0, 0.5) == pytest.approx(0.5 * 10 ** (6 / 20))


def test_chain_of_matched_pad_and_stage():
    pad = np.linalg.inv(extract.delta_admittance(
        {"rfin_out": 37.352, "rfin_vss": extract.OPEN_OHM, "out_vss": extract.OPEN_OHM,
         "rfin_ref": 150.476, "out_ref": 150.476, "vss_ref": extract.OPEN_OHM}))
    stage = np.array([[50, 0, 0], [630, 50, 0], [0, 0, 1e-6]], dtype=complex)
    s21, s11 = extract.chain(pad, stage, 1e-18)
    assert 20 * math.log10(abs(s21)) == pytest.approx(20 * math.log10(6.3) - 6.0, abs=2e-3)
    assert abs(s11) < 1e-4


def test_chain_keeps_the_mismatch_between_blocks():
    # a stage of 20 + 30j ohm behind a pad that is not matched either, against
    # the two-port cascade formula
    pad_elements = {"rfin_out": 20 + 5j, "rfin_vss": extract.OPEN_OHM, "out_vss": extract.OPEN_OHM,
                    "rfin_ref": 100, "out_ref": 100 - 40j, "vss_ref": extract.OPEN_OHM}
    pad = np.linalg.inv(extract.delta_admittance(pad_elements))
    stage = np.array([[20 + 30j, 0, 0], [400, 50, 0], [0, 0, 1e-6]], dtype=complex)
    s21, _ = extract.chain(pad, stage, 1e-18)
    first = s_of(pad[:2, :2] - np.outer(pad[:2, 2], pad[2, :2]) / pad[2, 2])
    second = s_of(stage[:2, :2])
    expected = first[1, 0] * second[1, 0] / (1 - first[1, 1] * second[0, 0])
    assert s21 == pytest.approx(expected, rel=1e-6)
    assert abs(s21) != pytest.approx(abs(first[1, 0] * second[1, 0]), rel=1e-2)


def test_bond_is_read_from_the_fixture(tmp_path):
    fixture = tmp_path / "fixture.spice"
    fixture.write_text(".param bond_vss=0.1n bond_vssa=0.3n bond_vssb=0.3n bond_vssc=0.3n\n")
    assert extract.bond_henry(fixture) == pytest.approx(1e-10)
    fixture.write_text(".param other=1\n")
    with pytest.raises(DataError):
        extract.bond_henry(fixture)


def test_card_refuses_a_value_that_is_not_finite():
    assert "+ vsat         = 0.5" in extract.card("amp", "eskarn_amplifier", {"vsat": 0.5})
    with pytest.raises(DataError):
        extract.card("amp", "eskarn_amplifier", {"vsat": float("nan")})


# ------------------------------------------------------------------------------
# Two-tone intercept
# ------------------------------------------------------------------------------

def two_tone(amplitude, linear, cubic, low=2.445e9, high=2.455e9):
    time = np.arange(0, 220e-9, 2e-12)
    emf = 2 * amplitude * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    drive = emf / 2
    return time, emf, linear * drive - cubic * drive ** 3


def test_intercept_of_a_cubic():
    linear, cubic = 3.0, 40.0
    time, emf, output = two_tone(1e-3, linear, cubic)
    found = tone.two_tone_iip3(time, emf, output, 2.445e9, 2.455e9, 20e-9, 200e-9)
    intercept = math.sqrt(4 * linear / (3 * cubic))
    expected = tone.available_dbm(2 * intercept)
    assert found == pytest.approx(expected, abs=0.02)


def test_intercept_with_the_tones_in_either_order():
    time, emf, output = two_tone(1e-3, 3.0, 40.0)
    first = tone.two_tone_iip3(time, emf, output, 2.445e9, 2.455e9, 20e-9, 200e-9)
    second = tone.two_tone_iip3(time, emf, output, 2.455e9, 2.445e9, 20e-9, 200e-9)
    assert first == pytest.approx(second, abs=1e-9)


def test_intercept_needs_whole_periods():
    time, emf, output = two_tone(1e-3, 3.0, 40.0)
    with pytest.raises(DataError):
        tone.two_tone_iip3(time, emf, output, 2.445e9, 2.455e9, 20e-9, 150.3e-9)


def test_levels_of_a_cubic():
    linear, cubic, amplitude = 3.0, 40.0, 1e-3
    time, emf, output = two_tone(amplitude, linear, cubic)
    input_dbm, tone_dbm, product_dbm = tone.two_tone_levels(time, emf, output, 2.445e9, 2.455e9,
                                                            20e-9, 200e-9)
    assert input_dbm == pytest.approx(tone.available_dbm(2 * amplitude), abs=0.005)
    assert tone_dbm == pytest.approx(tone.load_dbm(linear * amplitude), abs=0.01)
    assert product_dbm == pytest.approx(tone.load_dbm(0.75 * cubic * amplitude ** 3), abs=0.01)


def test_load_power():
    assert tone.load_dbm(1.0) == pytest.approx(10.0)
    assert tone.load_dbm(-0.1) == pytest.approx(-10.0)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_intercept_of_straight_lines():
    from scripts.model_records import intercept
    levels = np.array([(p, p + 16, 3 * p + 40) for p in (-40, -35, -30, -25, -20)])
    iip3, gain, offset = intercept(levels)
    assert iip3 == pytest.approx(-12.0)
    assert gain == pytest.approx(16.0)
    with pytest.raises(DataError):
        intercept(levels[-1:])
