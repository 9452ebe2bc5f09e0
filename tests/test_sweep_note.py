# ==============================================================================
# test_sweep_note.py: known answers of the sweep table
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sweep_note", ROOT / "scripts" / "sweep_note.py")
sweep_note = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep_note)

BOUNDS = {"rollett_k": (1, None, "K"), "s11_db": (None, -10, "S11"), "step_db": (5, 7, "step")}


@pytest.mark.parametrize("values", [[3.0, 0.8, 2.0], [0.8, 2.0, 3.0], [3.0, 2.0, 0.8]])
def test_worst_of_a_lower_bound_is_the_least(values):
    assert sweep_note.worst("rollett_k", values, BOUNDS) == 0.8


@pytest.mark.parametrize("values", [[-20.0, -9.0], [-9.0, -20.0]])
def test_worst_of_an_upper_bound_is_the_greatest(values):
    assert sweep_note.worst("s11_db", values, BOUNDS) == -9.0


@pytest.mark.parametrize("values", [[6.2, 4.9, 6.9], [6.9, 6.2, 4.9]])
def test_worst_of_a_window_is_the_farthest_from_its_centre(values):
    assert sweep_note.worst("step_db", values, BOUNDS) == 4.9


def test_table_marks_misses_and_folds_states():
    records = [
        {"row": "rollett_k", "where": "tt bond_vss=0.2n state=0", "value": "0.9"},
        {"row": "rollett_k", "where": "tt bond_vss=0.2n state=1", "value": "40"},
        {"row": "s11_db", "where": "tt bond_vss=0.2n state=0", "value": "-14"},
    ]
    text, misses = sweep_note.table(records, BOUNDS, ["rollett_k", "s11_db"])
    assert "| tt bond_vss=0.2n | **0.9 (miss)** | -14 |" in text
    assert misses == 1


def test_garbled_value_is_no_figure_and_a_miss():
    records = [{"row": "s11_db", "where": "tt", "value": "nan?"}]
    text, misses = sweep_note.table(records, BOUNDS, ["s11_db"])
    assert "no figure" in text and misses == 1


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SystemExit, match="did not run"):
        sweep_note.read(tmp_path / "values.csv")


# ------------------------------------------------------------------------------
# Printed figures of a bench without a row
# ------------------------------------------------------------------------------

PRINTED_LOG = """\
powerdown tt: disabled_na=14.1, enabled_ma=12.7
powerdown ss_hot: the measure on found nothing, and other figures rest on it; see run.log
powerdown ff_cold: disabled_na=17.2
sparam tt: s21_db=16.4
Not a sign-off. Schematic of buffer, sw_driver; runs in build/powerdown/spec
"""


def test_printed_figures_fill_the_table(tmp_path):
    log = tmp_path / "powerdown.log"
    log.write_text(PRINTED_LOG)
    records, failures = sweep_note.printed(log, "powerdown", ["disabled_na", "enabled_ma"])
    text, misses = sweep_note.table(records, {}, ["disabled_na", "enabled_ma"])
    assert "| tt | 14.1 | 12.7 |" in text
    assert "| ss_hot | no figure | no figure |" in text
    assert "| ff_cold | 17.2 | no figure |" in text
    assert "sparam" not in text and misses == 3
    assert failures == ["ss_hot: the measure on found nothing, and other figures rest on it; see run.log"]


def test_printed_states_fold_into_the_corner(tmp_path):
    log = tmp_path / "strong.log"
    log.write_text("strong_input tt state=5.0: p1db_dbm=10.174, gain_db=-14.184\n")
    records, failures = sweep_note.printed(log, "strong_input", ["p1db_dbm"])
    text, misses = sweep_note.table(records, {}, ["p1db_dbm"])
    assert "| tt | 10.2 |" in text and misses == 0 and failures == []


def test_printed_log_missing_or_without_the_bench_fails(tmp_path):
    with pytest.raises(SystemExit, match="did not run"):
        sweep_note.printed(tmp_path / "none.log", "powerdown", ["disabled_na"])
    log = tmp_path / "other.log"
    log.write_text("sparam tt: s21_db=16.4\n")
    with pytest.raises(SystemExit, match="no run of bench powerdown"):
        sweep_note.printed(log, "powerdown", ["disabled_na"])


def test_figure_limits_follow_the_bench():
    bounds = sweep_note.figure_limits(ROOT / "signoff" / "eskarn.limits.toml", "compress")
    assert bounds["p1db_dbm"][:2] == (-24, None)
    assert sweep_note.figure_limits(ROOT / "signoff" / "eskarn.limits.toml", "strong_input") == {}
