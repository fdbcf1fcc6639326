"""Row furniture shared by every cell: rails, ties, well, implants, the centre track and the boundary."""
from dataclasses import dataclass

from ..circuit import Cell
from ..template import RowTemplate


class LayoutError(RuntimeError):
    pass


@dataclass
class Fallback:
    cell: str
    step: str
    reason: str


def technology():
    from c4m.pdk import ihpsg13g2

    return ihpsg13g2


def rect(left, bottom, right, top):
    from pdkmaster.technology import geometry as geo

    return geo.Rect(left=round(left, 3), bottom=round(bottom, 3), right=round(right, 3), top=round(top, 3))


class Canvas:
    """A PDKMaster circuit and its layouter for one cell, with drawing helpers in um."""

    def __init__(self, cell: Cell, width: float, row: RowTemplate):
        from pdkmaster.technology import geometry as geo

        self.cell, self.width, self.row = cell, round(width, 3), row
        self.pdk = technology()
        self.prims = self.pdk.tech.primitives
        self.circuit = self.pdk.cktfab.new_circuit(name=cell.name)
        self.nets = {name: self.circuit.new_net(name=name, external=True) for name in cell.ports}
        boundary = geo.Rect(left=0.0, bottom=0.0, right=self.width, top=row.height)
        self.layouter = self.pdk.layoutfab.new_circuitlayouter(circuit=self.circuit, boundary=boundary)

    def net(self, name):
        if name not in self.nets:
            self.nets[name] = self.circuit.new_net(name=name, external=False)
        return self.nets[name]

    def wire(self, net, layer, left, bottom, right, top, pin=False):
        prim = self.prims[layer]
        params = {"pin": prim.pin} if pin else {}
        self.layouter.add_wire(net=self.net(net), wire=prim, shape=rect(left, bottom, right, top), **params)

    def via(self, net, layer, x, y, **params):
        from pdkmaster.technology import geometry as geo

        self.layouter.add_wire(
            net=self.net(net), wire=self.prims[layer], origin=geo.Point(x=round(x, 3), y=round(y, 3)), **params
        )

    def portless(self, layer, left, bottom, right, top):
        self.layouter.add_portless(prim=self.prims[layer], shape=rect(left, bottom, right, top))

    # Rails, ties, well and implants
    def rails(self):
        row, width = self.row, self.width
        self.wire("VSS", "Metal1", 0.0, row.vss_rail[0], width, row.vss_rail[1], pin=True)
        self.wire("VDD", "Metal1", 0.0, row.vdd_rail[0], width, row.vdd_rail[1], pin=True)
        self.wire("VSS", "Activ", 0.0, row.substrate_tie[0], width, row.substrate_tie[1])
        self.wire("VDD", "Activ", 0.0, row.nwell_tie[0], width, row.nwell_tie[1])
        self.portless("pSD", -0.07, row.substrate_tie_psd[0], width + 0.07, row.substrate_tie_psd[1])
        self.portless("pSD", -0.07, row.pfet_psd[0], width + 0.07, row.pfet_psd[1])
        self.wire("VDD", "NWell", -row.nwell_overhang, row.nwell[0], width + row.nwell_overhang, row.nwell[1])
        active, psd, nwell = self.prims["Activ"], self.prims["pSD"], self.prims["NWell"]
        ties = int((width - row.tie_contact_first) / row.tie_contact_pitch + 1e-9)
        for index in range(ties):
            x = row.tie_contact_first + 0.08 + index * row.tie_contact_pitch
            if x + 0.08 > width - 0.07:
                break
            self.via("VSS", "Cont", x, 0.0, bottom=active, bottom_implant=psd, bottom_implant_enclosure=0.03)
            self.via("VDD", "Cont", x, sum(row.nwell_tie) / 2, bottom=active, bottom_well=nwell,
                     well_net=self.nets["VDD"], bottom_well_enclosure=0.24)

    # Power-clock centre track
    def track(self, net="VA"):
        bottom, top = self.row.track
        self.wire(net, "Metal3", 0.0, bottom, self.width, top, pin=True)

    def export(self):
        """Returns (klayout Layout, top cell, fallbacks)."""
        import klayout.db as kdb
        import pdkmaster.io.klayout as pdkklayout

        layout = kdb.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.cell.name)
        pdkklayout.export2db(
            self.layouter.layout,
            pya_layout=layout,
            pya_cell=top,
            gds_layers=self.pdk.gds_layers,
            textgds_layers=self.pdk.textgds_layers,
            add_pin_label=True,
            merge=True,
        )
        return layout, top, [boundary(layout, top, self.cell.name, self.width, self.row.height)]


def boundary(layout, top, name, width, height) -> Fallback:
    """export2db writes no boundary, so klayout.db adds prBoundary on the kit's 189/4."""
    import klayout.db as kdb

    top.shapes(layout.layer(189, 4)).insert(kdb.DBox(0, 0, width, height))
    return Fallback(name, "boundary", "pdkmaster-io-klayout export2db writes no prBoundary shape")
