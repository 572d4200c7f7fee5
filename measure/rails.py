#!/usr/bin/env python3
#------------------------------------------------------------------------------
# rails.py   rail resistance, current density and gate feed from the GDS
#------------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as kdb
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as splinalg

LAYOUT = "build/layout/hubshunt.gds"
PULSE_A = 1.33

#------------------------------------------------------------------------------
# Kit data
#------------------------------------------------------------------------------
# Typical-corner extraction values of the kit's Magic technology file,
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, extract section: the
# "resist" lines (sheet, milliohm per square there) and the "contact" lines
# (milliohm per cut there, pc for the poly contact).
SHEET_OHM = {
    "poly": 48.2,
    "met1": 0.125,
    "met2": 0.125,
    "met3": 0.047,
    "met4": 0.047,
    "met5": 0.029,
}

# Ohm per cut and the drawn cut side in um. A larger cut counts as several.
CUT = {
    "licon": (152.0, 0.17),
    "mcon":  (9.3,   0.17),
    "via1":  (4.5,   0.15),
    "via2":  (3.41,  0.20),
    "via3":  (3.41,  0.20),
    "via4":  (0.38,  0.80),
}

# nfet_01v8 gate capacitance from toxe and cgso (= cgdo) of the W = 5 um,
# L = 0.15 um bin in $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/
# sky130_fd_pr__nfet_01v8__tt.pm3.spice
TOXE_M           = 4.148e-9
CGSO_F_PER_M     = 2.449068e-10
GATE_F_PER_UM2   = 3.9 * 8.854e-12 / TOXE_M * 1e-12
OVERLAP_F_PER_UM = CGSO_F_PER_M * 1e-6

#------------------------------------------------------------------------------
# GDS layers
#------------------------------------------------------------------------------
LAYERS = {
    "diff":  (65, 20),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via1":  (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "via3":  (70, 44),
    "met4":  (71, 20),
    "via4":  (71, 44),
    "met5":  (72, 20),
}
LABEL_PURPOSES = (5, 16)
PIN_PURPOSE = 16

METALS = ("met1", "met2", "met3", "met4", "met5")
VIAS = (("via1", "met1", "met2"), ("via2", "met2", "met3"),
        ("via3", "met3", "met4"), ("via4", "met4", "met5"))
DENSITY_GROUPS = (("m12", ("met1", "met2")), ("m34", ("met3", "met4", "met5")))

# Largest grid cell along a wire, um
STEP_UM = {"met1": 0.25, "met2": 0.25, "met3": 0.5, "met4": 0.5, "met5": 0.5}


class LayoutError(Exception):
    pass


#------------------------------------------------------------------------------
# Layout and nets
#------------------------------------------------------------------------------
def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise LayoutError(f"cannot read {path}: {reason}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


class Nets:
    """Connectivity from diffusion up to met5, with nets named by labels."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.regions = {name: self.l2n.make_layer(layout.layer(*key), name)
                        for name, key in LAYERS.items()}

        # Source and drain are the diffusion outside the gates
        sd = self.regions["diff"] - self.regions["poly"]
        self.l2n.register(sd, "sd")
        chain = ["sd", "licon", "li", "mcon", "met1", "via1", "met2", "via2",
                 "met3", "via3", "met4", "via4", "met5"]
        layers = dict(self.regions, sd=sd)
        for name in chain + ["poly"]:
            self.l2n.connect(layers[name])
        for lower, upper in zip(chain, chain[1:]):
            self.l2n.connect(layers[lower], layers[upper])
        self.l2n.connect(layers["poly"], layers["licon"])

        for name in ("li",) + METALS:
            layer, _ = LAYERS[name]
            for purpose in LABEL_PURPOSES:
                texts = self.l2n.make_text_layer(layout.layer(layer, purpose),
                                                 f"{name}_{purpose}")
                self.l2n.connect(layers[name], texts)

        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise LayoutError(f"no nets in cell {top.name}")

    def net(self, name):
        for net in self.circuit.each_net():
            names = [part.strip().lower() for part in (net.name or "").split(",")]
            if name.lower() in names:
                return net
        raise LayoutError(f"no net {name} in cell {self.top.name}")

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.regions[layer], True)

    def pin(self, name):
        """Pin shapes, by metal layer, under every label that names the net."""
        found = {}
        for metal in METALS:
            layer, _ = LAYERS[metal]
            pins = kdb.Region(self.top.begin_shapes_rec(self.layout.layer(layer, PIN_PURPOSE)))
            for purpose in LABEL_PURPOSES:
                texts = kdb.Texts(self.top.begin_shapes_rec(self.layout.layer(layer, purpose)))
                for text in texts.each():
                    if text.string.lower() != name.lower():
                        continue
                    hit = pins.interacting(kdb.Region(text.bbox().enlarged(1, 1)))
                    if not hit.is_empty():
                        found[metal] = found.get(metal, kdb.Region()) + hit
        if not found:
            raise LayoutError(f"no pin shape under a {name} label")
        return found


#------------------------------------------------------------------------------
# Resistor grid
#------------------------------------------------------------------------------
def refine(edges, step):
    points = [edges[0]]
    for start, end in zip(edges, edges[1:]):
        parts = max(1, math.ceil((end - start) / step))
        points += [start + round((end - start) * k / parts) for k in range(1, parts + 1)]
    return np.array(points, dtype=np.int64)


class Sheet:
    """One metal layer of one net on a rectilinear grid of cells."""

    def __init__(self, region, dbu, ohm_per_square, step_um):
        boxes = []
        for polygon in region.merged().decompose_trapezoids_to_region().each():
            if not polygon.is_box():
                raise LayoutError("metal that is not rectilinear")
            boxes.append(polygon.bbox())
        step = step_um / dbu
        self.x = refine(sorted({b.left for b in boxes} | {b.right for b in boxes}), step)
        self.y = refine(sorted({b.bottom for b in boxes} | {b.top for b in boxes}), step)
        self.mask = np.zeros((len(self.x) - 1, len(self.y) - 1), dtype=bool)
        for b in boxes:
            i0, i1 = np.searchsorted(self.x, [b.left, b.right])
            j0, j1 = np.searchsorted(self.y, [b.bottom, b.top])
            self.mask[i0:i1, j0:j1] = True

        self.dbu = dbu
        self.dx = np.diff(self.x) * dbu
        self.dy = np.diff(self.y) * dbu
        self.rsh = ohm_per_square
        self.node = np.full(self.mask.shape, -1, dtype=np.int64)
        self.count = int(self.mask.sum())
        self.node[self.mask] = np.arange(self.count)
        self.pairs = self.edges()

    def locate(self, points):
        """Cell node of each point (dbu), -1 outside the metal."""
        points = np.asarray(points, dtype=np.int64).reshape(-1, 2)
        i = np.searchsorted(self.x, points[:, 0], side="right") - 1
        j = np.searchsorted(self.y, points[:, 1], side="right") - 1
        inside = (i >= 0) & (i < self.mask.shape[0]) & (j >= 0) & (j < self.mask.shape[1])
        found = np.full(len(points), -1, dtype=np.int64)
        found[inside] = self.node[i[inside], j[inside]]
        return found

    def inside(self, region):
        """Nodes whose cell centre lies in the region."""
        centres_x = (self.x[:-1] + self.x[1:]) // 2
        centres_y = (self.y[:-1] + self.y[1:]) // 2
        nodes = []
        for box in region.merged().decompose_trapezoids_to_region().each():
            b = box.bbox()
            i = np.flatnonzero((centres_x > b.left) & (centres_x < b.right))
            j = np.flatnonzero((centres_y > b.bottom) & (centres_y < b.top))
            block = self.node[np.ix_(i, j)]
            nodes.append(block[block >= 0])
        return np.unique(np.concatenate(nodes)) if nodes else np.array([], dtype=np.int64)

    def edges(self):
        """Neighbour pairs along x and along y with their conductances."""
        pairs = []
        for axis in (0, 1):
            if axis == 0:
                both = self.mask[:-1, :] & self.mask[1:, :]
                i, j = np.nonzero(both)
                a, b = self.node[i, j], self.node[i + 1, j]
                g = self.dy[j] / (self.rsh * (self.dx[i] + self.dx[i + 1]) / 2)
            else:
                both = self.mask[:, :-1] & self.mask[:, 1:]
                i, j = np.nonzero(both)
                a, b = self.node[i, j], self.node[i, j + 1]
                g = self.dx[i] / (self.rsh * (self.dy[j] + self.dy[j + 1]) / 2)
            pairs.append((both, i, j, a, b, g))
        return pairs


def centres(region):
    return np.array([[(p.bbox().left + p.bbox().right) // 2,
                      (p.bbox().bottom + p.bbox().top) // 2] for p in region.each()],
                    dtype=np.int64).reshape(-1, 2)


def cut_counts(region, layer, dbu):
    """Equivalent number of standard cuts of each via polygon."""
    side = CUT[layer][1]
    return np.array([p.area() * dbu * dbu / (side * side) for p in region.each()])


class Network:
    """The metal of one net from met1 up, joined by its vias."""

    def __init__(self, nets, net):
        self.sheets = {}
        self.offset = {}
        total = 0
        for metal in METALS:
            region = nets.shapes(net, metal)
            if region.is_empty():
                continue
            sheet = Sheet(region, nets.dbu, SHEET_OHM[metal], STEP_UM[metal])
            self.sheets[metal] = sheet
            self.offset[metal] = total
            total += sheet.count
        if "met1" not in self.sheets:
            raise LayoutError(f"net {net.name} has no met1")
        self.size = total

        # Wires within each layer, then the cuts between layers
        pairs = []
        for metal, sheet in self.sheets.items():
            for _, _, _, a, b, g in sheet.pairs:
                pairs.append((a + self.offset[metal], b + self.offset[metal], g))
        for via, lower, upper in VIAS:
            if lower not in self.sheets or upper not in self.sheets:
                continue
            cuts = nets.shapes(net, via)
            if cuts.is_empty():
                continue
            points = centres(cuts)
            a = self.sheets[lower].locate(points)
            b = self.sheets[upper].locate(points)
            g = cut_counts(cuts, via, nets.dbu) / CUT[via][0]
            keep = (a >= 0) & (b >= 0)
            pairs.append((a[keep] + self.offset[lower], b[keep] + self.offset[upper], g[keep]))

        a, b, g = (np.concatenate([pair[k] for pair in pairs]) for k in range(3))
        self.matrix = sparse.csr_matrix(
            (np.concatenate([g, g, -g, -g]),
             (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
            shape=(total, total))

    def nodes(self, metal, local):
        return np.asarray(local) + self.offset[metal]

    def solve(self, fixed, injected, name):
        """Node voltages for currents injected at free nodes, fixed nodes at 0."""
        fixed_mask = np.zeros(self.size, dtype=bool)
        fixed_mask[fixed] = True
        _, labels = csgraph.connected_components(self.matrix, directed=False)
        reached = np.isin(labels, np.unique(labels[fixed_mask]))
        loaded = np.abs(injected).sum(axis=1) > 0
        if np.any(loaded & ~reached):
            raise LayoutError(f"{name}: {int(np.sum(loaded & ~reached))} contacts are not "
                              f"joined to the pin in metal")
        free = reached & ~fixed_mask
        voltages = np.zeros(injected.shape)
        matrix = self.matrix[free][:, free].tocsc()
        voltages[free] = splinalg.splu(matrix).solve(injected[free])
        return voltages

    def worst_density(self, voltages, metals):
        """Largest current per um of width across any straight cut of a wire."""
        worst = None
        for metal in metals:
            if metal not in self.sheets:
                continue
            sheet = self.sheets[metal]
            v = voltages[self.offset[metal]:self.offset[metal] + sheet.count]
            for axis, (both, i, j, a, b, g) in enumerate(sheet.pairs):
                flow = np.zeros(both.shape)
                flow[i, j] = g * (v[a] - v[b])
                width = sheet.dy if axis == 0 else sheet.dx
                lines = flow if axis == 0 else flow.T
                present = both if axis == 0 else both.T
                for line, mask in zip(lines, present):
                    if not mask.any():
                        continue
                    edge = np.diff(np.concatenate(([0], mask.astype(np.int8), [0])))
                    starts, ends = np.flatnonzero(edge == 1), np.flatnonzero(edge == -1)
                    current = np.concatenate(([0.0], np.cumsum(line)))
                    span = np.concatenate(([0.0], np.cumsum(width * mask)))
                    density = np.abs(current[ends] - current[starts]) / (span[ends] - span[starts])
                    worst = max(worst or 0.0, float(density.max()))
        return worst


#------------------------------------------------------------------------------
# Array units and gate fingers
#------------------------------------------------------------------------------
def boxes_of(region):
    return np.array([[p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top]
                     for p in region.each()], dtype=np.int64).reshape(-1, 4)


def owner(points, polygons, boxes):
    """Index of the polygon that holds each point, -1 for none."""
    found = np.full(len(points), -1, dtype=np.int64)
    for k, (x, y) in enumerate(points):
        candidates = np.flatnonzero((boxes[:, 0] <= x) & (x <= boxes[:, 2]) &
                                    (boxes[:, 1] <= y) & (y <= boxes[:, 3]))
        for c in candidates:
            if polygons[c].inside(kdb.Point(int(x), int(y))):
                found[k] = c
                break
    return found


class Array:
    """Units are diffusion islands crossed by poly of the gate net."""

    def __init__(self, nets, gate):
        dbu = nets.dbu
        poly = nets.shapes(gate, "poly").merged()
        fingers = poly & nets.regions["diff"]
        if fingers.is_empty():
            raise LayoutError("no transistor gate on the gate net")
        islands = nets.regions["diff"].merged().interacting(fingers)
        self.units = list(islands.each())
        self.unit_boxes = boxes_of(islands)

        finger_boxes = boxes_of(fingers)
        self.finger_unit = owner(centres(fingers), self.units, self.unit_boxes)

        # Poly contacts and the li pads and mcon cuts above them
        polys = list(poly.each())
        poly_boxes = boxes_of(poly)
        licons = nets.shapes(gate, "licon").inside(poly)
        licon_boxes = boxes_of(licons)
        licon_poly = owner(centres(licons), polys, poly_boxes)
        licon_count = cut_counts(licons, "licon", dbu)
        pads = nets.shapes(gate, "li").merged()
        pad_list = list(pads.each())
        pad_boxes = boxes_of(pads)
        licon_pad = owner(centres(licons), pad_list, pad_boxes)
        mcons = nets.shapes(gate, "mcon")
        mcon_points = centres(mcons)
        mcon_pad = owner(mcon_points, pad_list, pad_boxes)
        mcon_count = cut_counts(mcons, "mcon", dbu)

        self.fingers = []
        finger_poly = owner(centres(fingers), polys, poly_boxes)
        for k, box in enumerate(finger_boxes):
            if self.finger_unit[k] < 0 or finger_poly[k] < 0:
                continue
            mine = np.flatnonzero(licon_poly == finger_poly[k])
            if len(mine) == 0:
                raise LayoutError(f"gate finger at {self.where(box, dbu)} has no poly contact")
            pads_here = np.unique(licon_pad[mine])
            cuts = np.flatnonzero(np.isin(mcon_pad, pads_here[pads_here >= 0]))
            if len(cuts) == 0:
                raise LayoutError(f"gate finger at {self.where(box, dbu)} has no mcon above its contact")

            width_x = (box[2] - box[0]) * dbu
            width_y = (box[3] - box[1]) * dbu
            w, length = max(width_x, width_y), min(width_x, width_y)
            gaps = [self.gap(box, licon_boxes[m]) * dbu for m in mine]
            capacitance = w * length * GATE_F_PER_UM2 + 2 * w * OVERLAP_F_PER_UM
            contact = (CUT["licon"][0] / licon_count[mine].sum()
                       + CUT["mcon"][0] / mcon_count[cuts].sum())
            access = SHEET_OHM["poly"] * min(gaps) / length
            body = SHEET_OHM["poly"] * w / length
            self.fingers.append({
                "unit": int(self.finger_unit[k]),
                "width": w,
                "points": mcon_points[cuts],
                "capacitance": capacitance,
                "local_tau": (contact + access) * capacitance + body * capacitance / 2,
            })
        if not self.fingers:
            raise LayoutError("no gate finger with a contact")

    @staticmethod
    def gap(a, b):
        dx = max(0, b[0] - a[2], a[0] - b[2])
        dy = max(0, b[1] - a[3], a[1] - b[3])
        return math.hypot(dx, dy)

    @staticmethod
    def where(box, dbu):
        return f"({(box[0] + box[2]) / 2 * dbu:.2f}, {(box[1] + box[3]) / 2 * dbu:.2f})"

    def unit_of(self, points):
        return owner(points, self.units, self.unit_boxes)


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
def pin_nodes(nets, network, name):
    fixed = [network.nodes(metal, network.sheets[metal].inside(pins))
             for metal, pins in nets.pin(name).items() if metal in network.sheets]
    fixed = np.concatenate(fixed) if fixed else np.array([], dtype=np.int64)
    if len(fixed) == 0:
        raise LayoutError(f"the {name} pin covers none of the net's metal")
    return fixed


def rail(nets, array, name, current):
    net = nets.net(name)
    network = Network(nets, net)
    fixed = pin_nodes(nets, network, name)

    # Every unit takes the same share, split evenly over its contact cuts
    mcons = nets.shapes(net, "mcon")
    points = centres(mcons)
    counts = cut_counts(mcons, "mcon", nets.dbu)
    unit = array.unit_of(points)
    nodes = network.sheets["met1"].locate(points)
    units = len(array.units)
    injected = np.zeros((network.size, 1))
    share = np.zeros(len(points))
    for u in range(units):
        mine = np.flatnonzero(unit == u)
        if len(mine) == 0:
            raise LayoutError(f"unit at {array.where(array.unit_boxes[u], nets.dbu)} "
                              f"has no {name} contact")
        share[mine] = current / units * counts[mine] / counts[mine].sum()
    sinks = np.flatnonzero(share > 0)
    if np.any(nodes[sinks] < 0):
        raise LayoutError(f"{name} contact cuts without met1 above them")
    np.add.at(injected[:, 0], nodes[sinks] + network.offset["met1"], share[sinks])

    voltages = network.solve(fixed, injected, name)
    contact_drop = share[sinks] * CUT["mcon"][0] / counts[sinks]
    power = np.sum(share[sinks] * (voltages[nodes[sinks] + network.offset["met1"], 0]
                                   + contact_drop))
    figures = {f"{name.lower()}_esr_ohm": power / current ** 2}
    for group, metals in DENSITY_GROUPS:
        worst = network.worst_density(voltages[:, 0], metals)
        if worst is not None:
            figures[f"{name.lower()}_density_{group}_ma_per_um"] = worst * 1e3
    return figures


def gate_feed(nets, array, name):
    net = nets.net(name)
    network = Network(nets, net)
    fixed = pin_nodes(nets, network, name)

    units = len(array.units)
    sheet = network.sheets["met1"]
    finger_nodes = []
    for finger in array.fingers:
        local = sheet.locate(finger["points"])
        if np.any(local < 0):
            raise LayoutError("gate contact cuts without met1 above them")
        finger_nodes.append(local + network.offset["met1"])

    # One ampere into each unit, split over its fingers, gives its feed
    # resistance; the finger capacitances as currents give Elmore delays.
    per_unit = np.bincount([f["unit"] for f in array.fingers], minlength=units)
    injected = np.zeros((network.size, units + 1))
    for finger, nodes in zip(array.fingers, finger_nodes):
        np.add.at(injected[:, finger["unit"]], nodes, 1.0 / per_unit[finger["unit"]] / len(nodes))
        np.add.at(injected[:, units], nodes, finger["capacitance"] / len(nodes))
    voltages = network.solve(fixed, injected, name)

    feed = np.sum(injected[:, :units] * voltages[:, :units], axis=0)
    taus = [voltages[nodes, units].mean() + finger["local_tau"]
            for finger, nodes in zip(array.fingers, finger_nodes)]
    return {
        "gate_feed_min_ohm": float(feed.min()),
        "gate_feed_max_ohm": float(feed.max()),
        "gate_feed_spread_pct": float((feed.max() - feed.min()) / feed.mean() * 100),
        "gate_feed_tau_ns": float(max(taus) * 1e9),
    }


def netlist_gate_width(path, gate="gate"):
    """Total width, um, of the nfet_01v8 whose gate is on the named net."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LayoutError(f"cannot read netlist {path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    total = 0.0
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0].lower() not in "xm":
            continue
        models = [k for k, token in enumerate(tokens) if token.lower() == "sky130_fd_pr__nfet_01v8"]
        if not models or models[0] < 5 or tokens[2].lower() != gate:
            continue
        values = dict(token.lower().split("=", 1) for token in tokens[models[0] + 1:] if "=" in token)
        width = float(values["w"].rstrip("u"))
        total += (width * 1e6 if width < 1e-3 else width) * float(values.get("m", 1))
    return total


def measure(path, current=PULSE_A, netlist=None):
    layout, top = load(path)
    nets = Nets(layout, top)
    array = Array(nets, nets.net("gate"))

    # The figures must belong to the circuit being signed off
    if netlist:
        drawn = sum(finger["width"] for finger in array.fingers)
        listed = netlist_gate_width(netlist)
        if abs(drawn - listed) > 0.01 * max(drawn, listed):
            raise LayoutError(f"the layout has {drawn:g} um of gate on the gate net, "
                              f"the netlist {netlist} has {listed:g} um")
    figures = {"array_units": len(array.units)}
    figures.update(rail(nets, array, "VDD", current))
    figures.update(rail(nets, array, "VSS", current))
    figures["hbm_rail_error_v"] = current * (figures["vdd_esr_ohm"] + figures["vss_esr_ohm"])
    figures.update(gate_feed(nets, array, "gate"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="rail and gate-feed figures of the clamp layout")
    parser.add_argument("layout", nargs="?", default=LAYOUT)
    parser.add_argument("--current", type=float, default=PULSE_A, help="pulse current, A")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist whose gate width the layout must match")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.layout, args.current, args.netlist)
    except LayoutError as error:
        print(f"rails: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
