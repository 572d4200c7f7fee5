#!/usr/bin/env python3
#------------------------------------------------------------------------------
# wake.py   release, settle, latch and gate figures of wrdata records
#------------------------------------------------------------------------------

import argparse
import math
import os
import re
import shlex
import sys

import numpy as np

COLUMNS           = ("time", "iclamp", "nbias", "pbias", "onb", "rail")
BIAS_COLUMNS      = ("nbias", "pbias")
WAKE_FIGURES      = ("release_us", "bias_settle_us", "onb_undecided_ns")
FIGURE_COLUMNS    = {"release_us":       ("iclamp",),
                     "bias_settle_us":   BIAS_COLUMNS,
                     "onb_undecided_ns": ("onb", "rail"),
                     "gate_peak_v":      ("gate",)}
RELEASE_THRESHOLD = 10e-6
SETTLE_TOLERANCE  = 10e-3
BAND              = (0.2, 0.8)
RAIL_FLOOR        = 0.8
DEFAULT_NAME      = "wake.dat"


# Record reading --------------------------------------------------------------

def read_record(path, columns=COLUMNS, scale="time"):
    """Return the wrdata columns of path as numpy arrays keyed by lower-case name."""
    with open(path, encoding="utf-8") as handle:
        lines = [(number, line) for number, line in enumerate(handle.read().splitlines(), 1)
                 if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    # header names
    header_number, header = lines[0]
    try:
        names = [name.strip().lower() for name in shlex.split(header)]
    except ValueError as error:
        raise ValueError(f"{path}: line {header_number}: unreadable header ({error})")
    if "" in names:
        raise ValueError(f"{path}: line {header_number}: empty column name in header")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise ValueError(f"{path}: duplicate column {', '.join(duplicates)} in header")
    if names[0] != scale:
        raise ValueError(f"{path}: first column is {names[0]!r}, expected {scale!r} "
                         "(was the record written with wr_vecnames set?)")
    missing = [name for name in columns if name not in names]
    if missing:
        raise ValueError(f"{path}: missing column {', '.join(missing)}")

    # data rows
    rows = []
    for number, line in lines[1:]:
        cells = line.split()
        if len(cells) != len(names):
            raise ValueError(f"{path}: line {number} has {len(cells)} cells, header has {len(names)}")
        row = []
        for name, cell in zip(names, cells):
            try:
                value = float(cell)
            except ValueError:
                raise ValueError(f"{path}: line {number}: non-numeric {name} value {cell!r}")
            if not math.isfinite(value):
                raise ValueError(f"{path}: line {number}: {name} is not finite ({cell})")
            row.append(value)
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: needs at least 2 data rows, found {len(rows)}")

    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if scale == "time" and np.any(steps <= 0.0):
        index = int(np.argmax(steps <= 0.0)) + 1
        raise ValueError(f"{path}: line {lines[index + 1][0]}: time does not increase")
    return {name: table[:, column] for column, name in enumerate(names)}


# Figures ---------------------------------------------------------------------

def window(time, values, start, end):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    if end is None:
        end = time[-1]
    if end <= start:
        raise ValueError(f"window end {end:g} s is not after start {start:g} s")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"window {start:g} s to {end:g} s holds fewer than 2 samples")
    return time[inside], values[inside]


def falling_crossing(time, magnitude, limit, index):
    # Interpolate linearly between the last sample outside the limit and the next one.
    outside = magnitude[index]
    inside = magnitude[index + 1]
    fraction = (outside - limit) / (outside - inside)
    return time[index] + fraction * (time[index + 1] - time[index])


def release_us(time, current, threshold=RELEASE_THRESHOLD, start=0.0, end=None):
    """Return the clamp release time in us from start, or None if still conducting at end."""
    time, current = window(time, current, start, end)
    magnitude = np.abs(current)
    conducting = magnitude >= threshold
    if not np.any(conducting):
        return 0.0
    if conducting[-1]:
        return None
    last = int(np.flatnonzero(conducting)[-1])
    return (falling_crossing(time, magnitude, threshold, last) - start) * 1e6


def settle_us(time, voltage, tolerance=SETTLE_TOLERANCE, start=0.0, end=None):
    """Return the time in us from start after which voltage stays within tolerance of its final value."""
    time, voltage = window(time, voltage, start, end)
    deviation = np.abs(voltage - voltage[-1])
    unsettled = deviation > tolerance
    if not np.any(unsettled):
        return 0.0
    last = int(np.flatnonzero(unsettled)[-1])
    return (falling_crossing(time, deviation, tolerance, last) - start) * 1e6


def peak(time, values, start=0.0, end=None):
    """Return the highest value of the linearly interpolated signal from start to end."""
    _, inside = window(time, values, start, end)
    edges = np.interp([start, time[-1] if end is None else end], time, values)
    return float(max(inside.max(), edges.max()))


def positive_span(first, second):
    """Return the fractions of each interval in which a linear segment from first to second is positive."""
    crossing = np.divide(first, first - second, out=np.zeros_like(first), where=first != second)
    low = np.where(first > 0.0, 0.0, np.where(second > 0.0, crossing, 1.0))
    high = np.where(second > 0.0, 1.0, np.where(first > 0.0, crossing, 0.0))
    return low, high


def undecided_ns(time, onb, rail, band=BAND, floor=RAIL_FLOOR, start=0.0, end=None):
    """Return the time in ns in which onb lies inside the band of the rail while the rail is above floor."""
    _, onb = window(time, onb, start, end)
    time, rail = window(time, rail, start, end)

    # Each condition is linear between samples, so its span is exact.
    conditions = (onb - band[0] * rail, band[1] * rail - onb, rail - floor)
    low = np.zeros(len(time) - 1)
    high = np.ones(len(time) - 1)
    for condition in conditions:
        span_low, span_high = positive_span(condition[:-1], condition[1:])
        low = np.maximum(low, span_low)
        high = np.minimum(high, span_high)
    return float(np.sum(np.clip(high - low, 0.0, None) * np.diff(time))) * 1e9


# Command line ----------------------------------------------------------------

def seconds(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time in seconds")
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite time")
    return value


def fail(message):
    print(f"wake.py: {message}", file=sys.stderr)
    return 1


def figure_list(text):
    names = [name.strip() for name in text.split(",")]
    unknown = [name for name in names if name not in WAKE_FIGURES]
    if unknown:
        raise argparse.ArgumentTypeError(f"{', '.join(unknown)!r} is not one of {', '.join(WAKE_FIGURES)}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wake.py",
                                     description="Print the release, bias settle, latch decision "
                                                 "and gate peak figures of a wrdata record.")
    parser.add_argument("file", nargs="?",
                        help=f"wrdata record (default $SIGNOFF_DIR/{DEFAULT_NAME})")
    parser.add_argument("--start", type=seconds, default=0.0, help="window start in seconds (default 0)")
    parser.add_argument("--end", type=seconds, default=None, help="window end in seconds (default last sample)")
    parser.add_argument("--only", type=figure_list, default=None,
                        help="print only these figures, with commas between them")
    parser.add_argument("--gate-start", type=seconds, default=None,
                        help="also print gate_peak_v, the gate peak from this time to the window end")
    parser.add_argument("--suffix", default="", help="text appended to every figure name")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"\w*", args.suffix):
        parser.error(f"suffix {args.suffix!r} may hold only letters, digits and underscores")
    wanted = list(args.only or WAKE_FIGURES)
    if args.gate_start is not None:
        wanted.append("gate_peak_v")
    columns = ("time",) + tuple(column for name in wanted for column in FIGURE_COLUMNS[name])

    path = args.file
    if path is None:
        signoff = os.environ.get("SIGNOFF_DIR")
        if not signoff:
            return fail("no FILE given and SIGNOFF_DIR is not set")
        path = os.path.join(signoff, DEFAULT_NAME)

    # all figures before output
    try:
        record = read_record(path, columns)
        time = record["time"]
        values = {}
        if "release_us" in wanted:
            values["release_us"] = release_us(time, record["iclamp"], start=args.start, end=args.end)
        if "bias_settle_us" in wanted:
            values["bias_settle_us"] = max(settle_us(time, record[name], start=args.start, end=args.end)
                                           for name in BIAS_COLUMNS)
        if "onb_undecided_ns" in wanted:
            values["onb_undecided_ns"] = undecided_ns(time, record["onb"], record["rail"],
                                                      start=args.start, end=args.end)
        if "gate_peak_v" in wanted:
            values["gate_peak_v"] = peak(time, record["gate"], start=args.gate_start, end=args.end)
    except OSError as error:
        return fail(f"cannot read {path}: {error.strerror or error}")
    except ValueError as error:
        return fail(str(error))

    for name in FIGURE_COLUMNS:
        if values.get(name) is not None:
            print(f"{name}{args.suffix} = {values[name]:.3f}")
    if "release_us" in values and values["release_us"] is None:
        print(f"wake.py: |iclamp| is still at or above {RELEASE_THRESHOLD * 1e6:g} uA at the end "
              "of the window, no release figure", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
