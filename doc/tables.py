#!/usr/bin/env python3
#------------------------------------------------------------------------------
# tables.py   datasheet tables from a sign-off run
#------------------------------------------------------------------------------
import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# Model parameters in the order of the model's file, with the units printed
MODEL_FIGURES = (
    ("array_k_a",           "array_k",          "A/V^alpha"),
    ("array_vth_v",         "array_vth",        "V"),
    ("array_n",             "array_n",          ""),
    ("array_alpha",         "array_alpha",      ""),
    ("array_eta",           "array_eta",        "V/V"),
    ("array_knee",          "array_knee",       "V/V"),
    ("array_lambda_per_v",  "array_lambda",     "1/V"),
    ("array_theta_per_v",   "array_theta",      "1/V"),
    ("array_impact",        "array_impact",     ""),
    ("array_field_v",       "array_field",      "V"),
    ("off_current_na",      "off_current",      "nA"),
    ("off_power",           "off_power",        ""),
    ("rail_capacitance_pf", "rail_capacitance", "pF"),
    ("clk_couple",          "clk_couple",       ""),
    ("clk_slew_v_per_us",   "clk_slew",         "V/us"),
    ("clk_linear_mv",       "clk_linear",       "mV"),
    ("clk_reset_per_us",    "clk_reset",        "1/us"),
    ("edge_trip_v",         "edge_trip",        "V"),
    ("edge_body",           "edge_body",        "V/V"),
    ("edge_time_ns",        "edge_time",        "ns"),
    ("set_level_v",         "set_level",        "V"),
    ("set_hysteresis_v",    "set_hysteresis",   "V"),
    ("set_time_ns",         "set_time",         "ns"),
    ("hold_slope_v_per_us", "hold_slope",       "V/us"),
    ("hold_power",          "hold_power",       ""),
    ("hold_couple",         "hold_couple",      ""),
    ("hold_level_v",        "hold_level",       "V"),
    ("driver_start_ns",     "driver_start",     "ns"),
    ("driver_delay_ns",     "driver_delay",     "ns"),
    ("level_up_v",          "level rise, slow ramp", "V"),
    ("array_fit_worst_pct", "array fit, worst", "%"),
    ("transistor_peak_rail_v", "peak rail, transistors", "V"),
    ("model_peak_rail_v",   "peak rail, model", "V"),
    ("peak_error_pct",      "peak error",       "%"),
)


# Where a row's figure comes from, by row name; every other row is simulated on
# the extracted netlist
SOURCES = (("model_", "model against extracted"), ("rails_", "drawn metal"),
           ("gate_feed_", "drawn metal"), ("area", "drawn layout"))


class TableError(Exception):
    pass


def source(name):
    return next((text for prefix, text in SOURCES if name.startswith(prefix)), "extracted")


def number(text):
    return f"{float(text):.4g}"


def rows_of(table_md):
    """Row descriptions and limits from sign-off's spec/table.md, in its order."""
    rows = []
    for line in Path(table_md).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{table_md}: unreadable line {line!r}")
        rows.append(cells)
    return rows


def values_of(values_csv):
    """{row: [(where, value, unit)]} from sign-off's spec/values.csv."""
    found = {}
    with open(values_csv, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames[:4] != ["row", "where", "value", "unit"]:
            raise TableError(f"{values_csv}: unexpected columns {reader.fieldnames}")
        for line in reader:
            found.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["unit"]))
    return found


def typical(points):
    """The value at tt at its own supply, else at tt, else the median."""
    for where, value, _ in points:
        if where == "tt":
            return value
    at_tt = [value for where, value, _ in points if where.split()[0] == "tt"]
    if at_tt:
        return statistics.median(at_tt)
    return statistics.median(value for _, value, _ in points)


def characteristics(spec):
    """One line a row. values.csv names the measured rows in table.md's order, which the
    worst value of each row confirms. A row that table.md gives as not measured has no
    values and is printed as such."""
    table_rows = rows_of(spec / "table.md")
    values = values_of(spec / "values.csv")
    names = iter(values)
    measured = [cells[7] != "not measured" for cells in table_rows]
    if sum(measured) != len(values):
        raise TableError(f"{sum(measured)} measured rows in table.md but {len(values)} in values.csv")
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 36 10 8 8 8 6 12 12", "",
             "   * - Characteristic", "     - Limit", "     - Min", "     - Typ", "     - Max",
             "     - Unit", "     - Worst at", "     - Source"]
    for cells, is_measured in zip(table_rows, measured):
        about, limit, worst, unit, where, least, greatest, status = cells
        limit = limit.replace('at most ', 'max ').replace('at least ', 'min ')
        if not is_measured:
            lines += [f"   * - {about}", f"     - {limit}", "     - --", "     - --", "     - --",
                      f"     - {unit}", "     - not measured", "     - --"]
            continue
        name = next(names)
        points = values[name]
        if not worst or not any(abs(value - float(worst)) <= 1e-3 * abs(float(worst)) + 1e-12
                                for _, value, _ in points):
            raise TableError(f"row {name} does not hold the worst value {worst!r} of table.md")
        lines += [f"   * - {about}", f"     - {limit}",
                  f"     - {number(least)}", f"     - {typical(points):.4g}", f"     - {number(greatest)}",
                  f"     - {unit}", f"     - {where} ({status})", f"     - {source(name)}"]
    return lines


def model_parameters(spec):
    found = {}
    for corner in CORNERS:
        log = spec / "model" / corner / "command.log"
        if not log.is_file():
            raise TableError(f"missing {log}")
        figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
        missing = [key for key, _, _ in MODEL_FIGURES if key not in figures]
        if missing and figures:
            raise TableError(f"{log}: no {', '.join(missing)}")
        # An empty log is a corner whose bench gave no value, which the
        # characteristics table shows as not measured.
        found[corner] = figures
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Parameter", "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for key, name, unit in MODEL_FIGURES:
        lines += [f"   * - {name}", f"     - {unit}"]
        lines += [f"     - {number(found[corner][key]) if found[corner] else 'not measured'}"
                  for corner in CORNERS]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Datasheet tables from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/hubshunt", help="sign-off run folder")
    parser.add_argument("--name", required=True, help="the command that made the run, for the header")
    options = parser.parse_args()
    spec = ROOT / options.run / "spec"
    try:
        outputs = {"characteristics.rst": characteristics(spec),
                   "model_parameters.rst": model_parameters(spec)}
    except (TableError, OSError, ValueError) as error:
        sys.exit(f"tables.py: {error}")
    for name, lines in outputs.items():
        header = [f".. Generated by doc/tables.py from {options.run}, made by", f".. {options.name}.",
                  ".. Do not edit.", ""]
        (ROOT / "doc" / name).write_text("\n".join(header + lines) + "\n")
        print(f"wrote doc/{name}")


if __name__ == "__main__":
    main()
