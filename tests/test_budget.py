# ==============================================================================
# test_budget.py: known answers of the budget code
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from budget import cascade, cli, pads, sparam, tone
from budget.dataio import DataError, read_table

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Pi pads
# ------------------------------------------------------------------------------

def test_six_db_pad():
    shunt, series = pads.pi_pad(6.0, 50.0)
    assert shunt == pytest.approx(150.5, abs=0.05)
    assert series == pytest.approx(37.4, abs=0.05)


def test_pad_loss_round_trip():
    shunt, series = pads.pi_pad(6.3, 50.0)
    assert pads.pi_loss_db(shunt, series, 50.0) == pytest.approx(6.3, abs=1e-9)
    assert shunt == pytest.approx(143.9, abs=0.05)
    assert series == pytest.approx(39.5, abs=0.05)


@pytest.mark.parametrize("loss, z0", [(0, 50), (-3, 50), (6, 0)])
def test_pad_rejects_nonsense(loss, z0):
    with pytest.raises(ValueError):
        pads.pi_pad(loss, z0)


# ------------------------------------------------------------------------------
# Friis cascade
# ------------------------------------------------------------------------------

def test_passive_ahead_of_stage():
    nf_db, gain_db = cascade.cascade([cascade.passive_stage(2.0), (10.0, 3.0)])
    assert nf_db == pytest.approx(5.0, abs=1e-9)
    assert gain_db == pytest.approx(8.0, abs=1e-9)


def test_stage_order_matters():
    first, _ = cascade.cascade([(10.0, 3.0), (10.0, 6.0)])
    second, _ = cascade.cascade([(10.0, 6.0), (10.0, 3.0)])
    assert first == pytest.approx(10 * math.log10(10 ** 0.3 + (10 ** 0.6 - 1) / 10), abs=1e-9)
    assert second == pytest.approx(10 * math.log10(10 ** 0.6 + (10 ** 0.3 - 1) / 10), abs=1e-9)
    assert second > first


def test_hot_passive_adds_noise():
    hot = cascade.passive_noise_factor(1.2, 358.15)
    assert hot == pytest.approx(1 + (10 ** 0.12 - 1) * 358.15 / 290)
    assert cascade.passive_noise_factor(1.2, 290) == pytest.approx(10 ** 0.12)


@pytest.mark.parametrize("stages", [[], [(10.0, -1.0)]])
def test_cascade_rejects_nonsense(stages):
    with pytest.raises(ValueError):
        cascade.cascade(stages)


# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------

def load(name):
    return sparam.from_excitations(CASES / name / "port1.dat", CASES / name / "port2.dat")


@pytest.mark.parametrize("name", ["sparam_rising", "sparam_falling"])
def test_known_two_port(name):
    figures = sparam.figures(load(name))
    assert figures["s21_db"] == pytest.approx(10.0, abs=1e-6)
    assert figures["s12_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-6)
    assert figures["s22_db"] == pytest.approx(20 * math.log10(abs(-0.3 + 0.2j)), abs=1e-6)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(1.1 * abs(0.2 + 0.1j)), abs=1e-6)


def test_rollett_k_picks_the_dip_either_side():
    s11, s21, s12, s22 = 0.2 + 0.1j, 3 - 1j, 0.05j, -0.6 + 0.6j
    delta = s11 * s22 - s12 * s21
    expected = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    for name in ("sparam_rising", "sparam_falling"):
        assert sparam.figures(load(name))["k_min"] == pytest.approx(expected, rel=1e-9)


def test_output_impedance_of_series_resistor():
    # 50 ohm in series: S11 = S22 = 1/3, S21 = S12 = 2/3, so port 2 sees 100 ohm
    network = sparam.skrf.Network(frequency=sparam.skrf.Frequency.from_f([2.45e9], unit="Hz"),
                                  s=np.array([[[1 / 3, 2 / 3], [2 / 3, 1 / 3]]]), z0=50)
    assert sparam.output_impedance(network, 2.45e9) == pytest.approx(100 + 0j)


def test_available_loss_of_series_resistor():
    # 50 ohm in series halves the available power
    network = sparam.skrf.Network(frequency=sparam.skrf.Frequency.from_f([2.45e9], unit="Hz"),
                                  s=np.array([[[1 / 3, 2 / 3], [2 / 3, 1 / 3]]]), z0=50)
    assert sparam.available_loss_db(network, 2.45e9) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_available_loss_of_matched_pad():
    gain = 10 ** (-6 / 20)
    network = sparam.skrf.Network(frequency=sparam.skrf.Frequency.from_f([2.45e9], unit="Hz"),
                                  s=np.array([[[0, gain], [gain, 0]]], dtype=complex), z0=50)
    assert sparam.available_loss_db(network, 2.45e9) == pytest.approx(6.0, abs=1e-9)


def series_resistor(ohms):
    s11 = ohms / (2 * 50 + ohms)
    s21 = 2 * 50 / (2 * 50 + ohms)
    return sparam.skrf.Network(frequency=sparam.skrf.Frequency.from_f([2.45e9], unit="Hz"),
                               s=np.array([[[s11, s21], [s21, s11]]], dtype=complex), z0=50)


def test_conjugate_load_leaves_input_mismatched():
    # 21.4 ohm in series: port 2 sees 71.4 ohm, and that load reflects 0.30 at port 1
    network = series_resistor(21.4)
    conjugate = sparam.output_impedance(network, 2.45e9).conjugate()
    assert conjugate == pytest.approx(71.4 + 0j)
    assert abs(sparam.input_reflection(network, 2.45e9, conjugate)) == pytest.approx(42.8 / 142.8, rel=1e-9)


def test_matching_load_of_series_resistor():
    network = series_resistor(21.4)
    load = sparam.matching_load(network, 2.45e9)
    assert load == pytest.approx(28.6 + 0j)
    assert abs(sparam.input_reflection(network, 2.45e9, load)) < 1e-12


def shunt_resistor(ohms):
    y = 50 / ohms
    return sparam.skrf.Network(frequency=sparam.skrf.Frequency.from_f([2.45e9], unit="Hz"),
                               s=np.array([[[-y / (2 + y), 2 / (2 + y)], [2 / (2 + y), -y / (2 + y)]]]),
                               z0=50)


def test_matching_load_sees_port_order():
    # series then shunt: 21.4 + (100 || load) = 50; shunt then series: 100 || (21.4 + load) = 50
    forward = series_resistor(21.4) ** shunt_resistor(100)
    backward = shunt_resistor(100) ** series_resistor(21.4)
    assert sparam.matching_load(forward, 2.45e9) == pytest.approx(1 / (1 / 28.6 - 1 / 100) + 0j)
    assert sparam.matching_load(backward, 2.45e9) == pytest.approx(78.6 + 0j)


def test_matching_load_of_lossless_network_is_conjugate():
    # a shunt 1 pF at port 2: lossless, so matching port 1 is the conjugate of port 2
    frequency = 2.45e9
    admittance = 1j * 2 * math.pi * frequency * 1e-12
    z_out = 1 / (1 / 50 + admittance)
    through = sparam.skrf.Network(frequency=sparam.skrf.Frequency.from_f([frequency], unit="Hz"),
                                  s=np.array([[[0, 1], [1, 0]]], dtype=complex), z0=50)
    shunt = sparam.skrf.Network(frequency=through.frequency, z0=50,
                                s=np.array([[[-admittance * 50 / (2 + admittance * 50),
                                              2 / (2 + admittance * 50)],
                                             [2 / (2 + admittance * 50),
                                              -admittance * 50 / (2 + admittance * 50)]]]))
    load = sparam.matching_load(through ** shunt, frequency)
    assert load == pytest.approx(z_out.conjugate(), rel=1e-9)
    assert load.imag > 0


def test_garbled_table_fails():
    with pytest.raises(DataError, match="unreadable"):
        sparam.from_excitations(CASES / "garbled" / "port1.dat", CASES / "garbled" / "port2.dat")


def test_missing_excitation_fails():
    with pytest.raises(DataError, match="no such file"):
        sparam.from_excitations(CASES / "missing_port" / "port1.dat", CASES / "missing_port" / "port2.dat")


def test_off_grid_frequency_fails():
    with pytest.raises(DataError, match="not on the grid"):
        sparam.at(load("sparam_rising"), 2.47e9)


def test_cli_sparam_prints_figures(capsys):
    assert cli.main(["sparam", str(CASES / "sparam_rising")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["s21_db"]) == pytest.approx(10.0, abs=1e-4)


def test_cli_missing_input_fails(capsys):
    assert cli.main(["sparam", str(CASES / "missing_port")]) == 1
    assert "no such file" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

def test_fundamental_on_uneven_steps():
    time = np.sort(np.concatenate([np.linspace(0, 4e-9, 900), np.random.default_rng(7).uniform(0, 4e-9, 300)]))
    signal = 0.3 * np.sin(2 * math.pi * 2.45e9 * time + 0.4) + 0.1 * np.sin(2 * math.pi * 7.35e9 * time) + 0.05
    amplitude = tone.fundamental(time, signal, 2.45e9, 0.5e-9, 8)
    assert abs(amplitude) == pytest.approx(0.3, rel=2e-3)


def test_window_outside_run_fails():
    time = np.linspace(0, 2e-9, 100)
    with pytest.raises(DataError):
        tone.fundamental(time, np.sin(time), 2.45e9, 1e-9, 8)


def test_available_power_and_gain():
    assert tone.available_dbm(math.sqrt(0.4)) == pytest.approx(0.0, abs=1e-9)
    assert tone.transducer_gain_db(1.0, 2.0) == pytest.approx(0.0, abs=1e-9)
    assert tone.transducer_gain_db(2.0, 2.0) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_p1db_either_order(order):
    power = np.array([-30, -25, -20, -15, -10])[::order]
    gain = np.array([15, 15, 14.8, 14.5, 13.0])[::order]
    assert tone.p1db(power, gain) == pytest.approx(-15 + 5 * 0.5 / 1.5, abs=1e-9)


def test_p1db_absent_when_never_compressed():
    assert tone.p1db([-30, -20, -10], [10, 10, 9.5]) is None


def test_compress_known(capsys):
    assert cli.main(["compress", str(CASES / "compress_known")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["p1db_dbm"]) == pytest.approx(-16.0, abs=0.02)
    assert float(printed["gain_db"]) == pytest.approx(12.0, abs=0.02)


def test_function_known(capsys):
    assert cli.main(["function", str(CASES / "function_known")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(15.0, abs=0.02)
    assert float(printed["state5_gain_db"]) == pytest.approx(-15.5, abs=0.02)
    steps = [float(printed[f"state{state}_step_db"]) for state in range(1, 6)]
    assert steps == pytest.approx([6, 6, 6, 6, 6.5], abs=0.02)


def test_compress_short_form(capsys):
    assert cli.main(["compress", str(CASES / "compress_short")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["p1db_dbm"]) == pytest.approx(-16.0, abs=0.02)
    assert float(printed["gain_db"]) == pytest.approx(12.0, abs=0.02)


def test_function_short_form(capsys):
    assert cli.main(["function", str(CASES / "function_short")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(15.0, abs=0.02)
    gains = [float(printed[f"state{state}_gain_db"]) for state in range(1, 6)]
    assert gains == pytest.approx([9, 3, -3, -9, -15.5], abs=0.02)


def test_state_shorter_than_window_fails(capsys):
    assert cli.main(["function", str(CASES / "function_short"), "--periods", "24"]) == 1
    assert "states [0] not found" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["compress", "function"])
def test_garbled_tone_tables_fail(command, capsys):
    assert cli.main([command, str(CASES / "garbled")]) == 1
    assert "budget:" in capsys.readouterr().err


def test_empty_table_fails(tmp_path):
    (tmp_path / "port1.dat").write_text("frequency v(rfin)\n")
    with pytest.raises(DataError, match="no data rows"):
        read_table(tmp_path / "port1.dat")


# ------------------------------------------------------------------------------
# Touchstone files
# ------------------------------------------------------------------------------

def test_touchstone_round_trip(tmp_path):
    network = load("sparam_rising")
    path = sparam.write_touchstone(network, tmp_path / "known.s2p", ["corner tt, state 3"])
    back = sparam.skrf.Network(str(path))
    assert back.f == pytest.approx(network.f, rel=1e-9)
    assert back.s == pytest.approx(network.s, rel=1e-9, abs=1e-12)
    assert np.all(back.z0 == 50)
    figures = sparam.figures(back)
    assert figures["s21_db"] == pytest.approx(10.0, abs=1e-6)
    assert figures["s12_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-6)
    assert figures["s22_db"] == pytest.approx(20 * math.log10(abs(-0.3 + 0.2j)), abs=1e-6)
    assert figures["k_min"] == pytest.approx(sparam.figures(network)["k_min"], rel=1e-9)


def test_touchstone_columns_in_two_port_order(tmp_path):
    # Touchstone 1.0 lists a two-port as S11 S21 S12 S22
    path = sparam.write_touchstone(load("sparam_rising"), tmp_path / "known.s2p")
    row = next(line for line in path.read_text().splitlines() if line and line[0].isdigit())
    values = [float(word) for word in row.split()]
    assert values[0] == pytest.approx(0.5)
    assert values[3:5] == pytest.approx([3, -1])
    assert values[5:7] == pytest.approx([0, 0.05])
    assert values[7:9] == pytest.approx([-0.3, 0.2])


def test_cli_touchstone_names_its_run(tmp_path, capsys):
    out = tmp_path / "eskarn_tt_state2.s2p"
    assert cli.main(["touchstone", str(CASES / "sparam_falling"), str(out),
                     "--corner", "ss_hot", "--state", "2", "--commit", "abc1234-dirty"]) == 0
    text = out.read_text()
    assert "# GHz S RI R 50" in text
    header = [line for line in text.splitlines() if line.startswith("!")]
    assert any("corner ss_hot, state 2, bench sparam, commit abc1234-dirty" in line for line in header)
    assert sparam.figures(sparam.skrf.Network(str(out)))["s21_db"] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("case", ["missing_port", "garbled", "no_such_run"])
def test_cli_touchstone_bad_run_fails(case, tmp_path, capsys):
    out = tmp_path / "bad.s2p"
    assert cli.main(["touchstone", str(CASES / case), str(out),
                     "--corner", "tt", "--state", "0", "--commit", "abc1234"]) == 1
    assert "budget:" in capsys.readouterr().err
    assert not out.exists()
