#------------------------------------------------------------------------------
# test_block_copies.py   device copies in block testbenches
#------------------------------------------------------------------------------
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def device_lines(text, names):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "circbyline":
            words = words[1:]
        if words and words[0] in names:
            found[words[0]] = re.findall(r"\b(?:w|l|ad|as|pd|ps)=\S+", line)
    return found


def test_trip_point_inverter_matches_the_detector():
    names = {"xninv", "xpinv"}
    netlist = device_lines((ROOT / "spice" / "detector.spice").read_text(), names)
    bench = device_lines((ROOT / "benches" / "blocks" / "detector.sp").read_text(), names)
    assert set(netlist) == names
    assert bench == netlist


def instance_lines(text, prefixes):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(prefixes) and not line.lstrip().startswith("*"):
            found[words[0]] = words[1:]
    return found


def test_standby_bench_wires_the_blocks_as_the_top_cell():
    blocks = ("xbias", "xdetector", "xdelay", "xdriver", "xarray")
    top = instance_lines((ROOT / "spice" / "hubshunt.spice").read_text(), blocks)
    bench = instance_lines((ROOT / "benches" / "blocks" / "standby.sp").read_text(), blocks)
    assert len(top) == 5
    assert set(bench) == set(top)

    # each block has its own ammeter at its VDD pin, and VSS is ground
    for name, words in top.items():
        supply = "vdd_" + name[1:]
        expected = [supply if word == "VDD" else "0" if word == "VSS" else word for word in words]
        assert bench[name] == expected, name
