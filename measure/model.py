#!/usr/bin/env python3
#------------------------------------------------------------------------------
# model.py   fit the clamp model and hold it to the transistors
#------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import integrate, optimize

from wake import read_record

# Fixed shapes of the Verilog-A model, and constants
STEP_WIDTH       = 0.05
DEAD_RAIL        = 0.2
LOG2             = math.log(2.0)
VOLTS_PER_KELVIN = 8.617333e-5

# Block run stimuli
GATE_LEVELS  = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0)
DRAIN_STOP   = 5.0
DRIVER_RAILS = (2.5, 3.5, 4.5)
SET_SLOPES   = (0.5e9, 2.0e9)
SET_TOP      = 6.0
STEP_UP      = 0.5
RESET_RAIL   = 4.0

# Times of the slow run
STEP_TIME   = 25e-6
CLEAR_TIME  = 20e-6
HOLD_WINDOW = (1e-6, 4e-6)

# HBM stimulus, as in the hbm testbench
HBM = """bpulse 0 source i = {peak} * (time < 10n ? time / 10n : exp(-(time - 10n) / 150n))
vpulse source rail 0
rhbm   rail 0 1.5k
cdecap rail 0 500p
vammeter rail vdd_ip 0"""

PARAMETERS = ("array_k", "array_vth", "array_n", "array_alpha", "array_eta", "array_knee",
              "array_lambda", "array_theta", "array_impact", "array_field", "off_current",
              "off_power", "rail_capacitance", "clk_couple", "clk_slew", "clk_linear",
              "trig_trip", "set_level", "set_time", "hold_slope", "hold_level", "driver_start",
              "driver_delay")


class FitError(Exception):
    pass


#------------------------------------------------------------------------------
# Waveform arithmetic
#------------------------------------------------------------------------------
def crossing(time, signal, level, edge, after=None):
    """First time after `after` at which signal crosses level on edge 'rise' or 'fall'."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(signal, dtype=float) - np.asarray(level, dtype=float)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    sign = 1.0 if edge == "rise" else -1.0
    start = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(start, 1), len(time)):
        before, now = sign * difference[index - 1], sign * difference[index]
        if before < 0.0 <= now:
            fraction = before / (before - now)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise FitError(f"no {edge} crossing after {after or 0.0:g} s")


def value_at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise FitError(f"{moment:g} s lies outside the record, {time[0]:g} s to {time[-1]:g} s")
    return float(np.interp(moment, time, signal))


#------------------------------------------------------------------------------
# Array
#------------------------------------------------------------------------------
def softplus(x, width):
    x = np.asarray(x, dtype=float)
    return np.where(x > 30 * width, x, width * np.log1p(np.exp(np.minimum(x, 30 * width) / width)))


def on_current(gate, rail, k, vth, n, alpha, eta, knee, lam, theta, impact, field,
               thermal=0.025852):
    gate, rail = np.asarray(gate, dtype=float), np.asarray(rail, dtype=float)
    veff = softplus(gate - vth + eta * rail, 2 * n * thermal)
    multiply = 1 + lam * rail + impact * np.exp(-field / np.maximum(rail, STEP_WIDTH))
    return k * veff ** alpha / (1 + theta * veff) * np.tanh(rail / (knee * veff + STEP_WIDTH)) * multiply


def array_current(gate, rail, k, vth, n, alpha, eta, knee, lam, theta, impact, field, off, power,
                  thermal=0.025852):
    """On-state current less its value at a grounded gate, plus the fitted off current."""
    on = (k, vth, n, alpha, eta, knee, lam, theta, impact, field)
    rail = np.asarray(rail, dtype=float)
    return (on_current(gate, rail, *on, thermal=thermal) - on_current(0.0, rail, *on, thermal=thermal)
            + off * (np.maximum(rail, 0.0) / OFF_RAIL) ** power)


OFF_RAIL     = 1.8
OFF_RANGE    = (0.2, 2.4)
ON_NAMES     = ("array_k", "array_vth", "array_n", "array_alpha", "array_eta", "array_knee",
                "array_lambda", "array_theta", "array_impact", "array_field")
ARRAY_NAMES  = ON_NAMES + ("off_current", "off_power")
ARRAY_LOW    = (-10, -0.5, 0.8, 0.8, 0.0, 0.01, 0.0, 0.0, 0.0, 1.0)
ARRAY_HIGH   = (10, 1.5, 5.0, 3.0, 0.5, 5.0, 1.0, 10.0, 1e4, 100.0)
ARRAY_STARTS = ((math.log(0.5), 0.6, 1.5, 1.3, 0.02, 0.5, 0.05, 0.1, 10, 10),
                (math.log(1.0), 0.8, 1.2, 1.0, 0.01, 1.0, 0.2, 0.5, 100, 25),
                (math.log(2.0), 0.7, 1.0, 1.5, 0.05, 0.3, 0.3, 1.0, 1, 3))


def fit_array(gate, rail, current, thermal=0.025852):
    """Array I-V parameters from sweeps of rail at fixed gate.

    The on-state fit, best of three starts, uses only points that an HBM event
    reaches: 10 mA or more, the gate at most 3 V and not above the rail, where
    the driver's PMOS conducts backwards into the rail. The off current is a
    power of the rail fitted to the grounded-gate sweep over the supply range.
    """
    gate, rail, current = (np.asarray(values, dtype=float) for values in (gate, rail, current))
    if not gate.shape == rail.shape == current.shape:
        raise FitError("array gate, rail and current differ in length")
    used = (current > 10e-3) & (rail > STEP_WIDTH) & (gate <= rail + 0.05) & (gate <= 3.01)
    if np.count_nonzero(used) < 20:
        raise FitError(f"only {np.count_nonzero(used)} array points above 10 mA")

    def residual(p):
        on = (math.exp(p[0]), *p[1:])
        model = (on_current(gate[used], rail[used], *on, thermal=thermal)
                 - on_current(0.0, rail[used], *on, thermal=thermal))
        return np.log(np.maximum(model, 1e-12)) - np.log(current[used])

    results = [optimize.least_squares(residual, start, bounds=(ARRAY_LOW, ARRAY_HIGH), x_scale="jac")
               for start in ARRAY_STARTS]
    best = min((result for result in results if result.success), key=lambda result: result.cost,
               default=None)
    if best is None:
        raise FitError("array fit did not converge from any start")
    values = [math.exp(best.x[0]), *map(float, best.x[1:])]

    # Off current, a straight line in log-log
    off = (np.abs(gate) < 1e-6) & (rail >= OFF_RANGE[0]) & (rail <= OFF_RANGE[1])
    if np.count_nonzero(off) < 3 or np.any(current[off] <= 0):
        raise FitError("the grounded-gate sweep holds fewer than 3 positive points in the supply range")
    power, scale = np.polyfit(np.log(rail[off] / OFF_RAIL), np.log(current[off]), 1)
    if power < 1.0:
        power, scale = 1.0, float(np.mean(np.log(current[off]) - np.log(rail[off] / OFF_RAIL)))
    values += [math.exp(scale), float(power)]
    return dict(zip(ARRAY_NAMES, values)), float(np.max(np.abs(best.fun)))


#------------------------------------------------------------------------------
# Driver
#------------------------------------------------------------------------------
def fit_driver(starts, delays):
    """Mean delays from an ONB step to 10 % and to half gate over the rails run.

    The model's output stage is a lag whose 10 % to 50 % time is ln(1.8) of
    its time constant, and the two stages before it take the rest of the delay.
    """
    starts, delays = np.asarray(starts, dtype=float), np.asarray(delays, dtype=float)
    for name, values in (("start", starts), ("delay", delays)):
        if len(values) < 1 or np.any(values <= 0) or not np.all(np.isfinite(values)):
            raise FitError(f"driver {name} times {list(values)} are not all positive")
    start, delay = float(np.mean(starts)), float(np.mean(delays))
    if not start < delay:
        raise FitError(f"the gate reaches 10 % at {start:g} s, not before half rail at {delay:g} s")
    if delay / LOG2 <= (delay - start) / math.log(1.8):
        raise FitError("the output stage alone is slower than the whole driver")
    return {"driver_start": start, "driver_delay": delay}


#------------------------------------------------------------------------------
# Latch set
#------------------------------------------------------------------------------
def rise(x, width=STEP_WIDTH):
    return 0.5 * (1.0 + np.tanh(x / width))


def set_rail(slope, level, time_constant):
    """Rail at which the model's latch passes half set under a rail ramp with trig on the rail."""
    def change(t, state):
        rail = slope * t
        s = state[0]
        drive = rise(rail - level)
        dead = rise(DEAD_RAIL - rail)
        return [(drive * (1 - s) - (1 - drive) * dead * s + 4 * s * (1 - s) * (s - 0.5)) / time_constant]

    def half(t, state):
        return state[0] - 0.5
    half.terminal = True
    half.direction = 1

    end = (level + 20 * STEP_WIDTH) / slope + 20 * time_constant
    solution = integrate.solve_ivp(change, (0.0, end), [0.0], events=half, method="LSODA",
                                   rtol=1e-8, atol=1e-10, max_step=min(time_constant, STEP_WIDTH / slope) / 4)
    if not len(solution.t_events[0]):
        raise FitError(f"the model latch never sets under {slope:g} V/s")
    return slope * solution.t_events[0][0]


def fit_set(slopes, rails):
    """set_level and set_time from the rail at which the latch half sets under two ramps."""
    (slow, fast), (low, high) = slopes, rails
    if fast <= slow:
        raise FitError("the second ramp must be the faster one")
    if high <= low:
        raise FitError(f"the faster ramp set at {high:.3f} V, not above the slower one's {low:.3f} V")
    delay = (high - low) / ((fast - slow) * LOG2)
    start = (low - slow * delay * LOG2, delay)

    def residual(p):
        return [(set_rail(slow, p[0], p[1]) - low) * 10, (set_rail(fast, p[0], p[1]) - high) * 10]

    result = optimize.least_squares(residual, start, bounds=((0.1, 1e-13), (10.0, 1e-8)),
                                    x_scale=(1.0, delay))
    if np.max(np.abs(result.fun)) > 1e-3:
        raise FitError(f"set fit misses by {np.max(np.abs(result.fun)) / 10:.4f} V")
    return {"set_level": float(result.x[0]), "set_time": float(result.x[1])}


#------------------------------------------------------------------------------
# Detector
#------------------------------------------------------------------------------
def recovery_time(gap_from, gap_to, slew, linear):
    """Time for dx/dt = -slew tanh(x / linear) to take x from gap_from to gap_to."""
    return linear / slew * math.log(math.sinh(gap_from / linear) / math.sinh(gap_to / linear))


def fit_detector(time, rail, clk, trig, step_time, step, edge=1e-9):
    """clk_couple, clk_slew, clk_linear and trig_trip from the slow run's detector."""
    time, rail, clk = (np.asarray(values, dtype=float) for values in (time, rail, clk))
    before, after = step_time, step_time + edge
    jump = value_at(time, clk, after) - value_at(time, clk, before)

    # Recovery after the step, in three gaps
    gap = rail - clk
    first = value_at(time, gap, after)
    levels = (0.8 * first, 0.4 * first, 0.1 * first)
    times = [crossing(time, gap, level, "fall", after) for level in levels]
    if not times[0] < times[1] < times[2]:
        raise FitError("clk does not recover monotonically after the rail step")

    def residual(p):
        slew, linear = math.exp(p[0]), math.exp(p[1])
        return [recovery_time(levels[0], levels[1], slew, linear) / (times[1] - times[0]) - 1,
                recovery_time(levels[1], levels[2], slew, linear) / (times[2] - times[1]) - 1]

    slew = (levels[0] - levels[1]) / (times[1] - times[0])
    result = optimize.least_squares(residual, (math.log(slew), math.log(0.05)),
                                    bounds=((math.log(slew) - 5, math.log(1e-3)),
                                            (math.log(slew) + 5, math.log(1.0))))
    if np.max(np.abs(result.fun)) > 0.05:
        raise FitError(f"clk recovery is not fitted within 5 % ({np.max(np.abs(result.fun)):.3f})")
    slew, linear = math.exp(result.x[0]), math.exp(result.x[1])

    # The reference current keeps charging clk during the edge, so its share
    # comes off the jump.
    inside = (time >= before) & (time <= after)
    charged = slew * edge * float(np.mean(np.tanh(gap[inside] / linear))) if np.any(inside) else 0.0
    couple = (jump - charged) / step
    if not 0.0 <= couple < 1.0:
        raise FitError(f"clk moved {couple:.3f} of the rail step")

    # Inverter threshold where trig falls through half the rail after power-up
    fall = crossing(time, np.asarray(trig) - 0.5 * rail, 0.0, "fall", 20e-9)
    if fall > before:
        raise FitError("trig did not fall before the rail step")
    trip = value_at(time, clk, fall) / value_at(time, rail, fall)
    return {"clk_couple": float(couple), "clk_slew": slew, "clk_linear": linear,
            "trig_trip": float(trip)}


#------------------------------------------------------------------------------
# Hold timer
#------------------------------------------------------------------------------
def fit_hold_slope(time, hold, start, window=HOLD_WINDOW):
    inside = (time >= start + window[0]) & (time <= start + window[1])
    if np.count_nonzero(inside) < 5:
        raise FitError("fewer than 5 hold samples in the slope window")
    slope = float(np.polyfit(time[inside], hold[inside], 1)[0])
    if slope <= 0:
        raise FitError(f"hold does not charge ({slope:g} V/s)")
    return slope


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
def peak_error_pct(model, transistors):
    if transistors <= 0:
        raise FitError(f"transistor peak rail {transistors:g} V is not positive")
    return 100.0 * abs(model - transistors) / transistors


def model_card(parameters, name="hubshunt_clamp"):
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    lines = [f".model {name} hubshunt_model"]
    lines += [f"+ {key} = {parameters[key]:.6g}" for key in PARAMETERS]
    return "\n".join(lines)


#------------------------------------------------------------------------------
# Block runs
#------------------------------------------------------------------------------
# Inner nets are forced by sources on the clamp's own labelled nets.

def array_deck():
    body = ["vrail rail 0 dc 0", "vammeter rail vdd_ip 0", "xdut vdd_ip 0 hubshunt",
            "vgate xdut.gate 0 dc 0", "eonb xdut.onb 0 rail 0 1", ".control",
            "set wr_singlescale", "set wr_vecnames"]
    for number, level in enumerate(GATE_LEVELS):
        body += [f"alter vgate dc = {level}", f"dc vrail 0 {DRAIN_STOP} 0.2",
                 "let vg = v(xdut.gate)", "let vd = v(rail)", "let id = i(vammeter)",
                 f"wrdata array{number}.dat vg vd id"]
    return "\n".join(body + [".endc"])


def array_points(folder):
    """Gate, rail and current of every sweep, also written to array_iv.csv."""
    gate, rail, current = [], [], []
    for number in range(len(GATE_LEVELS)):
        table = read_record(Path(folder) / f"array{number}.dat", ("vg", "vd", "id"), scale="v-sweep")
        gate += list(table["vg"])
        rail += list(table["vd"])
        current += list(table["id"])
    with open(Path(folder) / "array_iv.csv", "w") as handle:
        handle.write("vg,vd,id\n")
        handle.writelines(f"{g:.4g},{d:.4g},{i:.6g}\n" for g, d, i in zip(gate, rail, current))
    return np.array(gate), np.array(rail), np.array(current)


EDGE_COLUMNS = ("time", *(f"gate{number}" for number in range(len(DRIVER_RAILS))),
                *(f"{name}{number}" for number in range(len(SET_SLOPES))
                  for name in ("rail", "onb", "supply")))


def edges_deck():
    circuit, lets = [], []
    for number, rail in enumerate(DRIVER_RAILS):
        circuit += [f"vrd{number} rd{number} 0 dc {rail}", f"xd{number} rd{number} 0 hubshunt",
                    f"vonb{number} xd{number}.onb 0 pwl(0 {rail} 1n {rail} 1.02n 0)"]
        lets += [f"let gate{number} = v(xd{number}.gate)"]
    for number, slope in enumerate(SET_SLOPES):
        circuit += [f"vrs{number} rs{number} 0 pwl(0 0 {SET_TOP / slope:.6g} {SET_TOP})",
                    f"xs{number} rs{number} 0 hubshunt"]
        lets += [f"let rail{number} = v(rs{number})", f"let onb{number} = v(xs{number}.onb)",
                 f"let supply{number} = -i(vrs{number})"]
    stop = SET_TOP / min(SET_SLOPES) + 1e-9
    return "\n".join(circuit + [".option trtol=1", ".control", f"tran 2p {stop:.6g} 0 5p", *lets,
                                "set wr_singlescale", "set wr_vecnames",
                                f"wrdata edges.dat {' '.join(EDGE_COLUMNS[1:])}", ".endc"])


def edge_figures(table):
    """Driver start and delay at each rail, the rail at half set under each ramp, and the
    clamp's rail capacitance, from the charging current of the ramps between 1 V and 2 V."""
    time = table["time"]
    starts, delays = [], []
    for number, rail in enumerate(DRIVER_RAILS):
        gate = table[f"gate{number}"]
        starts.append(crossing(time, gate, 0.1 * rail, "rise", 1.0e-9) - 1.01e-9)
        delays.append(crossing(time, gate, 0.5 * rail, "rise", 1.0e-9) - 1.01e-9)
    rails = []
    for number in range(len(SET_SLOPES)):
        at = crossing(time, table[f"onb{number}"] - 0.5 * table[f"rail{number}"], 0.0, "fall", 0.2e-9)
        rails.append(value_at(time, table[f"rail{number}"], at))
    capacitances = []
    for number, slope in enumerate(SET_SLOPES):
        inside = (table[f"rail{number}"] >= 1.0) & (table[f"rail{number}"] <= 2.0)
        if np.count_nonzero(inside) < 5:
            raise FitError(f"fewer than 5 samples of ramp {number} between 1 V and 2 V")
        capacitances.append(float(np.mean(table[f"supply{number}"][inside])) / slope)
    if min(capacitances) <= 0:
        raise FitError(f"the ramps drew {capacitances} F, not a positive charge")
    return starts, delays, rails, float(np.mean(capacitances))


RESET_COLUMNS = ("time", "rail", "onb", "hold")

RESET_DECK = """vrail rail 0 pwl(0 0 2n {rail} 30n {rail} 32n {{vdd}})
xdut rail 0 hubshunt
vtrig xdut.trig 0 pwl(0 0 2n {rail} 30n {rail} 31n 0)
vhold xdut.{hold} 0 pwl(0 0 100n 0 2.1u {{vdd}})
.control
tran 1n 2.2u 0 2n
let rail = v(rail)
let onb = v(xdut.onb)
let hold = v(xdut.{hold})
set wr_singlescale
set wr_vecnames
wrdata reset.dat rail onb hold
.endc"""


def reset_level(table):
    """Hold voltage at which the set latch flips back."""
    time = table["time"]
    if value_at(time, table["onb"], 90e-9) > 0.2 * value_at(time, table["rail"], 90e-9):
        raise FitError("the rail and trig pulse did not set the latch in the reset run")
    at = crossing(time, table["onb"] - 0.5 * table["rail"], 0.0, "rise", 100e-9)
    return value_at(time, table["hold"], at)


SLOW_COLUMNS = ("time", "rail", "clk", "trig", "hold")


def slow_deck(clk, hold):
    """Detector after power-up and a rail step, and in a second clamp the hold node
    after a trig pulse that clears it, with the rail steady at the supply."""
    up = STEP_TIME + 1e-9
    stop = max(STEP_TIME, CLEAR_TIME + 31e-9) + HOLD_WINDOW[1] + 2e-6
    trig = (f"{CLEAR_TIME:.6g} 0 {CLEAR_TIME + 1e-9:.6g} {{vdd}} {CLEAR_TIME + 30e-9:.6g} {{vdd}} "
            f"{CLEAR_TIME + 31e-9:.6g} 0")
    return f"""vrail rail 0 pwl(0 0 10n {{vdd}} {STEP_TIME:.6g} {{vdd}} {up:.6g} {{vdd + {STEP_UP}}})
xdet rail 0 hubshunt
vrailh railh 0 pwl(0 0 10n {{vdd}})
xhold railh 0 hubshunt
vtrig xhold.trig 0 pwl(0 0 {trig})
.control
tran 10n {stop:.6g} 0 100n
let rail = v(rail)
let clk = v(xdet.{clk})
let trig = v(xdet.trig)
let hold = v(xhold.{hold})
set wr_singlescale
set wr_vecnames
wrdata slow.dat {' '.join(SLOW_COLUMNS[1:])}
.endc"""


def slow_figures(table):
    """Detector parameters, and the hold slope after the trig pulse."""
    time = table["time"]
    detector = fit_detector(time, table["rail"], table["clk"], table["trig"], STEP_TIME, STEP_UP)
    if abs(value_at(time, table["hold"], CLEAR_TIME + 30e-9)) > 0.05:
        raise FitError("the trig pulse did not clear hold in the slow run")
    return detector, fit_hold_slope(time, table["hold"], CLEAR_TIME + 31e-9)


def hbm_deck(peak, clamp, gate, name):
    return f"""{HBM.format(peak=peak)}
{clamp}
.option trtol=1
.control
tran 20p 1.5u 0 1n
meas tran peak_rail max v(rail) from=0 to=1u
let rail = v(rail)
let gate = {gate}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat rail gate
.endc"""


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------
class Bench:
    """Writes and runs the block decks in one folder, with sign-off's header and netlist."""

    def __init__(self, folder, header, netlist, environment=None):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.environment = environment
        text = Path(netlist).read_text()
        if not re.search(r"(?mi)^\.subckt\s+hubshunt\s", text):
            raise FitError(f"{netlist} holds no subcircuit hubshunt")
        found = re.search(r"(?m)^\.temp\s+(\S+)", Path(header).read_text())
        if not found:
            raise FitError(f"{header} sets no temperature")
        self.thermal = VOLTS_PER_KELVIN * (float(found[1]) + 273.15)
        flat = re.search(r"\bxdelay_hold\b", text)
        self.hold = "xdelay_hold" if flat else "xdelay.hold"
        self.clk = "xdetector_clk" if flat else "xdetector.clk"

    def run(self, name, body, devices=True):
        deck = self.folder / f"{name}.sp"
        if devices:
            head = f".include {self.header}\n.include {self.netlist}\n"
        else:
            # The model needs no transistor models, only the corner's options and temperature.
            lines = Path(self.header).read_text().splitlines()
            head = "".join(line + "\n" for line in lines if line.startswith((".option", ".temp", ".param")))
        deck.write_text(f"* {name}\n{head}{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.environment,
                              capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines()
               if re.match(r"\s*(Error|ERROR|Fatal|error:)", line) or "aborted" in line
               or "Timestep too small" in line]
        if done.returncode or bad:
            raise FitError(f"ngspice failed on {name}.sp: {(bad or ['exit code %d' % done.returncode])[0]}")
        return log

    def record(self, name, columns):
        return read_record(self.folder / name, columns)

    def array(self):
        self.run("array", array_deck())
        return array_points(self.folder)

    def edges(self):
        self.run("edges", edges_deck())
        return edge_figures(self.record("edges.dat", EDGE_COLUMNS))

    def reset(self):
        self.run("reset", RESET_DECK.format(rail=RESET_RAIL, hold=self.hold))
        return reset_level(self.record("reset.dat", RESET_COLUMNS))

    def slow(self):
        self.run("slow", slow_deck(self.clk, self.hold))
        return slow_figures(self.record("slow.dat", SLOW_COLUMNS))

    def hbm(self, peak, parameters=None):
        """Peak rail over the first microsecond, on the transistors or, with parameters, the model."""
        if parameters is None:
            name, clamp, gate = "hbm_transistor", "xdut vdd_ip 0 hubshunt", "v(xdut.gate)"
        else:
            name, gate = "hbm_model", "v(nclamp#gate)"
            clamp = "nclamp vdd_ip 0 hubshunt_clamp\n" + model_card(parameters)
        log = self.run(name, hbm_deck(peak, clamp, gate, name), devices=parameters is None)
        found = re.search(r"(?m)^peak_rail\s*=\s*(\S+)", log)
        if not found:
            raise FitError(f"{name}: no peak rail in the log")
        return float(found[1])


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------
def fit(bench):
    gate, rail, current = bench.array()
    parameters, worst = fit_array(gate, rail, current, bench.thermal)
    starts, delays, set_rails, parameters["rail_capacitance"] = bench.edges()
    parameters |= fit_driver(starts, delays)
    parameters |= fit_set(SET_SLOPES, set_rails)
    parameters["hold_level"] = bench.reset()
    detector, parameters["hold_slope"] = bench.slow()
    parameters |= detector
    return parameters, worst, delays, set_rails


def report(parameters, worst, delays, set_rails, transistors, model):
    figures = {
        "array_k_a":             parameters["array_k"],
        "array_vth_v":           parameters["array_vth"],
        "array_n":               parameters["array_n"],
        "array_alpha":           parameters["array_alpha"],
        "array_eta":             parameters["array_eta"],
        "array_knee":            parameters["array_knee"],
        "array_lambda_per_v":    parameters["array_lambda"],
        "array_theta_per_v":     parameters["array_theta"],
        "array_impact":          parameters["array_impact"],
        "array_field_v":         parameters["array_field"],
        "off_current_na":        parameters["off_current"] * 1e9,
        "off_power":             parameters["off_power"],
        "array_fit_worst_pct":   100 * (math.exp(worst) - 1),
        "rail_capacitance_pf":   parameters["rail_capacitance"] * 1e12,
        "clk_couple":            parameters["clk_couple"],
        "clk_slew_v_per_us":     parameters["clk_slew"] * 1e-6,
        "clk_linear_mv":         parameters["clk_linear"] * 1e3,
        "trig_trip":             parameters["trig_trip"],
        "set_rail_slow_v":       set_rails[0],
        "set_rail_fast_v":       set_rails[1],
        "set_level_v":           parameters["set_level"],
        "set_time_ns":           parameters["set_time"] * 1e9,
        "hold_slope_v_per_us":   parameters["hold_slope"] * 1e-6,
        "hold_level_v":          parameters["hold_level"],
        "driver_delay_ns":       parameters["driver_delay"] * 1e9,
        "driver_start_ns":       parameters["driver_start"] * 1e9,
        "transistor_peak_rail_v": transistors,
        "model_peak_rail_v":     model,
        "peak_error_pct":        peak_error_pct(model, transistors),
    }
    for rail, delay in zip(DRIVER_RAILS, delays):
        figures[f"driver_delay_{int(rail * 10)}_ps"] = delay * 1e12
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the clamp model and compare it under HBM.")
    parser.add_argument("--peak", type=float, default=1.333, help="HBM peak current in A")
    options = parser.parse_args(arguments)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model.py: {missing.args[0]} is not set; run this as a sign-off command bench",
              file=sys.stderr)
        return 2
    try:
        bench = Bench(folder, header, netlist)
        parameters, worst, delays, set_rails = fit(bench)
        transistors = bench.hbm(options.peak)
        model = bench.hbm(options.peak, parameters)
    except (FitError, ValueError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    (Path(folder) / "hubshunt_clamp.model").write_text(model_card(parameters) + "\n")
    for name, value in report(parameters, worst, delays, set_rails, transistors, model).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
