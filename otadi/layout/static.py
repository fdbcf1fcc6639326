"""Static cells: c4m-flexcell inverters in the row template, joined and furnished by the shared Canvas."""
from dataclasses import dataclass

from ..circuit import Cell, Device
from ..template import RowTemplate
from .plan import StaticPlan
from .row import Canvas, Fallback, LayoutError

# The narrowest finger that flexcell's ActiveColumnsCell draws at the row height;
# a narrower one has no room for its source/drain contact row.
FINGER_MIN = 0.40

# flexcell puts its transistors' supply contacts under its own rails. Rails of
# 0.72 um put its nFET gates 0.30 um clear of the substrate tie's pSD and its
# pFET gates 0.30 um inside the pFET pSD (pSD.j, pSD.i); the rails themselves
# are left out.
CANVAS_RAIL = 0.72

# Metal1 bridge between facing pin columns of neighbouring inverters
BRIDGE = (1.68, 1.92)
CONTACT_HALF = 0.08
CONTACT_M1 = 0.05

LEFT_OUT_MASKS = ("NWell", "pSD", "nSD")
INPUT, OUTPUT = "i", "nq"

FALLBACKS = (
    ("rails", "flexcell's StdCellCanvas draws its Metal1 rails inside the boundary (y 0 to 0.72 um and 3.06 to "
              "3.78 um), where the kit's straddle the edge, so Canvas draws the template rails and a strap from "
              "each supply contact to them"),
    ("ties", "flexcell draws its tie rows inside the cell under its own rails, which are left out; Canvas draws "
             "the template's substrate and NWell tie strips"),
    ("well", "flexcell's NWell overhangs the boundary by 0.31 um and ends at y 4.09 um, the template's by 0.24 um "
             "at y 4.17 um; Canvas draws the template NWell"),
    ("implants", "flexcell's pSD runs from y -0.075 to 0.585 um over its own tie row and from 1.75 to 3.59 um "
                 "over the pFETs, 0.075 um past the sides, where the template's runs from -0.18 to 0.18 um and from "
                 "1.76 to 3.60 um as the kit's; Canvas draws the template pSD"),
    ("drain contacts", "on a finger narrower than 0.73 um flexcell puts the drain contact beyond the finger, "
                       "clear of its own rails, and its Activ jog comes 0.04 um from the gate poly (Gat.d, 0.07 um); "
                       "Canvas draws the drain contacts inside the fingers and joins them to flexcell's pin column"),
    ("joining", "the flexcell factory makes each inverter a cell of its own and joins no cells in a row; Canvas "
                "places them side by side and bridges facing pin columns on Metal1"),
)


@dataclass
class Inverter:
    nfet: Device
    pfet: Device
    flipped: bool

    @property
    def input(self) -> str:
        return self.nfet.gate

    @property
    def output(self) -> str:
        return self.nfet.drain

    @property
    def left(self) -> str:
        return self.output if self.flipped else self.input

    @property
    def right(self) -> str:
        return self.input if self.flipped else self.output


def inverters(cell: Cell) -> list[Inverter]:
    """The plan's inverters from left to right, checked against the circuit description."""
    plan = cell.plan
    if not isinstance(plan, StaticPlan) or not plan.options:
        raise LayoutError(f"{cell.name}: no static plan with inverters")
    placed, chain = set(), []
    for entry in plan.options:
        if len(entry) != 3:
            raise LayoutError(f"{cell.name}: plan entry {entry} is not (nFET, pFET, flipped)")
        names, flipped = entry[:2], entry[2]
        try:
            nfet, pfet = (cell.device(name) for name in names)
        except KeyError:
            raise LayoutError(f"{cell.name}: plan entry {entry} names a device the circuit does not have") from None
        for device in (nfet, pfet):
            if device.name in placed:
                raise LayoutError(f"{cell.name}: plan places device {device.name} twice")
            placed.add(device.name)
            if device.fingers != 1:
                raise LayoutError(f"{cell.name}: {device.name} has {device.fingers} fingers; an inverter takes one")
            if device.width < FINGER_MIN - 1e-9:
                raise LayoutError(f"{cell.name}: {device.name} is {device.width:g} um wide, "
                                  f"flexcell draws {FINGER_MIN:g} um and wider")
        if (nfet.kind, pfet.kind) != ("nmos", "pmos"):
            raise LayoutError(f"{cell.name}: plan entry {entry} must be an nFET, then a pFET")
        if nfet.length != pfet.length:
            raise LayoutError(f"{cell.name}: {nfet.name} and {pfet.name} differ in length; flexcell draws one per inverter")
        if (nfet.gate, nfet.drain) != (pfet.gate, pfet.drain) or (nfet.source, pfet.source) != ("VSS", "VDD"):
            raise LayoutError(f"{cell.name}: {nfet.name} and {pfet.name} are not one inverter between VSS and VDD")
        chain.append(Inverter(nfet, pfet, bool(flipped)))
    missing = [device.name for device in cell.devices if device.name not in placed]
    if missing:
        raise LayoutError(f"{cell.name}: plan places no inverter for device {missing[0]}")

    # Every net with two pin columns must face itself across one junction
    columns: dict[str, int] = {}
    for inverter in chain:
        for net in (inverter.input, inverter.output):
            columns[net] = columns.get(net, 0) + 1
    bridged = {left.right for left, right in zip(chain, chain[1:]) if left.right == right.left}
    for net, count in columns.items():
        if count > 2 or (count == 2 and net not in bridged):
            raise LayoutError(f"{cell.name}: net {net} has pin columns that do not face each other")
    for pin in (*cell.inputs, *cell.outputs):
        if pin not in columns:
            raise LayoutError(f"{cell.name}: pin {pin} is on no inverter of the plan")
    return chain


def flexcell_inverter(inverter: Inverter, row: RowTemplate):
    """flexcell's own inverter, on a StdCellCanvas set to the row template."""
    from c4m.flexcell import factory
    from pdkmaster.design import library

    from .row import technology

    pdk = technology()
    prims = pdk.tech.primitives
    canvas = factory.StdCellCanvas(
        tech=pdk.tech,
        nmos=prims["sg13g2_lv_nmos"], nmos_min_w=inverter.nfet.width,
        pmos=prims["sg13g2_lv_pmos"], pmos_min_w=inverter.pfet.width,
        l=inverter.nfet.length,
        cell_height=row.height, cell_horplacement_grid=row.site_width,
        m1_vssrail_width=CANVAS_RAIL, m1_vddrail_width=CANVAS_RAIL,
        well_edge_height=row.nwell[0],
    )
    lib = library.RoutingGaugeLibrary(name=f"flexcell_{inverter.nfet.name}", tech=pdk.tech,
                                      routinggauge=canvas.routinggauge)
    cells = factory.StdCellFactory(lib=lib, cktfab=pdk.cktfab, layoutfab=pdk.layoutfab, canvas=canvas)
    try:
        return cells.inv(drive=0)
    except ValueError as error:
        raise LayoutError(f"flexcell cannot draw inverter {inverter.nfet.name}/{inverter.pfet.name}: {error}") from None


def _pieces(layout):
    for sublayout in layout._sublayouts:
        net = getattr(sublayout, "net", None)
        for maskshape in sublayout.polygons:
            for piece in maskshape.shape.pointsshapes:
                yield (None if net is None else net.name), maskshape.mask, piece


def _transfer(canvas: Canvas, inverter: Inverter, drawn, x: float) -> None:
    """Copies flexcell's devices and their wiring into the canvas at x, less the steps that Canvas draws."""
    from pdkmaster.technology import geometry as geo

    width, cell = drawn.width, canvas.cell
    ties = {(mask.name, piece) for lay in (drawn.vsstap_lay, drawn.vddtap_lay) for _, mask, piece in _pieces(lay)}
    nets = {"vss": "VSS", "vdd": "VDD", INPUT: inverter.input, OUTPUT: inverter.output}
    pieces = []
    for net, mask, piece in _pieces(drawn.layout):
        if mask.name in LEFT_OUT_MASKS or (mask.name, piece) in ties:
            continue
        if net not in nets:
            raise LayoutError(f"{cell.name}: flexcell inverter has {mask.name} on an unexpected net {net}")
        bounds = piece.bounds
        if net in ("vss", "vdd") and mask.name in ("Metal1", "Metal1.pin") and bounds.left <= 0 and bounds.right >= width:
            continue
        pieces.append((net, mask, piece))

    def span(net):
        found = [piece.bounds for name, mask, piece in pieces if name == net and mask.name == "Activ"]
        if not found:
            raise LayoutError(f"{cell.name}: flexcell inverter has no source on {net}")
        return min(b.bottom for b in found), max(b.top for b in found)

    def place(mask, piece, net):
        shape = geo.MaskShape(mask=mask, shape=piece)
        if inverter.flipped:
            shape = shape.rotated(rotation=geo.Rotation.MY).moved(dxy=geo.Point(x=width, y=0.0))
        shape = shape.moved(dxy=geo.Point(x=x, y=0.0))
        canvas.layouter.layout.add_shape(shape=shape, net=canvas.net(net))
        return shape.shape.bounds

    def local(value):
        return round(x + (width - value if inverter.flipped else value), 3)

    # Devices, gate, input pad, source contacts and the output pin column
    n_span, p_span = span("vss"), span("vdd")
    column, contact_x = None, None
    for net, mask, piece in pieces:
        bounds = piece.bounds
        if net == OUTPUT and mask.name == "Cont":
            contact_x = (bounds.left + bounds.right) / 2
            continue
        if net == OUTPUT and mask.name == "Activ" and not (
                n_span[0] <= bounds.bottom and bounds.top <= n_span[1]
                or p_span[0] <= bounds.bottom and bounds.top <= p_span[1]):
            continue
        if net == OUTPUT and mask.name in ("Metal1", "Metal1.pin"):
            if mask.name == "Metal1.pin":
                column = bounds
            continue
        if mask.name == "Metal1.pin" and (net in ("vss", "vdd") or nets[net] not in cell.ports):
            continue
        placed = place(mask, piece, nets[net])

        # Straps from the source contacts to the template rails
        if net == "vss" and mask.name == "Metal1":
            canvas.wire("VSS", "Metal1", placed.left, 0.0, placed.right, placed.top)
        elif net == "vdd" and mask.name == "Metal1":
            canvas.wire("VDD", "Metal1", placed.left, placed.bottom, placed.right, canvas.row.height)
    if column is None or contact_x is None:
        raise LayoutError(f"{cell.name}: flexcell inverter has no output column with drain contacts")

    # Drain contacts inside the fingers, and the output column down and up to them
    prims, output = canvas.prims, inverter.output
    n_y, p_y = (n_span[0] + n_span[1]) / 2, (p_span[0] + p_span[1]) / 2
    canvas.via(output, "Cont", local(contact_x), n_y, bottom=prims["Activ"], top_enclosure="tall")
    canvas.via(output, "Cont", local(contact_x), p_y, bottom=prims["Activ"], bottom_implant=prims["pSD"],
               bottom_well=prims["NWell"], well_net=canvas.net("VDD"), top_enclosure="tall")
    left, right = sorted((local(column.left), local(column.right)))
    reach = CONTACT_HALF + CONTACT_M1
    canvas.wire(output, "Metal1", left, n_y - reach, right, p_y + reach)
    if output in cell.ports:
        canvas.wire(output, "Metal1", left, column.bottom, right, column.top, pin=True)


def _pin_column(canvas: Canvas, drawn, net: str, x: float, flipped: bool):
    """x range of an inverter's Metal1 pin column on net i or nq."""
    for name, mask, piece in _pieces(drawn.layout):
        if name == net and mask.name == "Metal1.pin":
            left, right = piece.bounds.left, piece.bounds.right
            if flipped:
                left, right = drawn.width - right, drawn.width - left
            return round(x + left, 3), round(x + right, 3)
    raise LayoutError(f"{canvas.cell.name}: flexcell inverter has no pin column on {net}")


def build(cell: Cell, row: RowTemplate):
    chain = inverters(cell)
    drawn = [flexcell_inverter(inverter, row) for inverter in chain]
    needed = round(sum(inverter_cell.width for inverter_cell in drawn), 3)
    sites = cell.plan.sites
    if row.width(sites) < needed - 1e-9:
        raise LayoutError(f"{cell.name}: the inverters need {row.sites_for(needed)} sites, the plan gives {sites}")

    canvas = Canvas(cell, row.width(sites), row)
    x, columns = 0.0, []
    for inverter, flexcell in zip(chain, drawn):
        _transfer(canvas, inverter, flexcell, x)
        left_net, right_net = (OUTPUT, INPUT) if inverter.flipped else (INPUT, OUTPUT)
        columns.append((_pin_column(canvas, flexcell, left_net, x, inverter.flipped),
                        _pin_column(canvas, flexcell, right_net, x, inverter.flipped)))
        x = round(x + flexcell.width, 3)

    # Metal1 bridges across the junctions whose facing columns share a net
    for index, (left, right) in enumerate(zip(chain, chain[1:])):
        if left.right == right.left:
            start, end = columns[index][1][0], columns[index + 1][0][1]
            canvas.wire(left.right, "Metal1", start, BRIDGE[0], end, BRIDGE[1])

    canvas.rails()
    layout, top, fallbacks = canvas.export()
    return layout, top, [Fallback(cell.name, step, reason) for step, reason in FALLBACKS] + fallbacks
