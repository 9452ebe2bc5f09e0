# ==============================================================================
# test_model_va.py: the Verilog-A model in ngspice against known answers
# ==============================================================================

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from budget.dataio import read_table
from model import extract

ROOT = Path(__file__).resolve().parent.parent
BOND = 0.1e-9


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    target = tmp_path_factory.mktemp("osdi") / "eskarn.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "eskarn.va"), "-o", str(target)],
                   check=True, capture_output=True)
    return target


def simulate(folder, osdi, cards):
    """S21 of the model chain in each state, with the benches' VSS bond and load."""
    chains = []
    for state in extract.STATES:
        chains.append(f"V{state} emf{state} 0 dc 0 ac 2\n"
                      f"R{state} emf{state} in{state} 50\n"
                      f"X{state} in{state} out{state} vss{state} 0 eskarn_model state={state}\n"
                      f"L{state} vss{state} 0 {BOND}\n"
                      f"Rl{state} out{state} vss{state} 50\n")
    outputs = " ".join(f"v(out{state})-v(vss{state})" for state in extract.STATES)
    deck = folder / "chain.sp"
    deck.write_text("model chain\n" + cards
                    + f".include {ROOT / 'model' / 'eskarn_model.spice'}\n" + "".join(chains)
                    + ".control\n"
                    + f"pre_osdi {osdi}\n"
                    + "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
                    + "ac lin 1 2.45g 2.45g\n"
                    + f"wrdata chain.dat {outputs}\n"
                    + ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    _, vectors = read_table(folder / "chain.dat")
    values = list(vectors.values())
    assert len(values) == 6
    return [complex(value[0]) for value in values]


def test_default_model_is_pads_ahead_of_a_stage(tmp_path, osdi):
    cards = (".model eskarn_attenuator_card eskarn_attenuator\n"
             ".model eskarn_amplifier_card eskarn_amplifier\n")
    s21 = simulate(tmp_path, osdi, cards)
    for state, value in zip(extract.STATES, s21):
        assert 20 * math.log10(abs(value)) == pytest.approx(20 * math.log10(6.3) - 6 * state, abs=0.01)


def test_simulator_composes_as_the_matrices(tmp_path, osdi):
    elements = {"rfin_out": 5.3 + 0.1j, "rfin_vss": 2.8 - 85.6j, "out_vss": 2.7 - 88.4j,
                "rfin_ref": 1204 - 2503j, "out_ref": 876 - 2719j, "vss_ref": 10.4 - 218j}
    amplifier = np.array([[11.0 + 43.4j, -0.66 + 1.5j, -0.48 + 1.46j],
                          [205.3 + 166.5j, -22.0 - 36.0j, -67.1 - 16.3j],
                          [-15.4 + 44.7j, 6.15 + 5.54j, 6.32 + 4.62j]])
    attenuator = np.linalg.inv(extract.delta_admittance(elements))
    states = {state: attenuator for state in extract.STATES}
    cards = (extract.card("eskarn_attenuator_card", "eskarn_attenuator", extract.attenuator_parameters(states))
             + extract.card("eskarn_amplifier_card", "eskarn_amplifier", extract.amplifier_parameters(amplifier)))
    expected, _ = extract.chain(attenuator, amplifier, BOND)
    for value in simulate(tmp_path, osdi, cards):
        assert value == pytest.approx(expected, rel=1e-4)
