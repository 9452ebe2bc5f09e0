# ==============================================================================
# test_plots.py: known answers of the datasheet plot readers
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from budget.dataio import DataError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

STEPS_LOG = """Note: Simulation executed from .control section
state0_gain_db = 16.38
step_db = 5.9
step_db = 6.1
step_db = 6.0
step_db = 6.2
step_db = 6.3
total_db = 30.5
min_step_db = 5.9
"""


# ------------------------------------------------------------------------------
# Run folders and printed values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt_state_3", "tt_state_3.0"])
def test_run_folder_either_spelling(tmp_path, name):
    (tmp_path / "spec" / "sparam" / name).mkdir(parents=True)
    assert plots.run_folder(tmp_path, "sparam", "tt", 3).name == name


def test_missing_run_fails(tmp_path):
    (tmp_path / "spec" / "sparam" / "tt_state_3.0").mkdir(parents=True)
    with pytest.raises(DataError, match="no such run"):
        plots.run_folder(tmp_path, "sparam", "ff_cold", 3)


def test_steps_in_order(tmp_path):
    (tmp_path / "run.log").write_text(STEPS_LOG)
    values, total = plots.steps(tmp_path)
    assert values == [5.9, 6.1, 6.0, 6.2, 6.3]
    assert total == 30.5


def test_four_steps_fail(tmp_path):
    (tmp_path / "run.log").write_text(STEPS_LOG.replace("step_db = 6.3\n", ""))
    with pytest.raises(DataError, match="4 steps"):
        plots.steps(tmp_path)


@pytest.mark.parametrize("text, message", [(None, "no such file"), ("total_db = 30\n", "never printed"),
                                           ("step_db = nan?\n", "not a number")])
def test_bad_log_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    with pytest.raises(DataError, match=message):
        plots.printed(tmp_path, "step_db")


# ------------------------------------------------------------------------------
# Noise sweep
# ------------------------------------------------------------------------------

def write_noise(folder, figure):
    frequency = np.linspace(1.5e9, 3.5e9, 201)
    lines = ["frequency nf_db onoise_spectrum"]
    lines += [f"{f:.12e} {figure(f):.12e} 1e-9" for f in frequency]
    (folder / "noise_sweep.dat").write_text("\n".join(lines) + "\n")


def test_noise_at_spot_frequencies(tmp_path):
    write_noise(tmp_path, lambda f: 3 + (f - 2.45e9) / 1e9)
    frequency, figure = plots.noise_curve(tmp_path)
    assert [plots.spot(frequency, figure, f) for f in plots.SPOT_HZ] == pytest.approx([2.95, 3.0, 3.05], abs=1e-9)


def test_off_grid_spot_fails(tmp_path):
    write_noise(tmp_path, lambda f: 3.0)
    with pytest.raises(DataError, match="not on the grid"):
        plots.spot(*plots.noise_curve(tmp_path), 2.455e9)


def test_missing_noise_sweep_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        plots.noise_curve(tmp_path)


def test_negative_noise_figure_fails(tmp_path):
    write_noise(tmp_path, lambda f: -0.5)
    with pytest.raises(DataError, match="below 0 dB"):
        plots.noise_curve(tmp_path)


# ------------------------------------------------------------------------------
# Compression and the whole script
# ------------------------------------------------------------------------------

def test_compression_known():
    power, gain, small_signal, point = plots.compression(CASES / "compress_known")
    assert small_signal == pytest.approx(12.0, abs=0.02)
    assert point == pytest.approx(-16.0, abs=0.02)
    assert len(power) == len(gain) == 8


def test_garbled_compression_fails():
    with pytest.raises(DataError):
        plots.compression(CASES / "garbled")


def test_missing_runs_write_nothing(tmp_path, capsys):
    out = tmp_path / "plots"
    assert plots.main([str(tmp_path / "runs"), str(out)]) == 1
    assert "plots:" in capsys.readouterr().err
    assert not out.exists()
