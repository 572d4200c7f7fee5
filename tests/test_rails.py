#------------------------------------------------------------------------------
# test_rails.py   rail and gate-feed bench on known geometries
#------------------------------------------------------------------------------
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "measure" / "rails.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rails = load("rails", BENCH)
cases = load("rails_cases", ROOT / "tests" / "cases" / "rails_cases.py")

MCON = rails.CUT["mcon"][0]
VIA1 = rails.CUT["via1"][0]
VIA2 = rails.CUT["via2"][0]
MET2 = rails.SHEET_OHM["met2"]
MET3 = rails.SHEET_OHM["met3"]


def figures_of(tmp_path, build, name="case.gds", **options):
    path = tmp_path / name
    build(path, **options)
    return rails.measure(path)


def run(*args):
    environment = {k: v for k, v in os.environ.items() if k != "SIGNOFF_NETLIST"}
    return subprocess.run([sys.executable, str(BENCH), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------
def test_strap_resistance_and_density(tmp_path):
    figures = figures_of(tmp_path, cases.strap)

    # Two mcon and two via1 in parallel, 49.7 um of 1 um met2 to the pin
    vdd = MCON / 2 + VIA1 / 2 + MET2 * 49.7 / 1.0
    assert figures["vdd_esr_ohm"] == pytest.approx(vdd, rel=0.02)
    # Adds two via2 in parallel and 39.7 um of 2 um met3
    vss = MCON / 2 + VIA1 / 2 + VIA2 / 2 + MET3 * 39.7 / 2.0
    assert figures["vss_esr_ohm"] == pytest.approx(vss, rel=0.02)

    assert figures["vdd_density_m12_ma_per_um"] == pytest.approx(1330 / 1.0, rel=0.01)
    assert figures["vss_density_m34_ma_per_um"] == pytest.approx(1330 / 2.0, rel=0.01)
    assert figures["hbm_rail_error_v"] == pytest.approx(1.33 * (vdd + vss), rel=0.02)
    assert figures["array_units"] == 1


def test_two_vias_halve_the_via_resistance(tmp_path):
    one = figures_of(tmp_path, cases.strap, "one.gds", vdd_vias=1)["vdd_esr_ohm"]
    two = figures_of(tmp_path, cases.strap, "two.gds", vdd_vias=2)["vdd_esr_ohm"]
    assert one - two == pytest.approx(VIA1 - VIA1 / 2, rel=0.05)


def finger_tau_ns(feed):
    """Elmore delay of a test finger fed through the given metal resistance."""
    w, length = cases.FINGER_W, cases.FINGER_L
    capacitance = w * length * rails.GATE_F_PER_UM2 + 2 * w * rails.OVERLAP_F_PER_UM
    poly = rails.SHEET_OHM["poly"]
    access = poly * (cases.GATE_Y - 0.085 - w / 2) / length
    contact = rails.CUT["licon"][0] + MCON
    return ((feed + contact + access) * capacitance + poly * w / length * capacitance / 2) * 1e9


def test_gate_feed_of_one_finger(tmp_path):
    figures = figures_of(tmp_path, cases.strap)

    # via1 and 10 um of 0.5 um met2 from the contact to the pin
    feed = VIA1 + MET2 * 10.0 / 0.5
    assert figures["gate_feed_min_ohm"] == pytest.approx(feed, rel=0.02)
    assert figures["gate_feed_spread_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gate_feed_tau_ns"] == pytest.approx(finger_tau_ns(feed), rel=0.02)


#------------------------------------------------------------------------------
# Worst values, in both orders
#------------------------------------------------------------------------------
@pytest.mark.parametrize("widths", [(1.0, 0.5), (0.5, 1.0)])
def test_narrowest_met2_segment_sets_the_density(tmp_path, widths):
    figures = figures_of(tmp_path, cases.strap, vdd_widths=widths)
    assert figures["vdd_density_m12_ma_per_um"] == pytest.approx(1330 / 0.5, rel=0.01)


@pytest.mark.parametrize("widths", [(2.0, 1.0), (1.0, 2.0)])
def test_narrowest_met3_segment_sets_the_density(tmp_path, widths):
    figures = figures_of(tmp_path, cases.strap, vss_widths=widths)
    assert figures["vss_density_m34_ma_per_um"] == pytest.approx(1330 / 1.0, rel=0.01)


def test_feed_spread_and_farthest_finger_in_both_orders(tmp_path):
    near_first = figures_of(tmp_path, cases.two_units, "a.gds", root_x=5.0)
    far_first = figures_of(tmp_path, cases.two_units, "b.gds", root_x=15.0)

    # The far unit sees 10 um more of 0.5 um met2 in either order
    for figures in (near_first, far_first):
        difference = figures["gate_feed_max_ohm"] - figures["gate_feed_min_ohm"]
        assert difference == pytest.approx(MET2 * 10.0 / 0.5, rel=0.03)
        mean = (figures["gate_feed_max_ohm"] + figures["gate_feed_min_ohm"]) / 2
        assert figures["gate_feed_spread_pct"] == pytest.approx(difference / mean * 100, rel=1e-6)

        # The delay is that of the far finger, which shares no metal. The near
        # one is only 0.4 % faster, hence the tight tolerance.
        tau = finger_tau_ns(figures["gate_feed_max_ohm"])
        assert figures["gate_feed_tau_ns"] == pytest.approx(tau, rel=1e-3)

    for name in ("gate_feed_spread_pct", "gate_feed_tau_ns", "gate_feed_max_ohm"):
        assert near_first[name] == pytest.approx(far_first[name], rel=0.01)
    assert near_first["array_units"] == 2


@pytest.mark.parametrize("drops", [(0.5, 1.0), (1.0, 0.5)])
def test_narrower_of_two_parallel_drops_sets_the_density(tmp_path, drops):
    # Each drop carries half the current; the 2 um bus carries at most all of it
    figures = figures_of(tmp_path, cases.two_units, root_x=5.0, drops=drops)
    assert figures["vdd_density_m12_ma_per_um"] == pytest.approx(665 / 0.5, rel=0.01)


#------------------------------------------------------------------------------
# Command line and failures
#------------------------------------------------------------------------------
def test_prints_every_figure_with_its_unit(tmp_path):
    cases.strap(tmp_path / "case.gds")
    result = run(tmp_path / "case.gds")
    assert result.returncode == 0, result.stderr
    names = re.findall(r"^(\w+) = [-+0-9.e]+$", result.stdout, re.M)
    for name in ("vdd_esr_ohm", "vss_esr_ohm", "vdd_density_m12_ma_per_um",
                 "vss_density_m34_ma_per_um", "gate_feed_spread_pct", "gate_feed_tau_ns"):
        assert name in names


@pytest.mark.parametrize("width, code", [("2", 0), ("2.0u", 0), ("4", 1)])
def test_layout_must_match_the_netlist(tmp_path, width, code):
    cases.strap(tmp_path / "case.gds")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hubshunt VDD gate VSS\n"
                       f"X0 VDD gate VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1\n+ w={width} l=0.15\n"
                       ".ends\n")
    result = run(tmp_path / "case.gds", "--netlist", netlist)
    assert result.returncode == code
    if code:
        assert len(result.stderr.strip().splitlines()) == 1


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("content", [os.urandom(4096), b""])
def test_garbled_layout_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_truncated_layout_fails(tmp_path):
    cases.strap(tmp_path / "case.gds")
    data = (tmp_path / "case.gds").read_bytes()
    (tmp_path / "cut.gds").write_bytes(data[: len(data) // 2])
    result = run(tmp_path / "cut.gds")
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1


def test_unlabelled_rail_fails(tmp_path):
    d = cases.Drawing()
    d.unit(0, 0)
    d.write(tmp_path / "bare.gds")
    result = run(tmp_path / "bare.gds")
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert "net" in result.stderr


#------------------------------------------------------------------------------
# Kit values
#------------------------------------------------------------------------------
def test_resistances_are_the_kits():
    tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.tech"
    text = tech.read_text()
    # The first set of resist lines belongs to the typical variants
    first = text.index("resist (allm1)")
    typical = text[text.rindex("variants", 0, first):text.index("variants", first)]
    assert "(si)" in typical.splitlines()[0]
    resist = dict(re.findall(r"resist \(all(\w+?)(?:nonres)?\)/\w+\s+(\d+)", typical))
    contact = dict(re.findall(r"contact (\w+)(?:,\w+)*\s+(\d+)", typical))
    assert float(resist["m1"]) / 1000 == rails.SHEET_OHM["met1"]
    assert float(resist["m2"]) / 1000 == rails.SHEET_OHM["met2"]
    assert float(resist["m3"]) / 1000 == rails.SHEET_OHM["met3"]
    assert float(resist["m4"]) / 1000 == rails.SHEET_OHM["met4"]
    assert float(resist["m5"]) / 1000 == rails.SHEET_OHM["met5"]
    assert float(resist["poly"]) / 1000 == rails.SHEET_OHM["poly"]
    assert float(contact["pc"]) / 1000 == rails.CUT["licon"][0]
    assert float(contact["mcon"]) / 1000 == rails.CUT["mcon"][0]
    assert float(contact["m2c"]) / 1000 == rails.CUT["via1"][0]
    assert float(contact["m3c"]) / 1000 == rails.CUT["via2"][0]
    assert float(contact["via3"]) / 1000 == rails.CUT["via3"][0]
    assert float(contact["via4"]) / 1000 == rails.CUT["via4"][0]
