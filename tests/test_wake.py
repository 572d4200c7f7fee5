#------------------------------------------------------------------------------
# test_wake.py   known-answer checks of the wake figures
#------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import wake

SCRIPT      = ROOT / "measure" / "wake.py"
THRESHOLD   = 10e-6
PEAK        = 1e-3
STEP        = 10e-9
PULSE_START = 20e-6
POWERED     = ("--only", "release_us", "--start", PULSE_START)
GATE        = ("--gate-start", 30e-9)


def pulse(time, rise, knee, below):
    tau = (below - knee) / math.log(PEAK / THRESHOLD)
    decay = PEAK * np.exp(-np.clip(time - knee, 0.0, None) / tau)
    return np.where(time < rise, 0.0, decay)


def charge(time, tau, final=1.8):
    return final * (1.0 - np.exp(-time / tau))


def fall(time, start, duration, rail=1.8):
    return np.interp(time, [start, start + duration], [rail, 0.0])


def settle_answer(tau, stop, tolerance=10e-3, final=1.8):
    return -tau * math.log(tolerance / final + math.exp(-stop / tau)) * 1e6


def write_record(path, columns, header=None):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [header if header is not None else " " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines())}


@pytest.fixture
def record(tmp_path):
    time = np.arange(0.0, 20e-6 + STEP / 2, STEP)
    columns = {
        "time":   time,
        "iclamp": pulse(time, 1e-6, 3e-6, 4e-6),
        "nbias":  charge(time, 0.5e-6),
        "pbias":  charge(time, 1e-6),
        "onb":    fall(time, 5e-6, 100e-9),
        "rail":   np.full_like(time, 1.8),
    }
    return tmp_path / "wake.dat", columns


@pytest.fixture
def powered(tmp_path):
    # wake current first, then a pulse at 20 us that falls below 10 uA at 26 us
    time = np.arange(0.0, 52e-6 + STEP / 2, STEP)
    current = pulse(time, 0.0, 0.1e-6, 0.4e-6) + pulse(time, PULSE_START, 23e-6, 26e-6)
    return tmp_path / "wake.dat", {"time": time, "iclamp": current}


def gate_wave(time):
    # 0.9 V of edge coupling that ends before 30 ns, then a 0.12 V bump at 2 us
    coupled = np.interp(time, [0.0, 20e-9, 28e-9], [0.0, 0.9, 0.0])
    bump = np.interp(time, [1.9e-6, 2e-6, 2.1e-6], [0.0, 0.12, 0.0])
    return coupled + bump


# Release ---------------------------------------------------------------------

def test_release_after_single_pulse():
    time = np.arange(0.0, 10e-6, STEP)
    assert wake.release_us(time, pulse(time, 1e-6, 3e-6, 4e-6)) == pytest.approx(4.0, abs=0.05)


def test_release_ignores_early_dips():
    time = np.arange(0.0, 12e-6, STEP)
    current = np.where(time <= 7e-6 + STEP / 2, 2e-3 * np.cos(math.pi * time / 1e-6), 0.0)
    assert np.count_nonzero(np.abs(current[time < 7e-6]) < THRESHOLD) >= 6
    assert wake.release_us(time, current) == pytest.approx(7.0, abs=0.05)


def test_release_missing_when_still_conducting():
    time = np.arange(0.0, 10e-6, STEP)
    current = np.where(time < 2e-6, 0.0, PEAK)
    assert wake.release_us(time, current) is None


def test_release_zero_when_never_conducting():
    time = np.arange(0.0, 10e-6, STEP)
    assert wake.release_us(time, 5e-6 * np.sin(time / 1e-6)) == 0.0


def test_release_window_measures_from_start():
    time = np.arange(0.0, 200e-6, STEP)
    current = pulse(time, 10e-6, 15e-6, 20e-6) + pulse(time, 101e-6, 102e-6, 103e-6)
    assert wake.release_us(time, current) == pytest.approx(103.0, abs=0.05)
    assert wake.release_us(time, current, start=100e-6) == pytest.approx(3.0, abs=0.05)
    assert wake.release_us(time, current, end=102.5e-6) is None


def test_release_from_pulse_start(powered):
    _, columns = powered
    time, current = columns["time"], columns["iclamp"]
    assert wake.release_us(time, current) == pytest.approx(26.0, abs=0.05)
    assert wake.release_us(time, current, start=PULSE_START) == pytest.approx(6.0, abs=0.05)


# Gate peak -------------------------------------------------------------------

def test_gate_peak_skips_the_wake_edge():
    time = np.arange(0.0, 10e-6, STEP)
    assert wake.peak(time, gate_wave(time)) == pytest.approx(0.9, abs=1e-9)
    assert wake.peak(time, gate_wave(time), start=30e-9) == pytest.approx(0.12, abs=1e-9)


def test_gate_peak_interpolates_at_the_window_edges():
    # a fall from 1 V to 0 over 100 ns, sampled every 10 ns
    time = np.arange(0.0, 100e-9 + STEP / 2, STEP)
    falling = np.interp(time, [0.0, 100e-9], [1.0, 0.0])
    assert wake.peak(time, falling, start=25e-9) == pytest.approx(0.75, abs=1e-9)
    assert wake.peak(time, 1.0 - falling, start=25e-9, end=65e-9) == pytest.approx(0.65, abs=1e-9)


# Settle ----------------------------------------------------------------------

def test_settle_on_exponential():
    time = np.arange(0.0, 20e-6, STEP)
    expected = settle_answer(1e-6, time[-1])
    assert expected == pytest.approx(5.19, abs=0.01)
    assert wake.settle_us(time, charge(time, 1e-6)) == pytest.approx(expected, abs=0.02)


# Latch decision --------------------------------------------------------------

def test_undecided_on_a_linear_fall():
    # 20 % to 80 % of a 100 ns fall is 60 ns
    time = np.arange(0.0, 1e-6, STEP)
    assert wake.undecided_ns(time, fall(time, 0.3e-6, 100e-9), np.full_like(time, 1.8)) \
        == pytest.approx(60.0, abs=0.01)


def test_undecided_on_a_slow_crossing_between_samples():
    # a 10 us fall sampled every 1 us crosses the band between samples
    time = np.arange(0.0, 20e-6 + 0.5e-6, 1e-6)
    onb = fall(time, 4e-6, 10e-6)
    assert wake.undecided_ns(time, onb, np.full_like(time, 1.8)) == pytest.approx(6000.0, rel=1e-9)


def test_undecided_is_the_same_rising_and_falling():
    time = np.arange(0.0, 1e-6, STEP)
    rail = np.full_like(time, 1.8)
    falling = wake.undecided_ns(time, fall(time, 0.2e-6, 200e-9), rail)
    rising = wake.undecided_ns(time, 1.8 - fall(time, 0.2e-6, 200e-9), rail)
    assert falling == pytest.approx(120.0, abs=0.01)
    assert rising == pytest.approx(falling, abs=0.01)


def test_undecided_counts_only_above_the_rail_floor():
    # ONB at half the rail throughout, and the rail above 0.8 V for the last 40 ns
    time = np.arange(0.0, 200e-9 + STEP / 2, STEP)
    rail = np.interp(time, [0.0, 200e-9], [0.6, 1.0])
    assert wake.undecided_ns(time, 0.5 * rail, rail) == pytest.approx(100.0, abs=0.01)
    assert wake.undecided_ns(time, 0.5 * rail, rail, end=100e-9) == 0.0


def test_undecided_ignores_a_decided_latch():
    time = np.arange(0.0, 1e-6, STEP)
    rail = np.full_like(time, 1.8)
    assert wake.undecided_ns(time, np.full_like(time, 1.7), rail) == 0.0
    assert wake.undecided_ns(time, np.full_like(time, 0.1), rail) == 0.0


def test_undecided_window():
    time = np.arange(0.0, 10e-6, STEP)
    onb = fall(time, 1e-6, 100e-9) + (1.8 - fall(time, 5e-6, 100e-9))
    rail = np.full_like(time, 1.8)
    assert wake.undecided_ns(time, onb, rail) == pytest.approx(120.0, abs=0.01)
    assert wake.undecided_ns(time, onb, rail, start=3e-6) == pytest.approx(60.0, abs=0.01)


# Command line ----------------------------------------------------------------

def test_cli_prints_every_figure(record):
    path, columns = record
    write_record(path, columns)
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = figures(result.stdout)
    assert list(values) == ["release_us", "bias_settle_us", "onb_undecided_ns"]
    assert values["release_us"] == pytest.approx(4.0, abs=0.05)
    assert values["bias_settle_us"] == pytest.approx(settle_answer(1e-6, 20e-6), abs=0.02)
    assert values["onb_undecided_ns"] == pytest.approx(60.0, abs=0.01)


def test_cli_quoted_header_suffix_and_default_file(record):
    path, columns = record
    write_record(path, columns, header='"time"  " iclamp "  "nbias" pbias "onb" rail')
    result = run_script("--suffix", "_second", env=dict(os.environ, SIGNOFF_DIR=str(path.parent)))
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == ["release_us_second", "bias_settle_us_second",
                                            "onb_undecided_ns_second"]


def test_cli_without_release(record):
    path, columns = record
    columns["iclamp"] = np.full_like(columns["time"], PEAK)
    write_record(path, columns)
    result = run_script(path)
    assert result.returncode == 0
    assert list(figures(result.stdout)) == ["bias_settle_us", "onb_undecided_ns"]
    assert len(result.stderr.strip().splitlines()) == 1


def test_cli_gate_peak(record):
    path, columns = record
    columns["gate"] = gate_wave(columns["time"])
    write_record(path, columns)
    result = run_script(path, *GATE)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["release_us", "bias_settle_us", "onb_undecided_ns", "gate_peak_v"]
    assert values["gate_peak_v"] == pytest.approx(0.12, abs=0.001)


def test_cli_gate_peak_needs_the_gate_column(record):
    path, columns = record
    write_record(path, columns)
    result = run_script(path, *GATE)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "gate" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_cli_release_from_pulse_start(powered):
    path, columns = powered
    write_record(path, columns)
    result = run_script(path, *POWERED)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = figures(result.stdout)
    assert list(values) == ["release_us"]
    assert values["release_us"] == pytest.approx(6.0, abs=0.05)


def test_cli_powered_without_release(powered):
    path, columns = powered
    columns["iclamp"] = np.where(columns["time"] < PULSE_START, 0.0, 20e-6)
    write_record(path, columns)
    result = run_script(path, *POWERED)
    assert result.returncode == 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_cli_rejects_an_unknown_figure(record):
    path, columns = record
    write_record(path, columns)
    for name in ("gate_peak_v", "release", ""):
        result = run_script(path, "--only", name)
        assert result.returncode != 0
        assert result.stdout == ""


def break_missing_file(path, columns):
    return path.parent / "absent.dat"


def break_missing_column(path, columns):
    del columns["pbias"]
    return write_record(path, columns)


def break_missing_onb(path, columns):
    del columns["onb"]
    return write_record(path, columns)


def break_missing_rail(path, columns):
    del columns["rail"]
    return write_record(path, columns)


def break_garbled_onb(path, columns):
    write_record(path, columns)
    lines = path.read_text().splitlines()
    cells = lines[30].split()
    cells[4] = "1.8O"
    lines[30] = " " + " ".join(cells)
    path.write_text("\n".join(lines) + "\n")
    return path


def garble_number(path, columns, row):
    write_record(path, columns)
    lines = path.read_text().splitlines()
    lines[row] = lines[row].replace("e-", "e-x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def break_garbled_number(path, columns):
    return garble_number(path, columns, 40)


def break_single_row(path, columns):
    return write_record(path, {name: values[:1] for name, values in columns.items()})


def break_time_order(path, columns):
    columns["time"][50] = columns["time"][49]
    return write_record(path, columns)


def break_nan(path, columns):
    columns["nbias"][60] = math.nan
    return write_record(path, columns)


def break_infinite_rail(path, columns):
    columns["rail"][70] = math.inf
    return write_record(path, columns)


@pytest.mark.parametrize("damage", [
    break_missing_file, break_missing_column, break_missing_onb, break_missing_rail,
    break_garbled_number, break_garbled_onb, break_single_row, break_time_order, break_nan,
    break_infinite_rail,
])
def test_cli_rejects_bad_record(record, damage):
    path, columns = record
    result = run_script(damage(path, columns))
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def break_powered_header(path, columns):
    return write_record(path, columns, header=" time clamp")


def break_powered_number(path, columns):
    return garble_number(path, columns, 2100)


def break_powered_cells(path, columns):
    write_record(path, columns)
    lines = path.read_text().splitlines()
    lines[2200] = lines[2200].split()[0]
    path.write_text("\n".join(lines) + "\n")
    return path


def break_powered_nan(path, columns):
    columns["iclamp"][2300] = math.nan
    return write_record(path, columns)


def break_powered_empty(path, columns):
    path.write_text("")
    return path


@pytest.mark.parametrize("damage", [
    break_powered_header, break_powered_number, break_powered_cells, break_powered_nan,
    break_powered_empty, break_time_order, break_single_row, break_missing_file,
])
def test_cli_rejects_bad_powered_record(powered, damage):
    path, columns = powered
    result = run_script(damage(path, columns), *POWERED)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_cli_rejects_garbled_gate(record):
    path, columns = record
    columns["gate"] = gate_wave(columns["time"])
    write_record(path, columns)
    lines = path.read_text().splitlines()
    cells = lines[25].split()
    cells[list(columns).index("gate")] = "0.1.2"
    lines[25] = " " + " ".join(cells)
    path.write_text("\n".join(lines) + "\n")
    result = run_script(path, *GATE)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
