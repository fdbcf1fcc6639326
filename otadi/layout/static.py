"""Static cells: inverters in diffusion strings, drawn by PDKMaster in the row template."""
from dataclasses import dataclass, field

from ..circuit import Cell, Device
from ..template import KitError, RowTemplate
from .plan import StaticPlan
from .row import Canvas, Fallback, LayoutError

# Along x, in um
PAD = 0.30
CONTACT_GATE = 0.11
# A pad taller than its finger jogs. The kit's transistor PCell then keeps the
# contact Cnt.c + Gat.d = 0.14 um from the gate, so that the jog clears the
# gate by Gat.d; at Cnt.f's 0.11 um it would come 0.04 um from it.
JOG_GATE = 0.14
ACTIVE_SPACE = 0.21
EDGE = 0.15

# Along y, in um. The nFET channel starts 0.31 um above the substrate tie's pSD
# (pSD.j) and the pFET channel ends 0.31 um inside the pFET pSD (pSD.i).
N_BOTTOM = 0.49
P_TOP = 3.29
N_WIDEST = 0.74
P_WIDEST = 1.20
GATE_Y = 1.75
POLY_HALF = 0.15

# Metal1 and contacts
COLUMN = 0.21
CONTACT_HALF = 0.08
CONTACT_PITCH = 0.34
CONTACT_ACTIVE = 0.07
METAL_END = 0.05
METAL_SPACE = 0.18
BRIDGE_HALF = 0.13

KINDS = {"nmos": "nFET", "pmos": "pFET"}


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
    def length(self) -> float:
        return self.nfet.length


@dataclass
class Pad:
    """A source or drain column: one Activ pad in each row, its left edge at x."""

    net: str | None
    n_height: float = 0.0
    p_height: float = 0.0
    x: float = 0.0

    @property
    def supply(self) -> bool:
        return self.net is None

    @property
    def centre(self) -> float:
        return round(self.x + PAD / 2, 3)


@dataclass
class Gate:
    inverter: Inverter
    left: Pad
    right: Pad
    x: float = 0.0

    @property
    def supply(self) -> Pad:
        return self.right if self.inverter.flipped else self.left


@dataclass
class Arrangement:
    """Pads and gates along x from a zero origin, and the width they need."""

    chain: list[Inverter]
    pads: list[Pad] = field(default_factory=list)
    gates: list[Gate] = field(default_factory=list)
    width: float = 0.0


def inverters(cell: Cell, row: RowTemplate) -> list[Inverter]:
    """The plan's inverters from left to right, checked against the circuit description and the kit."""
    plan = cell.plan
    if not isinstance(plan, StaticPlan) or not plan.options:
        raise LayoutError(f"{cell.name}: no static plan with inverters")
    try:
        minimum = {(kind, dimension): row.minimum(kind, dimension) for kind in KINDS for dimension in "WL"}
    except KitError as error:
        raise LayoutError(f"{cell.name}: {error}") from None
    placed, chain = set(), []
    for entry in plan.options:
        if len(entry) != 3:
            raise LayoutError(f"{cell.name}: plan entry {entry} is not (nFET, pFET, flipped)")
        names, flipped = entry[:2], entry[2]
        try:
            nfet, pfet = (cell.device(name) for name in names)
        except KeyError:
            raise LayoutError(f"{cell.name}: plan entry {entry} names a device the circuit does not have") from None
        if (nfet.kind, pfet.kind) != ("nmos", "pmos"):
            raise LayoutError(f"{cell.name}: plan entry {entry} must be an nFET, then a pFET")
        for device, widest in ((nfet, N_WIDEST), (pfet, P_WIDEST)):
            if device.name in placed:
                raise LayoutError(f"{cell.name}: plan places device {device.name} twice")
            placed.add(device.name)
            if device.fingers != 1:
                raise LayoutError(f"{cell.name}: {device.name} has {device.fingers} fingers; an inverter takes one")
            least = minimum[(device.kind, "W")]
            if device.width < least - 1e-9:
                raise LayoutError(f"{cell.name}: {device.name} is {device.width:g} um wide, "
                                  f"below the kit's minimum of {least:g} um")
            if device.width > widest + 1e-9:
                raise LayoutError(f"{cell.name}: {device.name} is {device.width:g} um wide, "
                                  f"the {KINDS[device.kind]} row holds {widest:g} um")
            least = minimum[(device.kind, "L")]
            if device.length < least - 1e-9:
                raise LayoutError(f"{cell.name}: {device.name} is {device.length:g} um long, "
                                  f"below the kit's minimum of {least:g} um")
        if nfet.length != pfet.length:
            raise LayoutError(f"{cell.name}: {nfet.name} and {pfet.name} differ in length; an inverter has one gate")
        if (nfet.gate, nfet.drain) != (pfet.gate, pfet.drain) or (nfet.source, pfet.source) != ("VSS", "VDD"):
            raise LayoutError(f"{cell.name}: {nfet.name} and {pfet.name} are not one inverter between VSS and VDD")
        chain.append(Inverter(nfet, pfet, bool(flipped)))
    missing = [device.name for device in cell.devices if device.name not in placed]
    if missing:
        raise LayoutError(f"{cell.name}: plan places no inverter for device {missing[0]}")
    inputs = {inverter.input for inverter in chain}
    outputs = {inverter.output for inverter in chain}
    for pin in cell.inputs:
        if pin not in inputs:
            raise LayoutError(f"{cell.name}: pin {pin} is on no inverter of the plan")
    for pin in cell.outputs:
        if pin not in outputs:
            raise LayoutError(f"{cell.name}: pin {pin} is on no inverter of the plan")
    stray = sorted(inputs - outputs - set(cell.inputs))
    if stray:
        raise LayoutError(f"{cell.name}: gate net {stray[0]} is neither an input pin nor an inverter's output")
    return chain


def arrange(cell: Cell, row: RowTemplate) -> Arrangement:
    """Pads and gates of the plan along x; two neighbours share a supply pad where their sources face."""
    found = Arrangement(inverters(cell, row))
    previous = None
    for inverter in found.chain:
        shared = previous is not None and previous.flipped and not inverter.flipped
        supply = found.pads[-1] if shared else Pad(None)
        drain = Pad(inverter.output)
        left, right = (drain, supply) if inverter.flipped else (supply, drain)
        if not shared:
            found.pads.append(left)
        found.pads.append(right)
        found.gates.append(Gate(inverter, left, right))
        previous = inverter
    for gate in found.gates:
        for pad in (gate.left, gate.right):
            pad.n_height = max(pad.n_height, PAD, gate.inverter.nfet.width)
            pad.p_height = max(pad.p_height, PAD, gate.inverter.pfet.width)

    # Positions, left to right
    x = EDGE
    for index, pad in enumerate(found.pads):
        gate = next((gate for gate in found.gates if gate.right is pad), None)
        if gate is not None:
            x = round(x + _space(gate, gate.left), 3)
            gate.x = x
            x = round(x + gate.inverter.length + _space(gate, pad), 3)
        elif index:
            x = round(x + ACTIVE_SPACE, 3)
        pad.x = x
        x = round(x + PAD, 3)
    found.width = round(x + EDGE, 3)
    return found


def _space(gate: Gate, pad: Pad) -> float:
    """Pad edge to gate: wider where the pad is taller than the finger in either row."""
    jogs = pad.n_height > gate.inverter.nfet.width + 1e-9 or pad.p_height > gate.inverter.pfet.width + 1e-9
    return round((JOG_GATE if jogs else CONTACT_GATE) - CONTACT_ACTIVE, 3)


def sites(cell: Cell, row: RowTemplate) -> int:
    """Sites that the plan's inverters need."""
    return row.sites_for(arrange(cell, row).width)


def _contacts(height: float) -> int:
    return max(1, int((height - 2 * CONTACT_ACTIVE + CONTACT_PITCH - 2 * CONTACT_HALF) / CONTACT_PITCH + 1e-9))


def fallbacks(cell: Cell, found: Arrangement) -> list[Fallback]:
    narrow = [device for inverter in found.chain for device in (inverter.nfet, inverter.pfet)
              if device.width < FLEXCELL_FINGER - 1e-9]
    devices = ("c4m-flexcell's inverter gives each inverter a supply column of its own (it makes each a cell), so "
               "PDKMaster's MOSFET layout draws the gates and channels in diffusion strings where two inverters "
               "share one supply column")
    if narrow:
        devices = (f"c4m-flexcell's inverter draws no finger narrower than {FLEXCELL_FINGER:g} um in the row "
                   f"(it stops with 'Not enough height for fitting one row'), and {narrow[0].name} is "
                   f"{narrow[0].width:g} um wide; " + devices.replace("c4m-flexcell's inverter gives", "it also gives"))
    rows = [
        ("devices", devices),
        ("contacts", "PDKMaster's transistor string keeps every contact 0.11 um from the gate (Cnt.f), where the "
                     "Activ widened to 0.30 um around the contact of a narrower finger comes 0.04 um from the gate "
                     "(Gat.d, 0.07 um); Canvas draws each source and drain pad and keeps it 0.14 um from a narrower "
                     "finger's gate, as the kit's transistor PCell does"),
        ("gates", "flexcell puts one input contact on each inverter's gate; Canvas joins two gates of one net with a "
                  "poly bar under a single contact over their shared supply column, and puts every other gate's "
                  "contact over its own supply column"),
        ("joining", "flexcell joins no inverters in a row; Canvas bridges an inverter's drain column to the gate "
                    "contact that it drives on Metal1"),
    ]
    return [Fallback(cell.name, step, reason) for step, reason in rows + list(CANVAS)]


# The narrowest finger that c4m-flexcell's inverter draws at the row height,
# and the row furniture of flexcell's StdCellCanvas that the shared Canvas
# draws in its place for every static cell.
FLEXCELL_FINGER = 0.40
CANVAS = (
    ("rails", "flexcell's StdCellCanvas draws its Metal1 rails inside the boundary (y 0 to 0.72 um and 3.06 to "
              "3.78 um), where the kit's straddle the edge, so Canvas draws the template rails and a strap from "
              "each supply contact to them"),
    ("ties", "flexcell draws its tie rows inside the cell under its own rails; Canvas draws the template's "
             "substrate and NWell tie strips"),
    ("well", "flexcell's NWell overhangs the boundary by 0.31 um and ends at y 4.09 um, the template's by 0.24 um "
             "at y 4.17 um; Canvas draws the template NWell"),
    ("implants", "flexcell's pSD runs from y -0.075 to 0.585 um over its own tie row and from 1.75 to 3.59 um "
                 "over the pFETs, 0.075 um past the sides, where the template's runs from -0.18 to 0.18 um and from "
                 "1.76 to 3.60 um as the kit's; Canvas draws the template pSD"),
)


def build(cell: Cell, row: RowTemplate):
    found = arrange(cell, row)
    width = row.width(cell.plan.sites)
    if width < found.width - 1e-9:
        raise LayoutError(f"{cell.name}: the inverters need {row.sites_for(found.width)} sites, "
                          f"the plan gives {cell.plan.sites}")
    shift = round(int((width - found.width) / 2 / 0.01 + 1e-9) * 0.01, 3)
    for item in (*found.pads, *found.gates):
        item.x = round(item.x + shift, 3)

    n_widest = max(inverter.nfet.width for inverter in found.chain)
    p_widest = max(inverter.pfet.width for inverter in found.chain)
    n_centre = round(N_BOTTOM + n_widest / 2, 3)
    p_centre = round(P_TOP - p_widest / 2, 3)
    canvas = Canvas(cell, width, row)
    _transistors(canvas, found, n_centre, p_centre)
    columns = _pads(canvas, found, n_centre, p_centre)
    _gates(canvas, found, columns)
    canvas.rails()
    layout, top, exported = canvas.export()
    return layout, top, fallbacks(cell, found) + exported


def _transistors(canvas: Canvas, found: Arrangement, n_centre: float, p_centre: float) -> None:
    """Each finger from PDKMaster's MOSFET layout, and the gate poly between the rows."""
    from pdkmaster.technology import geometry as geo

    prims = canvas.prims
    for gate in found.gates:
        inverter, length = gate.inverter, gate.inverter.length
        middle = round(gate.x + length / 2, 3)
        for device, centre, supply in ((inverter.nfet, n_centre, "VSS"), (inverter.pfet, p_centre, "VDD")):
            prim = prims["sg13g2_lv_nmos" if device.kind == "nmos" else "sg13g2_lv_pmos"]
            inst = canvas.circuit.instantiate(prim, name=device.name, w=device.width, l=length)
            left = supply if gate.left.supply else gate.left.net
            right = supply if gate.right.supply else gate.right.net
            canvas.net(left).childports += inst.ports["sourcedrain1"]
            canvas.net(right).childports += inst.ports["sourcedrain2"]
            canvas.net(device.gate).childports += inst.ports["gate"]
            canvas.net(device.bulk).childports += inst.ports["bulk"]
            canvas.layouter.place(inst, origin=geo.Point(x=middle, y=centre))
        canvas.wire(inverter.input, "GatPoly", gate.x, n_centre, gate.x + length, p_centre)


def _pads(canvas: Canvas, found: Arrangement, n_centre: float, p_centre: float) -> dict:
    """Source and drain pads with their contacts, supply straps and drain columns.

    Returns the x range of Metal1 that each column holds between the rows, by pad."""
    prims = canvas.prims
    active, psd, nwell = prims["Activ"], prims["pSD"], prims["NWell"]
    half = COLUMN / 2
    columns = {}
    for pad in found.pads:
        x = pad.centre
        spans = []
        for height, centre, supply in ((pad.n_height, n_centre, "VSS"), (pad.p_height, p_centre, "VDD")):
            net = supply if pad.supply else pad.net
            canvas.wire(net, "Activ", pad.x, centre - height / 2, pad.x + PAD, centre + height / 2)
            count = _contacts(height)
            first = centre - (count - 1) * CONTACT_PITCH / 2
            params = {"bottom": active, "top_enclosure": "tall"}
            if supply == "VDD":
                params.update(bottom_implant=psd, bottom_well=nwell, well_net=canvas.net("VDD"))
            for index in range(count):
                canvas.via(net, "Cont", x, first + index * CONTACT_PITCH, **params)
            spans.append((round(first - CONTACT_HALF - METAL_END, 3),
                          round(first + (count - 1) * CONTACT_PITCH + CONTACT_HALF + METAL_END, 3)))
        (n_bottom, n_top), (p_bottom, p_top) = spans
        if pad.supply:
            canvas.wire("VSS", "Metal1", x - half, 0.0, x + half, n_top)
            canvas.wire("VDD", "Metal1", x - half, p_bottom, x + half, canvas.row.height)
            columns[id(pad)] = (n_top + METAL_SPACE, p_bottom - METAL_SPACE)
        else:
            pin = pad.net in canvas.cell.ports
            canvas.wire(pad.net, "Metal1", x - half, n_bottom, x + half, p_top, pin=pin)
    return columns


def _gates(canvas: Canvas, found: Arrangement, columns: dict) -> None:
    """One contact for each gate net over a supply column, its pin or its Metal1 bridge from a drain column."""
    cell, half = canvas.cell, COLUMN / 2
    contacts: dict[str, tuple[Pad, list[Gate]]] = {}
    for gate in found.gates:
        net, supply = gate.inverter.input, gate.supply
        if net in contacts and contacts[net][0] is not supply:
            raise LayoutError(f"{cell.name}: the gates on {net} do not share a supply column, so they need "
                              f"two contacts")
        for other, (pad, _) in contacts.items():
            if pad is supply and other != net:
                raise LayoutError(f"{cell.name}: gates on {other} and {net} share a supply column, "
                                  f"which holds one contact")
        contacts.setdefault(net, (supply, []))[1].append(gate)

    occupied = [pad.centre for pad in found.pads if not pad.supply] + [pad.centre for pad, _ in contacts.values()]
    drains = {pad.net: pad for pad in found.pads if not pad.supply}
    poly = canvas.prims["GatPoly"]
    for net, (pad, gates) in contacts.items():
        x = pad.centre
        left = min([gate.x for gate in gates] + [x - POLY_HALF])
        right = max([gate.x + gate.inverter.length for gate in gates] + [x + POLY_HALF])
        canvas.wire(net, "GatPoly", left, GATE_Y - POLY_HALF, right, GATE_Y + POLY_HALF)
        canvas.via(net, "Cont", x, GATE_Y, bottom=poly, top_enclosure="tall")
        if net in cell.inputs:
            bottom, top = columns[id(pad)]
            if bottom > GATE_Y - BRIDGE_HALF or top < GATE_Y + BRIDGE_HALF:
                raise LayoutError(f"{cell.name}: no room for the pin of {net} between the supply straps")
            canvas.wire(net, "Metal1", x - half, bottom, x + half, top, pin=True)
            continue
        source = drains[net].centre
        low, high = sorted((source, x))
        if any(low + 1e-9 < other < high - 1e-9 for other in occupied):
            raise LayoutError(f"{cell.name}: net {net} cannot reach its gate contact on Metal1 past another column")
        far = x + BRIDGE_HALF if x > source else x - BRIDGE_HALF
        canvas.wire(net, "Metal1", min(source - half, far), GATE_Y - BRIDGE_HALF, max(source + half, far),
                    GATE_Y + BRIDGE_HALF)
