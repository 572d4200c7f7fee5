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
LEVEL_TIME       = 20e-12
LOG2             = math.log(2.0)
VOLTS_PER_KELVIN = 8.617333e-5

# Block run stimuli
GATE_LEVELS  = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0)
DRAIN_STOP   = 5.0
DRIVER_RAILS = (2.5, 3.5, 4.5)
SET_CURRENTS = (0.667, 1.333)
HBM_RISE     = 10e-9
HBM_DECAP    = 500e-12
SET_EDGES    = tuple(current / (2 * HBM_RISE * HBM_DECAP) for current in SET_CURRENTS)
SET_POWER    = 2
SET_MISS     = 0.06
SET_TIME_MIN = 5e-12
BODY_RANGE   = (-0.25, 1.0)
STEP_UP      = 0.5
RESET_RAIL   = 4.0
EDGE_LIFTS   = (0.5, 2.0)
CLK_SLOPE    = 1e6
LEVEL_TOP    = 4.5
LEVEL_SLOPE  = 1e6

# Times of the slow run
STEP_TIME   = 25e-6
CLEAR_TIME  = 20e-6
HOLD_WINDOW = (1e-6, 4e-6)
HOLD_DROP   = 10e-6
HOLD_STEP   = 24.2e-6
HOLD_RAIL   = 1.1
HOLD_DOWN   = 0.25
SLOPE_RAIL  = 1.8
EDGE_START  = 27e-6
EDGE_RISE   = 3.0
EDGE_SLOPE  = 0.5e9

# HBM stimulus, as in the hbm testbench
HBM = """bpulse 0 source i = {peak} * (time < 10n ? time / 10n : exp(-(time - 10n) / 150n))
vpulse source rail 0
rhbm   rail 0 1.5k
cdecap rail 0 500p
vammeter rail vdd_ip 0"""

PARAMETERS = ("array_k", "array_vth", "array_n", "array_alpha", "array_eta", "array_knee",
              "array_lambda", "array_theta", "array_impact", "array_field", "off_current",
              "off_power", "rail_capacitance", "clk_couple", "clk_slew", "clk_linear",
              "clk_reset", "edge_trip", "edge_body", "edge_time", "set_level", "set_hysteresis", "set_time",
              "hold_slope", "hold_power", "hold_couple", "hold_level", "driver_start",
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


def set_rail(rate, level, time_constant, hysteresis=0.0, power=1):
    """Rail at which the model's latch passes half set under a rail rate * t^power with
    trig high."""
    def change(t, state):
        rail = rate * t ** power
        high, s = state
        dead = rise(DEAD_RAIL - rail)
        return [(rise(rail - level + hysteresis * high) - high) / LEVEL_TIME,
                (high * (1 - s) - (1 - high) * dead * s + 4 * s * (1 - s) * (s - 0.5)) / time_constant]

    def half(t, state):
        return state[1] - 0.5
    half.terminal = True
    half.direction = 1

    reach = ((level + 20 * STEP_WIDTH) / rate) ** (1 / power)
    end = reach + 20 * (time_constant + LEVEL_TIME)
    slope = power * rate * end ** (power - 1)
    step = STEP_WIDTH / slope / 2
    solution = integrate.solve_ivp(change, (0.0, end), [0.0, 0.0], events=half, method="LSODA",
                                   rtol=1e-8, atol=1e-10, max_step=step)
    if not len(solution.t_events[0]):
        raise FitError(f"the model latch never sets under a rail of {rate:g} t^{power}")
    return rate * solution.t_events[0][0] ** power


def fit_set(rates, rails, hysteresis=0.0, power=1):
    """set_level and set_time from the rail at which the latch half sets under two edges
    rate * t^power.

    A fast edge from a dead rail lifts the extracted level output partway, and the
    latch can then set as soon as trig rises, so the faster edge may set at nearly
    the same rail and set_time come out at its floor. Where the faster edge sets
    lower by more than SET_MISS, fit_lifted_set takes over."""
    (slow, fast), (low, high) = rates, rails
    if fast <= slow:
        raise FitError("the second edge must be the faster one")
    if high < low - SET_MISS:
        return fit_lifted_set(fast, high, hysteresis, power)
    slopes = [power * rate * (rail / rate) ** ((power - 1) / power) for rate, rail in zip(rates, rails)]
    delay = max((high - low) / ((slopes[1] - slopes[0]) * LOG2), 2 * SET_TIME_MIN)
    start = (low - slopes[0] * delay * LOG2, delay)

    def residual(p):
        return [(set_rail(slow, p[0], p[1], hysteresis, power) - low) * 10,
                (set_rail(fast, p[0], p[1], hysteresis, power) - high) * 10]

    result = optimize.least_squares(residual, start, bounds=((0.1, SET_TIME_MIN), (10.0, 1e-8)),
                                    x_scale=(1.0, delay), diff_step=1e-4, xtol=1e-6)
    if np.max(np.abs(result.fun)) > 10 * SET_MISS:
        raise FitError(f"set fit misses by {np.max(np.abs(result.fun)) / 10:.4f} V")
    return {"set_level": float(result.x[0]), "set_time": float(result.x[1])}


def fit_lifted_set(rate, rail, hysteresis=0.0, power=1):
    """set_level from the faster edge alone, with set_time at its floor.

    On the extracted level detector lvb falls behind a fast edge, so its inverter
    lifts level partway and opens the set stack below the static level, and the
    faster edge sets the lower. A fixed level and a delay cannot follow that, so
    the level is fitted to the faster edge, the HBM pulse of the agreement row,
    and the slower edge is left to the report."""
    time_constant = 2 * SET_TIME_MIN

    def miss(level):
        return set_rail(rate, level, time_constant, hysteresis, power) - rail

    low, high = rail - 1.0, rail + 0.5
    if not low > DEAD_RAIL + 20 * STEP_WIDTH or miss(low) >= 0 or miss(high) <= 0:
        raise FitError(f"no set level sets the model latch at {rail:.3f} V under the faster edge")
    level = optimize.brentq(miss, low, high, xtol=1e-5)
    if abs(miss(level)) > SET_MISS:
        raise FitError(f"set fit misses the faster edge by {abs(miss(level)):.4f} V")
    return {"set_level": float(level), "set_time": time_constant}


#------------------------------------------------------------------------------
# Detector
#------------------------------------------------------------------------------
def recovery_time(gap_from, gap_to, slew, linear):
    """Time for dx/dt = -slew tanh(x / linear) to take x from gap_from to gap_to."""
    return linear / slew * math.log(math.sinh(gap_from / linear) / math.sinh(gap_to / linear))


def recovery_times(time, gap, after):
    """Gap levels at 80 %, 40 % and 10 % of its value just after the step, and their crossings."""
    first = value_at(time, gap, after)
    levels = (0.8 * first, 0.4 * first, 0.1 * first)
    times = [crossing(time, gap, level, "fall", after) for level in levels]
    if not times[0] < times[1] < times[2]:
        raise FitError("clk does not recover monotonically after the rail step")
    return levels, times


def fit_detector(time, rail, clk, step_time, step, edge=1e-9):
    """clk_couple, clk_slew and clk_linear from a rail step with the reset pull-up off."""
    time, rail, clk = (np.asarray(values, dtype=float) for values in (time, rail, clk))
    before, after = step_time, step_time + edge
    jump = value_at(time, clk, after) - value_at(time, clk, before)
    gap = rail - clk
    levels, times = recovery_times(time, gap, after)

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
    return {"clk_couple": float(couple), "clk_slew": slew, "clk_linear": linear}


def pulled_recovery(gap_from, gap_to, slew, linear, rate):
    """Time for dx/dt = -slew tanh(x / linear) - rate x to take x from gap_from to gap_to."""
    value, _ = integrate.quad(lambda x: 1.0 / (slew * math.tanh(x / linear) + rate * x),
                              gap_to, gap_from)
    return value


def fit_reset(time, rail, clk, step_time, slew, linear, edge=1e-9):
    """clk_reset, the pull-up's conductance over the clk capacitance, from the same step
    with the latch reset, the reference part taken as fitted."""
    time, rail, clk = (np.asarray(values, dtype=float) for values in (time, rail, clk))
    levels, times = recovery_times(time, rail - clk, step_time + edge)
    reference = recovery_time(levels[0], levels[2], slew, linear)
    measured = times[2] - times[0]
    if measured >= reference:
        return {"clk_reset": 0.0}

    def residual(p):
        rate = math.exp(p[0])
        return [pulled_recovery(levels[0], levels[1], slew, linear, rate) / (times[1] - times[0]) - 1,
                pulled_recovery(levels[1], levels[2], slew, linear, rate) / (times[2] - times[1]) - 1]

    start = math.log(math.log(levels[0] / levels[2]) / measured)
    result = optimize.least_squares(residual, (start,), bounds=((start - 10,), (start + 5,)))
    if np.max(np.abs(result.fun)) > 0.1:
        raise FitError(f"clk recovery with the pull-up is not fitted within 10 % "
                       f"({np.max(np.abs(result.fun)):.3f})")
    return {"clk_reset": math.exp(result.x[0])}


def fit_edge(clk_low, gap_low, clk_high, gap_high):
    """edge_trip and edge_body from the rail-to-clk gap at which trig rises at two clk levels."""
    if not clk_high - clk_low > 0.5:
        raise FitError(f"the edge runs crossed at clk {clk_low:.3f} V and {clk_high:.3f} V, too close")
    body = (gap_high - gap_low) / (clk_high - clk_low)
    # The body term is small, and at the ff corners the threshold falls
    # slightly as clk rises.
    if not BODY_RANGE[0] <= body < BODY_RANGE[1]:
        raise FitError(f"the edge threshold moves {body:.3f} V per volt of clk")
    trip = gap_low - body * clk_low
    if trip <= 0:
        raise FitError(f"the edge threshold at clk = 0 is {trip:.3f} V")
    return {"edge_trip": float(trip), "edge_body": float(body)}


def fit_edge_time(time, rail, clk, trig, trip, body, start):
    """edge_time, the lag from the rail-to-clk gap passing the fitted threshold on a fast
    edge to trig passing half the rail, taken as ln 2 of a first-order lag."""
    time, rail, clk = (np.asarray(values, dtype=float) for values in (time, rail, clk))
    passed = crossing(time, rail - clk - trip - body * clk, 0.0, "rise", start)
    fired = crossing(time, np.asarray(trig, dtype=float) - 0.5 * rail, 0.0, "rise", start)
    if fired <= passed:
        raise FitError(f"trig rose {1e9 * (passed - fired):.3f} ns before the gap passed the threshold")
    return {"edge_time": (fired - passed) / LOG2}


def fit_level(rail_up, rail_down):
    """set_hysteresis from the rails at which level rises and falls on a slow ramp."""
    if rail_down > rail_up:
        raise FitError(f"level fell at {rail_down:.3f} V, above its rise at {rail_up:.3f} V")
    return {"set_hysteresis": float(rail_up - rail_down)}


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


def fit_hold(slope, slope_low, supply, rail_low=HOLD_RAIL):
    """hold_slope at 1.8 V and hold_power from the slopes at the supply and at a low rail.
    A slope that does not fall with the rail is taken as constant."""
    power = max(0.0, math.log(slope / slope_low) / math.log(supply / rail_low))
    return {"hold_slope": slope * (SLOPE_RAIL / supply) ** power, "hold_power": power}


def fit_hold_couple(time, hold, step_time, step, edge=1e-9):
    """Share of a falling rail step that reaches hold, with hold kept above VSS."""
    before, after = value_at(time, hold, step_time), value_at(time, hold, step_time + edge)
    if after < -0.2:
        raise FitError(f"hold fell to {after:.3f} V in the rail step, too near the drain junction")
    couple = (before - after) / step
    if not 0.0 <= couple < 1.0:
        raise FitError(f"hold moved {couple:.3f} of the rail step")
    return {"hold_couple": float(couple)}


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
                *(f"{name}{number}" for number in range(len(SET_EDGES))
                  for name in ("rail", "onb", "supply")))


def edges_deck():
    circuit, lets = [], []
    for number, rail in enumerate(DRIVER_RAILS):
        circuit += [f"vrd{number} rd{number} 0 dc {rail}", f"xd{number} rd{number} 0 hubshunt",
                    f"vonb{number} xd{number}.onb 0 pwl(0 {rail} 1n {rail} 1.02n 0)"]
        lets += [f"let gate{number} = v(xd{number}.gate)"]
    # The set edges are the HBM pulse's own rising edge into its capacitor. A
    # voltage ramp from 0 V at the HBM's rate sets the extracted latch near
    # 2.3 V, because the level output follows a fast edge partway, and the HBM
    # edge does not.
    for number, current in enumerate(SET_CURRENTS):
        circuit += [f"bs{number} 0 rs{number} i = {current} * min(time / {HBM_RISE:.6g}, 1)",
                    f"cs{number} rs{number} 0 {HBM_DECAP:.6g}",
                    f"vrs{number} rs{number} rc{number} 0",
                    f"xs{number} rc{number} 0 hubshunt"]
        lets += [f"let rail{number} = v(rs{number})", f"let onb{number} = v(xs{number}.onb)",
                 f"let supply{number} = i(vrs{number})"]
    stop = HBM_RISE + 2e-9
    return "\n".join(circuit + [".option trtol=1", ".control", f"tran 2p {stop:.6g} 0 5p", *lets,
                                "set wr_singlescale", "set wr_vecnames",
                                f"wrdata edges.dat {' '.join(EDGE_COLUMNS[1:])}", ".endc"])


def edge_figures(table):
    """Driver start and delay at each rail, the rail at half set under each edge, and the
    clamp's rail capacitance, from the charging current of the edges between 1 V and 2 V."""
    time = table["time"]
    starts, delays = [], []
    for number, rail in enumerate(DRIVER_RAILS):
        gate = table[f"gate{number}"]
        starts.append(crossing(time, gate, 0.1 * rail, "rise", 1.0e-9) - 1.01e-9)
        delays.append(crossing(time, gate, 0.5 * rail, "rise", 1.0e-9) - 1.01e-9)
    rails = []
    for number in range(len(SET_EDGES)):
        at = crossing(time, table[f"onb{number}"] - 0.5 * table[f"rail{number}"], 0.0, "fall", 0.2e-9)
        rails.append(value_at(time, table[f"rail{number}"], at))
    capacitances = []
    for number in range(len(SET_EDGES)):
        rail = table[f"rail{number}"]
        inside = (rail >= 1.0) & (rail <= 2.0) & (time < crossing(time, rail, 2.0, "rise"))
        if np.count_nonzero(inside) < 5:
            raise FitError(f"fewer than 5 samples of edge {number} between 1 V and 2 V")
        charge = integrate.trapezoid(table[f"supply{number}"][inside], time[inside])
        capacitances.append(float(charge / (rail[inside][-1] - rail[inside][0])))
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


THRESHOLD_COLUMNS = ("time", "rail0", "clk0", "trig0", "rail1", "clk1", "trig1", "raill", "level")


def threshold_deck(level):
    """Edge threshold at two rails above the supply with clk forced down from the rail,
    and the level detector under a slow rail ramp up and back with clk held low. ONB is
    held at the rail in each clamp, so no latch sets and the array stays off."""
    clk_start = 1e-6
    circuit = []
    for number, lift in enumerate(EDGE_LIFTS):
        rail = f"{{vdd + {lift}}}"
        end = clk_start + (1.98 + lift) / CLK_SLOPE
        circuit += [f"vre{number} re{number} 0 pwl(0 0 10n {rail})",
                    f"xe{number} re{number} 0 hubshunt",
                    f"vce{number} xe{number}.clk 0 pwl(0 0 10n {rail} {clk_start:.6g} {rail} {end:.6g} 0)",
                    f"vne{number} xe{number}.onb 0 pwl(0 0 10n {rail})"]
    top = clk_start + (LEVEL_TOP - 1.62) / LEVEL_SLOPE
    back = top + (LEVEL_TOP - 1.62) / LEVEL_SLOPE
    circuit += [f"vrl rl 0 pwl(0 0 10n {{vdd}} {clk_start:.6g} {{vdd}} "
                f"{{{clk_start:.6g} + ({LEVEL_TOP} - vdd) / {LEVEL_SLOPE:.6g}}} {LEVEL_TOP} "
                f"{{{clk_start:.6g} + 2 * ({LEVEL_TOP} - vdd) / {LEVEL_SLOPE:.6g}}} {{vdd}})",
                "xl rl 0 hubshunt", "vcl xl.clk 0 dc 0", "vnl xl.onb 0 pwl(0 0 10n {vdd})"]
    stop = max(clk_start + (1.98 + max(EDGE_LIFTS)) / CLK_SLOPE, back) + 0.2e-6
    lets = ["let rail0 = v(re0)", "let clk0 = v(xe0.clk)", "let trig0 = v(xe0.trig)",
            "let rail1 = v(re1)", "let clk1 = v(xe1.clk)", "let trig1 = v(xe1.trig)",
            "let raill = v(rl)", f"let level = v(xl.{level})"]
    return "\n".join(circuit + [".control", f"tran 2n {stop:.6g} 0 5n", *lets,
                                "set wr_singlescale", "set wr_vecnames",
                                f"wrdata thresholds.dat {' '.join(THRESHOLD_COLUMNS[1:])}", ".endc"])


def threshold_figures(table):
    """Rail-to-clk gap and clk where trig rises in each edge clamp, and the rails at which
    level rises and falls."""
    time = table["time"]
    edges = []
    for number in range(2):
        rail, clk = table[f"rail{number}"], table[f"clk{number}"]
        at = crossing(time, table[f"trig{number}"] - 0.5 * rail, 0.0, "rise", 0.5e-6)
        if value_at(time, clk, at) < 0.05:
            raise FitError(f"trig of edge clamp {number} rose only with clk at VSS")
        edges += [value_at(time, clk, at), value_at(time, rail - clk, at)]
    rail, level = table["raill"], table["level"]
    up = crossing(time, level - 0.5 * rail, 0.0, "rise", 0.5e-6)
    down = crossing(time, level - 0.5 * rail, 0.0, "fall", up)
    return edges, value_at(time, rail, up), value_at(time, rail, down)


def slow_decks(hold):
    """One deck a clamp, with the columns of its record. The detector after power-up and a rail step, once as it is (det)
    and once with the latch held set, ON and ONB at the rail, so the reset pull-up is off
    (ref). A third clamp has clk held at the rail as it was before the fast edge at
    EDGE_START, and ONB held at the rail, for the lag of trig (edge). A fourth gives the
    hold node after a trig pulse that clears it, with the rail steady at the supply
    (hold), and a fifth the same with the rail lowered to HOLD_RAIL after the reference
    has started, then stepped down for the share that reaches hold (low).

    All five on one deck crawled at ff_hot and did not end within 30 minutes, while each
    alone takes about half a minute."""
    up = STEP_TIME + 1e-9
    stop = max(STEP_TIME, CLEAR_TIME + 31e-9) + HOLD_WINDOW[1] + 2e-6
    top = EDGE_START + EDGE_RISE / EDGE_SLOPE
    held = f"pwl(0 0 10n {{vdd}} {STEP_TIME:.6g} {{vdd}} {up:.6g} {{vdd + {STEP_UP}}})"
    rail = held[:-1] + f" {EDGE_START:.6g} {{vdd + {STEP_UP}}} {top:.6g} {{vdd + {STEP_UP + EDGE_RISE}}})"
    low = (f"pwl(0 0 10n {{vdd}} {HOLD_DROP:.6g} {{vdd}} {HOLD_DROP + 1e-6:.6g} {HOLD_RAIL} "
           f"{HOLD_STEP:.6g} {HOLD_RAIL} {HOLD_STEP + 1e-9:.6g} {HOLD_RAIL - HOLD_DOWN})")

    def trig(level):
        return (f"pwl(0 0 {CLEAR_TIME:.6g} 0 {CLEAR_TIME + 1e-9:.6g} {level} {CLEAR_TIME + 30e-9:.6g} "
                f"{level} {CLEAR_TIME + 31e-9:.6g} 0)")

    # The pulse trains put a breakpoint every nanosecond for 200 ns after the
    # step, because the reset pull-up recovers clk within tens of nanoseconds,
    # and every 0.1 ns over the fast edge and the 34 ns after it.
    trains = f"""vstep step 0 pulse(0 1 {STEP_TIME:.6g} 1n 1n 1n 4n 50)
rstep step 0 1k
vedge edge 0 pulse(0 1 {EDGE_START:.6g} 0.1n 0.1n 0.1n 0.4n 100)
redge edge 0 1k"""
    clamps = {
        "det":  (rail, "", {"clk": "clk"}),
        "ref":  (rail, f"von xdut.on 0 {rail}\nvonb xdut.onb 0 {rail}", {"clkref": "clk"}),
        "edge": (rail, f"vclke xdut.clk 0 {held}\nvonbe xdut.onb 0 {rail}", {"clkedge": "clk", "trig": "trig"}),
        "hold": ("pwl(0 0 10n {vdd})", "vtrig xdut.trig 0 " + trig("{vdd}"), {"hold": hold}),
        "low":  (low, "vtrigl xdut.trig 0 " + trig(HOLD_RAIL), {"holdlow": hold}),
    }
    decks = {}
    for name, (supply, forced, nets) in clamps.items():
        lets = "\n".join(f"let {column} = v(xdut.{net})" for column, net in nets.items())
        columns = ("time", "rail", *nets)
        decks[name] = columns, f"""vrail rail 0 {supply}
xdut rail 0 hubshunt
{forced}
{trains if name in ("det", "ref", "edge") else ""}
.control
tran 10n {stop:.6g} 0 100n
let rail = v(rail)
{lets}
set wr_singlescale
set wr_vecnames
wrdata slow_{name}.dat {' '.join(columns[1:])}
.endc"""
    return decks


def slow_figures(tables, supply, trip, body):
    """Detector parameters, and the hold timer's slopes after the trig pulse and its share
    of a rail step, from the records of the slow decks."""
    det, ref, edge = tables["det"], tables["ref"], tables["edge"]
    detector = fit_detector(ref["time"], ref["rail"], ref["clkref"], STEP_TIME, STEP_UP)
    detector |= fit_reset(det["time"], det["rail"], det["clk"], STEP_TIME, detector["clk_slew"],
                          detector["clk_linear"])
    detector |= fit_edge_time(edge["time"], edge["rail"], edge["clkedge"], edge["trig"], trip, body,
                              EDGE_START)
    holds = ((tables["hold"], "hold"), (tables["low"], "holdlow"))
    for table, name in holds:
        if abs(value_at(table["time"], table[name], CLEAR_TIME + 30e-9)) > 0.05:
            raise FitError(f"the trig pulse did not clear {name} in the slow run")
    slopes = [fit_hold_slope(table["time"], table[name], CLEAR_TIME + 31e-9) for table, name in holds]
    fitted = fit_hold(*slopes, supply)
    fitted |= fit_hold_couple(tables["low"]["time"], tables["low"]["holdlow"], HOLD_STEP, HOLD_DOWN)
    return detector, fitted, slopes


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
        found = re.search(r"(?mi)^\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text())
        if not found:
            raise FitError(f"{header} sets no supply")
        self.supply = float(found[1])
        flat = re.search(r"\bxdelay_hold\b", text)
        self.hold = "xdelay_hold" if flat else "xdelay.hold"
        self.level = "xdelay_level" if flat else "xdelay.level"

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

    def thresholds(self):
        self.run("thresholds", threshold_deck(self.level))
        return threshold_figures(self.record("thresholds.dat", THRESHOLD_COLUMNS))

    def slow(self, trip, body):
        tables = {}
        for name, (columns, deck) in slow_decks(self.hold).items():
            self.run(f"slow_{name}", deck)
            tables[name] = self.record(f"slow_{name}.dat", columns)
        return slow_figures(tables, self.supply, trip, body)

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
    edges, level_up, level_down = bench.thresholds()
    parameters |= fit_edge(*edges)
    parameters |= fit_level(level_up, level_down)
    parameters |= fit_set(SET_EDGES, set_rails, parameters["set_hysteresis"], SET_POWER)
    parameters["hold_level"] = bench.reset()
    detector, hold, slopes = bench.slow(parameters["edge_trip"], parameters["edge_body"])
    parameters |= detector | hold
    modelled = [set_rail(rate, parameters["set_level"], parameters["set_time"],
                         parameters["set_hysteresis"], SET_POWER) for rate in SET_EDGES]
    levels = {"edges": edges, "level_up": level_up, "level_down": level_down, "slopes": slopes,
              "set_model": modelled}
    return parameters, worst, delays, set_rails, levels


def report(parameters, worst, delays, set_rails, levels, transistors, model):
    figures = {
        "array_k_a":                   parameters["array_k"],
        "array_vth_v":                 parameters["array_vth"],
        "array_n":                     parameters["array_n"],
        "array_alpha":                 parameters["array_alpha"],
        "array_eta":                   parameters["array_eta"],
        "array_knee":                  parameters["array_knee"],
        "array_lambda_per_v":          parameters["array_lambda"],
        "array_theta_per_v":           parameters["array_theta"],
        "array_impact":                parameters["array_impact"],
        "array_field_v":               parameters["array_field"],
        "off_current_na":              parameters["off_current"] * 1e9,
        "off_power":                   parameters["off_power"],
        "array_fit_worst_pct":         100 * (math.exp(worst) - 1),
        "rail_capacitance_pf":         parameters["rail_capacitance"] * 1e12,
        "clk_couple":                  parameters["clk_couple"],
        "clk_slew_v_per_us":           parameters["clk_slew"] * 1e-6,
        "clk_linear_mv":               parameters["clk_linear"] * 1e3,
        "clk_reset_per_us":            parameters["clk_reset"] * 1e-6,
        "edge_clk_low_v":              levels["edges"][0],
        "edge_gap_low_v":              levels["edges"][1],
        "edge_clk_high_v":             levels["edges"][2],
        "edge_gap_high_v":             levels["edges"][3],
        "edge_trip_v":                 parameters["edge_trip"],
        "edge_body":                   parameters["edge_body"],
        "edge_time_ns":                parameters["edge_time"] * 1e9,
        "level_up_v":                  levels["level_up"],
        "level_down_v":                levels["level_down"],
        "set_rail_slow_v":             set_rails[0],
        "set_rail_fast_v":             set_rails[1],
        "set_rail_slow_model_v":       levels["set_model"][0],
        "set_rail_fast_model_v":       levels["set_model"][1],
        "set_level_v":                 parameters["set_level"],
        "set_hysteresis_v":            parameters["set_hysteresis"],
        "set_time_ns":                 parameters["set_time"] * 1e9,
        "hold_slope_supply_v_per_us":  levels["slopes"][0] * 1e-6,
        "hold_slope_low_v_per_us":     levels["slopes"][1] * 1e-6,
        "hold_slope_v_per_us":         parameters["hold_slope"] * 1e-6,
        "hold_power":                  parameters["hold_power"],
        "hold_couple":                 parameters["hold_couple"],
        "hold_level_v":                parameters["hold_level"],
        "driver_delay_ns":             parameters["driver_delay"] * 1e9,
        "driver_start_ns":             parameters["driver_start"] * 1e9,
        "transistor_peak_rail_v":      transistors,
        "model_peak_rail_v":           model,
        "peak_error_pct":              peak_error_pct(model, transistors),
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
        parameters, worst, delays, set_rails, levels = fit(bench)
        transistors = bench.hbm(options.peak)
        model = bench.hbm(options.peak, parameters)
    except (FitError, ValueError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    (Path(folder) / "hubshunt_clamp.model").write_text(model_card(parameters) + "\n")
    for name, value in report(parameters, worst, delays, set_rails, levels, transistors, model).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
