#------------------------------------------------------------------------------
# test_block_copies.py   device copies in block testbenches
#------------------------------------------------------------------------------
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subcircuit_ports():
    ports = {}
    for path in (ROOT / "spice").glob("*.spice"):
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def block_instances(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        inner = bool(words) and words[0] == "circbyline"
        if inner:
            words = words[1:]
        if words and words[0].startswith("x") and words[-1].startswith("hubshunt_"):
            found.append((words[0], words[1:-1], words[-1], inner))
    return found


BENCHES = sorted((ROOT / "benches" / "blocks").glob("*.sp"))


def test_block_instances_use_the_subcircuit_ports():
    ports = subcircuit_ports()
    for bench in BENCHES:
        instances = block_instances(bench.read_text())
        assert instances, bench.name
        for name, nodes, cell, _ in instances:
            assert cell in ports, (bench.name, name)
            assert len(nodes) == len(ports[cell]), (bench.name, name)


def test_neighbours_are_wired_as_the_top_cell():
    top = {}
    for name, nodes, cell, _ in block_instances((ROOT / "spice" / "hubshunt.spice").read_text()):
        top[cell] = ["rail" if node == "VDD" else "0" if node == "VSS" else node for node in nodes]
    assert len(top) == 5

    # the first circuit of each deck, where the blocks sit as in the clamp
    for bench in ("bias", "detector", "delay", "driver"):
        instances = block_instances((ROOT / "benches" / "blocks" / f"{bench}.sp").read_text())
        outer = [(name, nodes, cell) for name, nodes, cell, inner in instances if not inner]
        assert outer, bench
        for name, nodes, cell in outer:
            assert nodes == top[cell], (bench, name)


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
