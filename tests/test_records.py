#------------------------------------------------------------------------------
# test_records.py   model card reading and record tables
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import model
import records


def card(tmp_path, parameters):
    path = tmp_path / "hubshunt_clamp.model"
    path.write_text(model.model_card(parameters) + "\n")
    return path


def test_card_reads_back(tmp_path):
    parameters = {name: 0.5 + number for number, name in enumerate(model.PARAMETERS)}
    assert records.read_card(card(tmp_path, parameters)) == pytest.approx(parameters)


def test_garbled_card_fails(tmp_path):
    path = card(tmp_path, {name: 1.0 for name in model.PARAMETERS})
    path.write_text(path.read_text().replace("+ set_level = 1", "+ set_level = one"))
    with pytest.raises(records.RecordError):
        records.read_card(path)


def test_card_without_a_parameter_fails(tmp_path):
    path = card(tmp_path, {name: 1.0 for name in model.PARAMETERS})
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if "hold_slope" not in line) + "\n")
    with pytest.raises(records.RecordError):
        records.read_card(path)


def test_tables_keep_failures_and_overshoot():
    results = {("tt", level): (3.0 + level, 5e-9) for level in records.HBM_LEVELS}
    results["ss_hot", 2.0] = (5.2, 5e-9)
    text = "\n".join(records.hbm_table(results))
    assert "5.200 (over 5.0 V)" in text
    assert "failed: no fit at this corner" not in text
    assert text.count("failed:") == 2 * len(records.HBM_LEVELS) - 1

    wake = {("tt", 1.62, 1e-6): {"release_us": None, "peak_ma": 1.0, "latch": 1.0}}
    lines = records.wake_table(wake)
    assert "     - none" in lines
    assert sum(line.startswith("     - failed:") for line in lines) == (
        len(records.WAKE_CORNERS) * len(records.WAKE_RAILS) * len(records.WAKE_GAPS) - 1)
