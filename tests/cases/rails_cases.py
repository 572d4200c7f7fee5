#!/usr/bin/env python3
#------------------------------------------------------------------------------
# rails_cases.py   known-geometry layouts for the rails bench tests
#------------------------------------------------------------------------------
import argparse
from pathlib import Path

import klayout.db as kdb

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
}
CUT_SIDE = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}

# One finger, W = 2 um and L = 0.15 um, with its drain contacts at
# x = -0.6 and its source contacts at x = +0.6 (both at y = +-0.3), and its
# poly contact at (0, 1.4)
FINGER_W = 2.0
FINGER_L = 0.15
DRAIN_X  = -0.6
SOURCE_X = 0.6
CONTACT_Y = (-0.3, 0.3)
GATE_Y   = 1.4


class Drawing:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("hubshunt")

    def box(self, layer, x0, y0, x1, y1, datatype=None):
        number, purpose = LAYERS[layer]
        index = self.layout.layer(number, purpose if datatype is None else datatype)
        self.cell.shapes(index).insert(kdb.DBox(x0, y0, x1, y1))

    def cut(self, layer, x, y):
        half = CUT_SIDE[layer] / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def pin(self, name, layer, x0, y0, x1, y1):
        number, _ = LAYERS[layer]
        self.box(layer, x0, y0, x1, y1, datatype=16)
        text = kdb.DText(name, kdb.DTrans((x0 + x1) / 2, (y0 + y1) / 2))
        self.cell.shapes(self.layout.layer(number, 5)).insert(text)

    def unit(self, x, y):
        self.box("diff", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        self.box("poly", x - FINGER_L / 2, y - 1.2, x + FINGER_L / 2, y + 1.2)
        self.box("poly", x - 0.2, y + 1.2, x + 0.2, y + 1.6)
        self.cut("licon", x, y + GATE_Y)
        self.box("li", x - 0.2, y + 1.25, x + 0.2, y + 1.55)
        self.cut("mcon", x, y + GATE_Y)
        self.box("met1", x - 0.25, y + 1.2, x + 0.25, y + 1.6)
        for side in (DRAIN_X, SOURCE_X):
            self.box("li", x + side - 0.1, y - 0.6, x + side + 0.1, y + 0.6)
            self.box("met1", x + side - 0.25, y - 0.6, x + side + 0.25, y + 0.6)
            for dy in CONTACT_Y:
                self.cut("licon", x + side, y + dy)
                self.cut("mcon", x + side, y + dy)

    def stack(self, x, y, vias):
        for via in vias:
            for dy in CONTACT_Y:
                self.cut(via, x, y + dy)

    def write(self, path):
        self.layout.write(str(path))


#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------
def strap(path, vdd_vias=2, vdd_widths=(1.0,), vss_widths=(2.0,)):
    """One unit. VDD runs left on met2 and VSS right on met3, each as segments
    of the given widths (the first at the unit) to a pin; the gate rises on
    met2 to a pin."""
    d = Drawing()
    d.unit(0, 0)

    # VDD: via1 above the drain mcons, then the met2 segments to the left
    for dy in CONTACT_Y[:vdd_vias]:
        d.cut("via1", DRAIN_X, dy)
    x = DRAIN_X + 0.3
    for width in vdd_widths:
        d.box("met2", x - 50.0, -width / 2, x, width / 2)
        x -= 50.0
    d.box("met2", DRAIN_X - 0.3, -0.5, DRAIN_X + 0.3, 0.5)
    d.pin("VDD", "met2", x - 0.5, -vdd_widths[-1] / 2, x, vdd_widths[-1] / 2)
    d.box("met2", x - 0.5, -vdd_widths[-1] / 2, x, vdd_widths[-1] / 2)

    # VSS: via1 and via2 above the source mcons, then met3 to the right
    d.stack(SOURCE_X, 0, ["via1", "via2"])
    d.box("met2", SOURCE_X - 0.25, -0.6, SOURCE_X + 0.25, 0.6)
    x = SOURCE_X - 0.3
    for width in vss_widths:
        d.box("met3", x, -width / 2, x + 40.0, width / 2)
        x += 40.0
    d.pin("VSS", "met3", x, -vss_widths[-1] / 2, x + 0.5, vss_widths[-1] / 2)
    d.box("met3", x, -vss_widths[-1] / 2, x + 0.5, vss_widths[-1] / 2)

    # Gate: via1 above the poly contact, met2 riser of 0.5 x 10 um, pin on top
    d.cut("via1", 0, GATE_Y)
    d.box("met2", -0.25, GATE_Y - 0.2, 0.25, GATE_Y + 10.0)
    d.pin("gate", "met2", -0.25, GATE_Y + 10.0, 0.25, GATE_Y + 10.5)
    d.box("met2", -0.25, GATE_Y + 10.0, 0.25, GATE_Y + 10.5)
    d.write(path)


def two_units(path, root_x, drops=(0.5, 0.5)):
    """Units at x = 0 and x = 20 share a gate line at y = 5 whose pin sits at
    root_x. VDD drops on met2 of the given widths to a 2 um bus at y = -10,
    VSS on met3 to one at y = -15."""
    d = Drawing()
    for x, drop in zip((0.0, 20.0), drops):
        d.unit(x, 0)
        d.stack(x + DRAIN_X, 0, ["via1"])
        d.box("met2", x + DRAIN_X - drop / 2, -10.0, x + DRAIN_X + drop / 2, 0.6)
        d.stack(x + SOURCE_X, 0, ["via1", "via2"])
        d.box("met2", x + SOURCE_X - 0.25, -0.6, x + SOURCE_X + 0.25, 0.6)
        d.box("met3", x + SOURCE_X - 0.25, -15.0, x + SOURCE_X + 0.25, 0.6)
        d.cut("via1", x, GATE_Y)
        d.box("met2", x - 0.25, GATE_Y - 0.2, x + 0.25, 5.25)

    d.box("met2", -5.0, -12.0, 25.0, -10.0)
    d.pin("VDD", "met2", -5.5, -12.0, -5.0, -10.0)
    d.box("met2", -5.5, -12.0, -5.0, -10.0)
    d.box("met3", -5.0, -16.0, 25.0, -15.0)
    d.pin("VSS", "met3", 25.0, -16.0, 25.5, -15.0)
    d.box("met3", 25.0, -16.0, 25.5, -15.0)

    d.box("met2", -0.25, 4.75, 20.25, 5.25)
    d.pin("gate", "met2", root_x - 0.25, 4.75, root_x + 0.25, 5.25)
    d.write(path)


def main():
    parser = argparse.ArgumentParser(description="write the rails test layouts")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    strap(args.folder / "rails_strap.gds")
    two_units(args.folder / "rails_two_units.gds", 5.0)


if __name__ == "__main__":
    main()
