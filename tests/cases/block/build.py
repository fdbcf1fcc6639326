"""Builds a small routed-block database for the final-database tests.

Run by OpenROAD as `openroad -python -exit build.py LAYOUT DATABASE`, with LAYOUT
row_end, straps, vias or wired. Both follow the block's conventions: band rows carry a 0.50 um
Metal3 strip of their net on the centre line, and a Metal4 strap runs over each
band's vatap column down to a Metal4 pin at the south edge.

row_end: a VA row with one vatap at its west end and five adamp_x4 beyond it, a VP
row with a vatap between two ao21_x1, and a static row of a flip-flop and a splitter.
straps: three VA rows, each with a vatap between five adamp_x4 on either side, under
one 2.0 um strap (finding E3).
vias: one VA row on a 0.62 um strip, a vatap between six adamp_x4 on either side,
and room for one adamp_x1 at the row's west end.
wired: row_end with VA also routed as a signal net.
"""
import os
import sys
from pathlib import Path

import odb

ROOT = Path(__file__).resolve().parents[3]
PLATFORM = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lef"
LEFS = (PLATFORM / "sg13g2_tech.lef", PLATFORM / "sg13g2_stdcell.lef", ROOT / "lef" / "otadi.lef")

SITE = 0.48
HEIGHT = 3.78
CORE_X = 4.8
PAD = (0.27, 2.61)
TRACK_HALF = 0.25
PIN_HEIGHT = 2.34
MARGIN = 0.12


class Builder:
    def __init__(self, name, width, rows):
        self.database = odb.dbDatabase.create()
        for path in LEFS:
            odb.read_lef(self.database, str(path))
        self.tech = self.database.getTech()
        self.dbu = self.tech.getDbUnitsPerMicron()
        chip = odb.dbChip.create(self.database, self.tech)
        self.block = odb.dbBlock.create(chip, name)
        self.block.setDieArea(odb.Rect(0, 0, self.units(width), self.units(HEIGHT * (rows + 2))))
        site = self.tech_site()
        self.rows = []
        for index in range(rows):
            orient = "R0" if index % 2 == 0 else "MX"
            count = round((width - 2 * CORE_X) / SITE)
            self.rows.append(odb.dbRow.create(self.block, f"ROW_{index}", site, self.units(CORE_X),
                                              self.units(HEIGHT * (index + 1)), orient, "HORIZONTAL",
                                              count, self.units(SITE)))
        self.nets = {}
        self.wires = {}

    def units(self, value):
        return round(value * self.dbu)

    def tech_site(self):
        for library in self.database.getLibs():
            for site in library.getSites():
                if site.getName() == "CoreSite":
                    return site
        raise SystemExit("no CoreSite")

    def net(self, name, use="SIGNAL"):
        if name not in self.nets:
            net = odb.dbNet.create(self.block, name)
            net.setSigType(use)
            self.nets[name] = net
        return self.nets[name]

    def place(self, name, master, row, x, pins):
        instance = odb.dbInst.create(self.block, self.database.findMaster(master), name)
        instance.setOrient(self.rows[row].getOrient())
        instance.setLocation(self.units(x), self.units(HEIGHT * (row + 1)))
        instance.setPlacementStatus("FIRM" if master == "vatap" else "PLACED")
        for pin, net in dict(pins, VDD="VDD", VSS="VSS").items():
            use = {"VDD": "POWER", "VSS": "GROUND"}.get(net, "SIGNAL")
            instance.findITerm(pin).connect(self.net(net, use))
        return instance.getMaster().getWidth() / self.dbu

    def port(self, name, direction, box=None):
        term = odb.dbBTerm.create(self.net(name), name)
        term.setIoType(direction)
        if box:
            pin = odb.dbBPin.create(term)
            odb.dbBox.create(pin, self.tech.findLayer("Metal4"), *(self.units(value) for value in box))
            pin.setPlacementStatus("FIRM")

    def special(self, net, layer, box):
        if net not in self.wires:
            self.nets[net].setSpecial()
            self.wires[net] = odb.dbSWire.create(self.nets[net], "ROUTED")
        odb.dbSBox.create(self.wires[net], self.tech.findLayer(layer), *(self.units(value) for value in box), "STRIPE")

    def strip(self, net, row, width=2 * TRACK_HALF):
        box = self.rows[row].getBBox()
        middle = HEIGHT * (row + 1.5)
        self.special(net, "Metal3", (box.xMin() / self.dbu, middle - width / 2, box.xMax() / self.dbu,
                                     middle + width / 2))

    def strap(self, net, x, top_row, width=None):
        """Strap over a vatap column at x, from the south edge to the top row's pad."""
        middle = x + sum(PAD) / 2
        half = (PAD[1] - PAD[0]) / 2 if width is None else width / 2
        self.special(net, "Metal4", (middle - half, 0, middle + half, HEIGHT * (top_row + 2) - MARGIN))
        self.port(net, "INPUT", (x + PAD[0], 0, x + PAD[1], PIN_HEIGHT))


def row_end():
    block = Builder("row_end", 92.16, 3)

    # VA band, the vatap at the row's west end
    x = CORE_X
    x += block.place("tap_va0", "vatap", 0, x, {"VA": "VA"})
    for bit in range(5):
        x += block.place(f"drv{bit}", "adamp_x4", 0, x, {"A": f"s_t[{bit}]", "A_N": f"s_f[{bit}]",
                                                          "Y": f"y[{bit}]", "Y_N": f"y_n[{bit}]", "VA": "VA"})
    block.strip("VA", 0)
    block.strap("VA", CORE_X, 0)

    # VP band
    x = CORE_X
    for bit in range(2):
        x += block.place(f"sel{bit}", "ao21_x1", 1, x, {
            "A1": f"q_t[{bit}]", "A1_N": f"q_f[{bit}]", "A2": "en_t", "A2_N": "en_f", "B": f"b_t[{bit}]",
            "B_N": f"b_f[{bit}]", "Y": f"s_t[{bit}]", "Y_N": f"s_f[{bit}]", "VA": "VP"})
        if bit == 0:
            column = x
            x += block.place("tap_vp0", "vatap", 1, x, {"VA": "VP"})
    block.strip("VP", 1)
    block.strap("VP", column, 1)

    # Static row
    x = CORE_X
    x += block.place("reg_q0", "sg13g2_dfrbpq_1", 2, x, {"CLK": "clk", "RESET_B": "rst_n", "D": "d[0]", "Q": "q[0]"})
    block.place("split_q0", "split_x1", 2, x, {"A": "q[0]", "Y": "q_t[0]", "Y_N": "q_f[0]"})

    for name in ("clk", "rst_n", "d[0]"):
        block.port(name, "INPUT")
    for bit in range(5):
        block.port(f"y[{bit}]", "OUTPUT")
        block.port(f"y_n[{bit}]", "OUTPUT")
    return block


def straps():
    block = Builder("straps", 142.08, 3)
    column = CORE_X + 5 * 12.96
    for row in range(3):
        x = CORE_X
        for slot in range(11):
            if slot == 5:
                x += block.place(f"tap_va{row}", "vatap", row, x, {"VA": "VA"})
                continue
            bit = 10 * row + slot - (slot > 5)
            x += block.place(f"drv{bit}", "adamp_x4", row, x, {"A": f"s_t[{bit}]", "A_N": f"s_f[{bit}]",
                                                                "Y": f"y[{bit}]", "Y_N": f"y_n[{bit}]", "VA": "VA"})
            block.port(f"y[{bit}]", "OUTPUT")
            block.port(f"y_n[{bit}]", "OUTPUT")
        block.strip("VA", row)
    block.strap("VA", column, 2, width=2.0)
    return block


def vias():
    block = Builder("vias", 173.76, 1)
    x = CORE_X + 5.76
    for slot in range(13):
        if slot == 6:
            column = x
            x += block.place("tap_va0", "vatap", 0, x, {"VA": "VA"})
            continue
        bit = slot - (slot > 6)
        x += block.place(f"drv{bit}", "adamp_x4", 0, x, {"A": f"s_t[{bit}]", "A_N": f"s_f[{bit}]",
                                                          "Y": f"y[{bit}]", "Y_N": f"y_n[{bit}]", "VA": "VA"})
        block.port(f"y[{bit}]", "OUTPUT")
        block.port(f"y_n[{bit}]", "OUTPUT")
    block.strip("VA", 0, width=0.62)
    block.strap("VA", column, 0)
    return block


def wired():
    """row_end with VA also routed as a signal, a Metal2 jumper along its row."""
    block = row_end()
    wire = odb.dbWire.create(block.nets["VA"])
    encoder = odb.dbWireEncoder()
    encoder.begin(wire)
    encoder.newPath(block.tech.findLayer("Metal2"), "ROUTED")
    encoder.addPoint(block.units(10.0), block.units(5.67))
    encoder.addPoint(block.units(40.0), block.units(5.67))
    encoder.end()
    return block


def main(arguments):
    layouts = {"row_end": row_end, "straps": straps, "vias": vias, "wired": wired}
    if len(arguments) != 2 or arguments[0] not in layouts:
        print(f"usage: openroad -python -exit build.py {{{','.join(layouts)}}} DATABASE", file=sys.stderr)
        return 2
    block = layouts[arguments[0]]()
    odb.write_db(block.database, arguments[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
