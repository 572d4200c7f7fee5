#------------------------------------------------------------------------------
# test_tables.py   datasheet tables from a sign-off run
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import tables

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_run(folder, rows, values):
    spec = folder / "spec"
    spec.mkdir()
    (spec / "table.md").write_text(HEAD + "".join(rows))
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(values))
    return spec


def test_row_not_measured_is_printed(tmp_path):
    spec = write_run(tmp_path,
                     ["| Peak rail | at most 5 | 4.5 | V | ss_cold | 3.0 | 4.5 | met |\n",
                      "| Model error | at most 5 |  | % |  |  |  | not measured |\n",
                      "| Share | at least 90 | 96.9 | % | ff_hot | 96.9 | 98.8 | met |\n"],
                     ["hbm_peak_rail,tt,3.0,V,configured\n", "hbm_peak_rail,ss_cold,4.5,V,configured\n",
                      "hbm_clamp_share,ff_hot,96.9,%,configured\n"])
    text = "\n".join(tables.characteristics(spec))
    assert "   * - Model error" in text
    assert text.count("not measured") == 1
    assert "ff_hot (met)" in text


def test_rows_out_of_step_fail(tmp_path):
    spec = write_run(tmp_path,
                     ["| Peak rail | at most 5 | 4.5 | V | ss_cold | 3.0 | 4.5 | met |\n",
                      "| Share | at least 90 | 96.9 | % | ff_hot | 96.9 | 98.8 | met |\n"],
                     ["hbm_peak_rail,ss_cold,4.5,V,configured\n"])
    with pytest.raises(tables.TableError):
        tables.characteristics(spec)
