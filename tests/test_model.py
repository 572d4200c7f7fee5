#------------------------------------------------------------------------------
# test_model.py   known-answer checks of the model fit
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

import model

ARRAY_TRUTH = dict(k=1.5, vth=0.75, n=1.2, alpha=1.3, eta=0.015, knee=0.5, lam=0.2,
                   theta=0.8, impact=200.0, field=25.0, off=150e-9, power=1.6)


def ramp(points=11):
    time = np.linspace(0.0, 1.0, points)
    return time, time.copy()


#------------------------------------------------------------------------------
# Crossings
#------------------------------------------------------------------------------
def test_crossing_rise_and_fall():
    time, signal = ramp()
    assert model.crossing(time, signal, 0.35, "rise") == pytest.approx(0.35)
    assert model.crossing(time, 1 - signal, 0.35, "fall") == pytest.approx(0.65)


def test_crossing_wrong_edge_fails():
    time, signal = ramp()
    with pytest.raises(model.FitError):
        model.crossing(time, signal, 0.35, "fall")
    with pytest.raises(ValueError):
        model.crossing(time, signal, 0.35, "up")


def test_crossing_after_takes_the_later_edge():
    time = np.linspace(0.0, 4.0, 401)
    signal = np.sin(np.pi * time)
    assert model.crossing(time, signal, 0.0, "rise", 1.0) == pytest.approx(2.0, abs=1e-9)
    assert model.crossing(time, signal, 0.0, "fall", 0.5) == pytest.approx(1.0, abs=1e-9)


def test_value_outside_record_fails():
    time, signal = ramp()
    assert model.value_at(time, signal, 0.25) == pytest.approx(0.25)
    with pytest.raises(model.FitError):
        model.value_at(time, signal, 1.5)


#------------------------------------------------------------------------------
# Array
#------------------------------------------------------------------------------
def array_grid():
    gate, rail = np.meshgrid(model.GATE_LEVELS, np.arange(0.0, 5.01, 0.2), indexing="ij")
    return gate.ravel(), rail.ravel()


def test_fit_array_recovers_currents():
    gate, rail = array_grid()
    current = model.array_current(gate, rail, *ARRAY_TRUTH.values())
    parameters, worst = model.fit_array(gate, rail, current)
    assert worst < 0.01
    assert parameters["off_current"] == pytest.approx(150e-9, rel=0.01)
    assert parameters["off_power"] == pytest.approx(1.6, rel=0.01)
    for g, d in ((1.0, 3.8), (1.5, 3.8), (2.0, 3.0), (1.5, 1.5), (0.0, 1.8)):
        truth = model.array_current(g, d, *ARRAY_TRUTH.values())
        fitted = model.array_current(g, d, *parameters.values())
        assert fitted == pytest.approx(truth, rel=0.02)


def test_fit_array_scales_with_current():
    gate, rail = array_grid()
    current = model.array_current(gate, rail, *ARRAY_TRUTH.values())
    single, _ = model.fit_array(gate, rail, current)
    double, _ = model.fit_array(gate, rail, 2 * current)
    ratio = (model.array_current(1.5, 3.8, *double.values())
             / model.array_current(1.5, 3.8, *single.values()))
    assert ratio == pytest.approx(2.0, rel=0.02)


def test_fit_array_ignores_gate_above_rail():
    gate, rail = array_grid()
    current = model.array_current(gate, rail, *ARRAY_TRUTH.values())
    reversed_driver = np.where(gate > rail + 0.1, -1.0, current)
    parameters, worst = model.fit_array(gate, rail, reversed_driver)
    assert worst < 0.01
    assert model.array_current(1.5, 3.8, *parameters.values()) == pytest.approx(
        model.array_current(1.5, 3.8, *ARRAY_TRUTH.values()), rel=0.02)


def test_fit_array_needs_points():
    with pytest.raises(model.FitError):
        model.fit_array([1.0, 2.0], [3.0, 3.0], [0.5, 1.0])
    with pytest.raises(model.FitError):
        model.fit_array([1.0, 2.0], [3.0], [0.5, 1.0])


#------------------------------------------------------------------------------
# Driver and latch set
#------------------------------------------------------------------------------
def test_fit_driver_means():
    fitted = model.fit_driver([0.45e-9, 0.50e-9, 0.46e-9], [0.60e-9, 0.64e-9, 0.59e-9])
    assert fitted["driver_start"] == pytest.approx(0.47e-9)
    assert fitted["driver_delay"] == pytest.approx(0.61e-9)


def test_fit_driver_swapped_or_bad_fails():
    with pytest.raises(model.FitError):
        model.fit_driver([0.60e-9, 0.64e-9], [0.45e-9, 0.50e-9])
    with pytest.raises(model.FitError):
        model.fit_driver([-0.1e-9, 0.5e-9], [0.6e-9, 0.6e-9])
    with pytest.raises(model.FitError):
        model.fit_driver([0.1e-9], [float("nan")])


def test_set_rail_is_later_on_a_faster_ramp():
    slow = model.set_rail(0.5e9, 2.9, 0.27e-9)
    fast = model.set_rail(2.0e9, 2.9, 0.27e-9)
    assert 2.9 < slow < fast
    slower = model.set_rail(2.0e9, 2.9, 0.54e-9) - model.set_rail(0.5e9, 2.9, 0.54e-9)
    assert slower / (fast - slow) == pytest.approx(2.0, rel=0.1)


def hbm_rails(level, time_constant, hysteresis=0.0):
    return [model.set_rail(rate, level, time_constant, hysteresis, model.SET_POWER)
            for rate in model.SET_EDGES]


def test_fit_set_known_answer():
    rails = hbm_rails(2.9, 0.27e-9, 0.07)
    fitted = model.fit_set(model.SET_EDGES, rails, 0.07, model.SET_POWER)
    assert fitted["set_level"] == pytest.approx(2.9, abs=0.005)
    assert fitted["set_time"] == pytest.approx(0.27e-9, rel=0.02)


def test_fit_set_linear_ramps():
    slopes = (0.5e9, 2.0e9)
    rails = [model.set_rail(slope, 2.9, 0.27e-9) for slope in slopes]
    fitted = model.fit_set(slopes, rails)
    assert fitted["set_level"] == pytest.approx(2.9, abs=0.005)
    assert fitted["set_time"] == pytest.approx(0.27e-9, rel=0.02)


def test_fit_set_equal_rails_take_the_floor():
    fitted = model.fit_set(model.SET_EDGES, [2.2, 2.2], 0.0, model.SET_POWER)
    assert fitted["set_time"] < 0.02e-9
    assert fitted["set_level"] == pytest.approx(2.2, abs=0.03)


def test_fit_set_swapped_rates_fail():
    rails = hbm_rails(2.9, 0.54e-9)
    with pytest.raises(model.FitError):
        model.fit_set(model.SET_EDGES[::-1], rails, 0.0, model.SET_POWER)


def test_fit_set_lifted_level_follows_the_faster_edge():
    fitted = model.fit_set(model.SET_EDGES, [3.45, 2.85], 0.1, model.SET_POWER)
    assert fitted["set_time"] == pytest.approx(2 * model.SET_TIME_MIN)
    assert fitted["set_level"] < 2.85
    modelled = model.set_rail(model.SET_EDGES[1], fitted["set_level"], fitted["set_time"], 0.1,
                              model.SET_POWER)
    assert modelled == pytest.approx(2.85, abs=0.005)


def test_fit_set_small_reversal_is_fitted():
    fitted = model.fit_set(model.SET_EDGES, [3.0, 2.87], 0.1, model.SET_POWER)
    modelled = model.set_rail(model.SET_EDGES[1], fitted["set_level"], fitted["set_time"], 0.1,
                              model.SET_POWER)
    assert modelled == pytest.approx(2.87, abs=0.005)


def test_fit_set_lifted_level_out_of_reach_fails():
    with pytest.raises(model.FitError):
        model.fit_set(model.SET_EDGES, [3.45, 0.9], 0.1, model.SET_POWER)


#------------------------------------------------------------------------------
# Detector and hold timer
#------------------------------------------------------------------------------
def detector_record(couple, slew, linear, rate=0.0, step=model.STEP_UP):
    # Samples on the corners of the step, as ngspice puts breakpoints there
    edge = np.linspace(model.STEP_TIME, model.STEP_TIME + 1e-9, 11)
    time = np.union1d(np.concatenate([np.linspace(0.0, 20e-9, 41), np.linspace(20e-9, 24.9e-6, 2000),
                                      np.linspace(24.9e-6, 30e-6, 20001)]), edge)
    supply = 1.8
    rail = np.clip(time / 10e-9, 0.0, 1.0) * supply
    rail += np.clip((time - model.STEP_TIME) / 1e-9, 0.0, 1.0) * step
    clk = np.zeros_like(time)
    for index in range(1, len(time)):
        change = time[index] - time[index - 1]
        gap = rail[index - 1] - clk[index - 1]
        clk[index] = (clk[index - 1] + couple * (rail[index] - rail[index - 1])
                      + change * (slew * math.tanh(gap / linear) + rate * gap))
    return time, rail, clk


def test_fit_detector_known_answer():
    time, rail, clk = detector_record(0.2, 4e6, 0.12)
    fitted = model.fit_detector(time, rail, clk, model.STEP_TIME, model.STEP_UP)
    assert fitted["clk_couple"] == pytest.approx(0.2, abs=0.005)
    assert fitted["clk_slew"] == pytest.approx(4e6, rel=0.05)
    assert fitted["clk_linear"] == pytest.approx(0.12, rel=0.1)


def test_fit_detector_sees_a_doubled_slew():
    time, rail, clk = detector_record(0.2, 8e6, 0.12)
    fitted = model.fit_detector(time, rail, clk, model.STEP_TIME, model.STEP_UP)
    assert fitted["clk_slew"] == pytest.approx(8e6, rel=0.05)


def test_fit_reset_recovers_the_pull_up():
    time, rail, clk = detector_record(0.2, 4e6, 0.12, rate=2e7)
    fitted = model.fit_reset(time, rail, clk, model.STEP_TIME, 4e6, 0.12)
    assert fitted["clk_reset"] == pytest.approx(2e7, rel=0.1)


def test_fit_reset_without_a_pull_up_is_zero():
    time, rail, clk = detector_record(0.2, 4e6, 0.12)
    assert model.fit_reset(time, rail, clk, model.STEP_TIME, 4.4e6, 0.12)["clk_reset"] == 0.0


def test_fit_edge_known_answer():
    fitted = model.fit_edge(0.4, 1.2 + 0.05 * 0.4, 2.4, 1.2 + 0.05 * 2.4)
    assert fitted["edge_trip"] == pytest.approx(1.2)
    assert fitted["edge_body"] == pytest.approx(0.05)


def test_fit_edge_falling_threshold():
    fitted = model.fit_edge(0.96, 1.521, 2.57, 1.414)
    assert fitted["edge_body"] == pytest.approx(-0.0665, abs=1e-3)
    assert fitted["edge_trip"] == pytest.approx(1.585, abs=1e-3)


def test_fit_edge_bad_runs_fail():
    with pytest.raises(model.FitError):
        model.fit_edge(0.4, 1.2, 0.6, 1.3)
    with pytest.raises(model.FitError):
        model.fit_edge(0.4, 1.4, 2.4, 0.4)


def test_fit_edge_time_known_answer():
    time = np.linspace(0.0, 20e-9, 20001)
    rail = 2.3 + np.clip(time - 5e-9, 0.0, None) * 0.5e9
    clk = np.full_like(time, 2.3)
    passed = 5e-9 + 1.4 / 0.5e9
    trig = np.where(time > passed + 1.2e-9, rail, 0.0)
    fitted = model.fit_edge_time(time, rail, clk, trig, 1.4, 0.0, 1e-9)
    assert fitted["edge_time"] == pytest.approx(1.2e-9 / math.log(2), rel=0.01)
    with pytest.raises(model.FitError):
        model.fit_edge_time(time, rail, clk, np.where(time > passed - 1e-9, rail, 0.0), 1.4, 0.0, 1e-9)


def test_fit_level_hysteresis():
    assert model.fit_level(2.64, 2.58)["set_hysteresis"] == pytest.approx(0.06)
    with pytest.raises(model.FitError):
        model.fit_level(2.58, 2.64)


def test_threshold_figures_known_answer():
    time = np.linspace(0.0, 7e-6, 7001)
    table = {"time": time}
    for number, (rail, trip) in enumerate(((1.8, 1.40), (3.8, 1.45))):
        clk = np.clip(rail - (time - 1e-6) * 1e6, 0.0, rail)
        table[f"rail{number}"] = np.full_like(time, rail)
        table[f"clk{number}"] = clk
        table[f"trig{number}"] = np.where(rail - clk > trip, rail, 0.0)
    rail = np.interp(time, [0, 1e-6, 3.88e-6, 6.76e-6], [1.8, 1.8, 4.5, 1.8])
    high = np.zeros_like(time)
    high[(time > 1e-6) & (rail > 2.64) & (time < 3.88e-6)] = 1
    high[(time >= 3.88e-6) & (rail > 2.58)] = 1
    table["raill"], table["level"] = rail, high * rail
    edges, up, down = model.threshold_figures(table)
    assert edges == pytest.approx([0.40, 1.40, 2.35, 1.45], abs=2e-3)
    assert up == pytest.approx(2.64, abs=2e-3)
    assert down == pytest.approx(2.58, abs=2e-3)


def test_fit_hold_slope_known_and_falling():
    time = np.linspace(0.0, 10e-6, 1001)
    assert model.fit_hold_slope(time, 2e4 * time, 0.0) == pytest.approx(2e4)
    with pytest.raises(model.FitError):
        model.fit_hold_slope(time, -2e4 * time, 0.0)


def test_fit_hold_power_and_reference():
    fitted = model.fit_hold(0.4e6, 0.4e6 * (1.1 / 1.8) ** 1.5, 1.8)
    assert fitted["hold_power"] == pytest.approx(1.5)
    assert fitted["hold_slope"] == pytest.approx(0.4e6)
    assert model.fit_hold(0.4e6, 0.5e6, 1.8)["hold_power"] == 0.0
    scaled = model.fit_hold(0.4e6 * (1.98 / 1.8) ** 1.5, 0.4e6 * (1.1 / 1.8) ** 1.5, 1.98)
    assert scaled["hold_slope"] == pytest.approx(0.4e6)


def test_fit_hold_couple_known_and_clamped():
    time = np.linspace(0.0, 2e-9, 201)
    hold = np.interp(time, [0, 1e-9, 2e-9], [0.9, 0.9 - 0.85 * 0.5, 0.9 - 0.85 * 0.5])
    assert model.fit_hold_couple(time, hold, 0.0, 0.5)["hold_couple"] == pytest.approx(0.85)
    with pytest.raises(model.FitError):
        model.fit_hold_couple(time, hold - 0.8, 0.0, 0.5)


def test_reset_level_known_answer():
    time = np.linspace(0.0, 2.2e-6, 2201)
    rail = np.full_like(time, 1.8)
    hold = np.clip((time - 100e-9) / 2e-6, 0.0, None) * 1.8
    flip = 100e-9 + 0.77 / 1.8 * 2e-6
    onb = np.where((time > 5e-9) & (time < flip), 0.0, 1.8)
    table = {"time": time, "rail": rail, "onb": onb, "hold": hold}
    assert model.reset_level(table) == pytest.approx(0.77, abs=0.002)
    table["onb"] = np.full_like(time, 1.8)
    with pytest.raises(model.FitError):
        model.reset_level(table)


def test_edge_figures_known_answer():
    stop = model.HBM_RISE + 2e-9
    time = np.linspace(0.0, stop, 40001)
    table = {"time": time}
    for number, rail in enumerate(model.DRIVER_RAILS):
        table[f"gate{number}"] = rail * np.clip((time - 1.01e-9 - 0.4e-9) / 0.4e-9, 0.0, 1.0)
    for number, rate in enumerate(model.SET_EDGES):
        rail = np.minimum(rate * time ** model.SET_POWER, 6.0)
        table[f"rail{number}"] = rail
        table[f"onb{number}"] = np.where(rail < 3.0 + 0.1 * number, rail, 0.0)
        table[f"supply{number}"] = 4e-12 * np.gradient(rail, time)
    starts, delays, rails, capacitance = model.edge_figures(table)
    assert starts == pytest.approx([0.44e-9] * 3, abs=1e-12)
    assert delays == pytest.approx([0.6e-9] * 3, abs=1e-12)
    assert rails == pytest.approx([3.0, 3.1], abs=2e-3)
    assert capacitance == pytest.approx(4e-12, rel=1e-3)


#------------------------------------------------------------------------------
# Figures, card and command
#------------------------------------------------------------------------------
def test_peak_error_is_relative_to_transistors():
    assert model.peak_error_pct(3.9, 3.8) == pytest.approx(100 * 0.1 / 3.8)
    assert model.peak_error_pct(3.8, 3.9) == pytest.approx(100 * 0.1 / 3.9)
    with pytest.raises(model.FitError):
        model.peak_error_pct(3.9, 0.0)


def test_model_card_needs_every_parameter():
    parameters = {name: 1.0 for name in model.PARAMETERS}
    assert model.model_card(parameters).count("\n+ ") == len(model.PARAMETERS)
    del parameters["set_level"]
    with pytest.raises(model.FitError):
        model.model_card(parameters)


def test_garbled_array_record_fails(tmp_path):
    (tmp_path / "array0.dat").write_text(" v-sweep vg vd id\n 0 1.0 0.0 zero\n 0.2 1.0 0.2 0.1\n")
    with pytest.raises(ValueError):
        model.array_points(tmp_path)


def test_command_needs_signoff_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "model.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "SIGNOFF_DIR" in done.stderr


def test_command_fails_on_a_netlist_without_the_clamp(tmp_path):
    (tmp_path / "cells.spice").write_text("* empty\n.subckt other a b\n.ends\n")
    (tmp_path / "header.spice").write_text(".temp 27\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "model.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "hubshunt" in done.stderr


#------------------------------------------------------------------------------
# Verilog-A against the fit's own latch
#------------------------------------------------------------------------------
def test_compiled_latch_sets_where_the_fit_expects(tmp_path):
    osdi = tmp_path / "hubshunt.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "hubshunt.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    slope, level, hysteresis, time_constant = 1.0e9, 2.9, 0.07, 0.27e-9
    parameters = {name: 1.0 for name in model.PARAMETERS}
    parameters |= dict(array_k=1e-9, clk_couple=0.2, clk_slew=4e6, clk_linear=0.12,
                       clk_reset=2e7, edge_trip=1.4, edge_body=0.03, edge_time=1.8e-9,
                       set_level=level, set_hysteresis=hysteresis, set_time=time_constant,
                       hold_slope=2e4, hold_power=1.0, hold_couple=0.8, hold_level=0.8,
                       driver_start=0.47e-9, driver_delay=0.6e-9, rail_capacitance=0.0,
                       array_impact=0.0, array_field=20.0, array_eta=0.0)
    (tmp_path / "ramp.sp").write_text(f"""* latch under a rail ramp
vrail rail 0 pwl(0 0 6n 6)
nclamp rail 0 hubshunt_clamp
{model.model_card(parameters)}
.control
pre_osdi {osdi}
tran 1p 6n 0 2p
meas tran at when v(nclamp#latch)=0.5 rise=1
print at
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = [line for line in done.stdout.splitlines() if line.startswith("at =")]
    assert found, done.stdout + done.stderr
    simulated = slope * float(found[0].split("=")[1])
    assert simulated == pytest.approx(model.set_rail(slope, level, time_constant, hysteresis), abs=0.02)
