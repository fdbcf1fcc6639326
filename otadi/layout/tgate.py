"""T-gate cells (amplifiers and dual-rail gates) from their circuit description and a TGatePlan."""
import itertools
from dataclasses import dataclass, field

from ..circuit import Cell, Device
from ..template import KitError, RowTemplate
from .plan import TGatePlan, Unit
from .row import Canvas, LayoutError

PITCH = 0.51
MARGIN = 0.35
CHANNEL_EDGE = 0.39
GATE_PIN_PITCH = 0.48

# Vertical plan of a row, in um. Fingers up to 0.65 um and 1.00 um keep the
# first plan, with 0.30 um gate bars. Taller nFETs grow down to 0.30 um above
# the tie's pSD (pSD.j) and taller pFETs up to 0.30 um below the row's pSD edge
# (pSD.i), and the bar between the diffusion and the tie thins to fit.
N_ACTIVE_BOTTOM = 0.79
N_ACTIVE_TOP = 1.44
N_ACTIVE_LOWEST = 0.48
P_ACTIVE_BOTTOM = 2.06
P_ACTIVE_HIGHEST = 3.30
BAR = 0.30
POLY_WIDTH = 0.13
POLY_TO_ACTIVE = 0.07
N_BAR_LOWEST = 0.22
P_BAR_HIGHEST = 3.56
N_WIDEST = round(N_ACTIVE_TOP - N_ACTIVE_LOWEST, 3)
P_WIDEST = round(P_ACTIVE_HIGHEST - P_ACTIVE_BOTTOM, 3)
GATE_CONTACT_N = 0.57
GATE_CONTACT_P = 3.28
CONTACT_PAD = 0.15
# A finger narrower than this cannot hold its 0.16 um contact with 0.07 um of
# Activ on each side in a straight diffusion.
CONTACT_FINGER = 0.30
STRAP = 0.21
PIN_HEAD = 0.26
M1_SPACE = 0.18
VSS_STRAP = 0.16
GATE_HALF = 0.065
RUN_UP_STEP = 0.04

# Metal2 tracks, in the order they are tried. Each clears the VA via stack at
# the centre line and the rails' Metal1 where a strap reaches up or down to it.
TRACKS = (0.97, 2.40, 1.38, 2.81, 0.56, 3.22)
TRACK_WIDTH = 0.20
VA_PAD = 0.19
MERGE_PADS = 0.6
TRACK_SPACE = 0.21
VIA_REACH = 0.145
FIXED_NETS = ("VA", "VSS", "VDD")


@dataclass(frozen=True)
class Levels:
    """Diffusion centres and gate bars of a cell, in um."""

    n_centre: float
    p_centre: float
    n_bar: tuple[float, float]
    p_bar: tuple[float, float]


def levels(n_widest: float, p_widest: float) -> Levels:
    n_bottom = min(N_ACTIVE_BOTTOM, round(N_ACTIVE_TOP - n_widest, 3))
    n_bar_top = round(min(n_bottom - POLY_TO_ACTIVE, GATE_CONTACT_N + CONTACT_PAD), 3)
    n_bar = (round(max(n_bar_top - BAR, N_BAR_LOWEST), 3), n_bar_top)
    p_top = round(P_ACTIVE_BOTTOM + p_widest, 3)
    p_bar_bottom = round(max(p_top + POLY_TO_ACTIVE, GATE_CONTACT_P - CONTACT_PAD), 3)
    p_bar = (p_bar_bottom, round(min(p_bar_bottom + BAR, P_BAR_HIGHEST), 3))
    return Levels(round(n_bottom + n_widest / 2, 3), round(P_ACTIVE_BOTTOM + p_widest / 2, 3), n_bar, p_bar)


def _check_width(cell: Cell, device: Device, widest: float, minimum: dict) -> None:
    kit = minimum[device.kind]
    if device.width < kit - 1e-9:
        raise LayoutError(f"{cell.name}: {device.name} has {device.width:g} um fingers, below the kit's minimum of "
                          f"{kit:g} um for {device.model}")
    if device.width < CONTACT_FINGER - 1e-9:
        raise LayoutError(f"{cell.name}: {device.name} has {device.width:g} um fingers, narrower than the "
                          f"{CONTACT_FINGER:g} um that a contact in a straight diffusion needs")
    if device.width > widest + 1e-9:
        raise LayoutError(f"{cell.name}: {device.name} has {device.width:g} um fingers, wider than the "
                          f"{widest:g} um the row holds")


@dataclass
class Column:
    x: float
    net: str
    n: tuple[float, float] | None = None
    p: tuple[float, float] | None = None


@dataclass
class Group:
    nfet: Device
    pfet: Device | None
    run_up: bool = False
    start: str = ""

    @property
    def nets(self):
        return (self.nfet.source, self.nfet.drain)

    def columns(self):
        first = self.start
        other = self.nets[1] if first == self.nets[0] else self.nets[0]
        return [first if index % 2 == 0 else other for index in range(self.nfet.fingers + 1)]


@dataclass
class Half:
    bar_n: str
    bar_p: str
    groups: list[Group]
    columns: list[Column] = field(default_factory=list)
    gates: list[tuple[float, Group]] = field(default_factory=list)


def _groups(cell: Cell, names: tuple, bar_n: str, bar_p: str, placed: set, minimum: dict) -> list[Group]:
    groups = []
    for entry in names:
        entry = (entry,) if isinstance(entry, str) else tuple(entry)
        if len(entry) not in (1, 2):
            raise LayoutError(f"{cell.name}: plan group {entry} is neither an nFET nor an (nFET, pFET) pair")
        devices = []
        for name in entry:
            try:
                devices.append(cell.device(name))
            except KeyError:
                raise LayoutError(f"{cell.name}: plan names device {name}, which the circuit does not have") from None
            if name in placed:
                raise LayoutError(f"{cell.name}: plan places device {name} twice")
            placed.add(name)
        nfet, pfet = devices[0], devices[1] if len(devices) == 2 else None
        if nfet.kind != "nmos" or (pfet and pfet.kind != "pmos"):
            raise LayoutError(f"{cell.name}: plan group {entry} must be an nFET, then a pFET")
        _check_width(cell, nfet, N_WIDEST, minimum)
        if pfet:
            _check_width(cell, pfet, P_WIDEST, minimum)
        run_up = False
        if pfet:
            if {pfet.source, pfet.drain} != {nfet.source, nfet.drain} or pfet.fingers != nfet.fingers:
                raise LayoutError(f"{cell.name}: {nfet.name} and {pfet.name} are not one T-gate")
            if nfet.gate != bar_n or pfet.gate != bar_p:
                raise LayoutError(
                    f"{cell.name}: T-gate {nfet.name}/{pfet.name} has gates {nfet.gate}/{pfet.gate}, "
                    f"its half's bars are {bar_n}/{bar_p}"
                )
        elif nfet.gate == bar_p:
            run_up = True
        elif nfet.gate != bar_n:
            raise LayoutError(f"{cell.name}: {nfet.name} has gate {nfet.gate}, on neither bar of its half ({bar_n}, {bar_p})")
        groups.append(Group(nfet, pfet, run_up))
    return groups


def _orient(cell: Cell, groups: list[Group]) -> None:
    """Choose each group's first net so that neighbours share a diffusion column where they can."""
    best, best_shared = None, -1
    for starts in itertools.product(*[group.nets for group in groups]):
        for group, start in zip(groups, starts):
            group.start = start
        lists = [group.columns() for group in groups]
        shared = sum(1 for a, b in zip(lists, lists[1:]) if a[-1] == b[0])
        if shared > best_shared:
            best, best_shared = starts, shared
    for group, start in zip(groups, best):
        group.start = start


def _lay_half(half: Half, first_x: float, n_centre: float, p_centre: float) -> float:
    """Columns and gates of one half from first_x; returns the last column's x."""
    x = first_x - PITCH
    previous = None
    for group in half.groups:
        nets = group.columns()
        shared = previous is not None and previous.columns()[-1] == nets[0]
        if not shared:
            x += PITCH
            half.columns.append(Column(round(x, 3), nets[0]))
        column_start = len(half.columns) - 1
        for net in nets[1:]:
            x += PITCH
            half.columns.append(Column(round(x, 3), net))
        n_span = (round(n_centre - group.nfet.width / 2, 3), round(n_centre + group.nfet.width / 2, 3))
        p_span = None
        if group.pfet:
            p_span = (round(p_centre - group.pfet.width / 2, 3), round(p_centre + group.pfet.width / 2, 3))
        for column in half.columns[column_start:]:
            column.n = (min(column.n[0], n_span[0]), max(column.n[1], n_span[1])) if column.n else n_span
            if p_span:
                column.p = p_span
        for index in range(group.nfet.fingers):
            half.gates.append((round(half.columns[column_start + index].x + PITCH / 2, 3), group))
        previous = group
    return x


def _check_run_ups(cell: Cell, half: Half, outer_first: bool) -> None:
    order = half.groups if outer_first else list(reversed(half.groups))
    seen_other = False
    for group in order:
        if group.run_up and seen_other:
            raise LayoutError(f"{cell.name}: {group.nfet.name} runs its gate up to the pFET bar, so it must be outermost in its half")
        seen_other = seen_other or not group.run_up


def _assign_tracks(cell: Cell, spans: dict[str, tuple[float, float]]) -> dict[str, float]:
    """The plan's fixed tracks first, then the rest greedily along x."""
    fixed = dict(cell.plan.tracks)
    unknown = sorted(set(fixed) - set(spans))
    if unknown:
        raise LayoutError(f"{cell.name}: the plan fixes a track for {unknown[0]}, which has no Metal2 span")
    taken: dict[float, list[tuple[float, float]]] = {track: [] for track in TRACKS}
    for net, track in fixed.items():
        if track not in taken:
            raise LayoutError(f"{cell.name}: the plan puts {net} on y = {track} um, which is not a Metal2 track")
        low, high = spans[net]
        for other_low, other_high in taken[track]:
            if low - VIA_REACH < other_high + VIA_REACH + TRACK_SPACE - 1e-9 and \
                    other_low - VIA_REACH < high + VIA_REACH + TRACK_SPACE - 1e-9:
                raise LayoutError(f"{cell.name}: the plan puts {net} on the track at y = {track} um, which is taken there")
        taken[track].append((low, high))

    ends = {track: max((high + VIA_REACH for _, high in spans_on), default=-1e9) for track, spans_on in taken.items()}
    chosen = dict(fixed)
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        if net in fixed:
            continue
        for track in TRACKS:
            if low - VIA_REACH >= ends[track] + TRACK_SPACE - 1e-9:
                chosen[net] = track
                ends[track] = high + VIA_REACH
                break
        else:
            raise LayoutError(f"{cell.name}: no Metal2 track is free for net {net}; the plan needs another order")
    return chosen


def build(cell: Cell, row: RowTemplate):
    plan = cell.plan
    if not isinstance(plan, TGatePlan) or not plan.units:
        raise LayoutError(f"{cell.name}: no T-gate plan")
    try:
        minimum = {kind: row.minimum(kind) for kind in ("nmos", "pmos")}
    except KitError as error:
        raise LayoutError(f"{cell.name}: {error}") from None

    # Halves and their device groups
    placed: set[str] = set()
    units = []
    for unit in plan.units:
        for pin in (unit.true, unit.complement):
            if pin not in cell.inputs:
                raise LayoutError(f"{cell.name}: plan unit names pin {pin}, which is not an input of the cell")
        left = Half(unit.true, unit.complement, _groups(cell, unit.left, unit.true, unit.complement, placed, minimum))
        right = Half(unit.complement, unit.true, _groups(cell, unit.right, unit.complement, unit.true, placed, minimum))
        _check_run_ups(cell, left, outer_first=True)
        _check_run_ups(cell, right, outer_first=False)
        _orient(cell, left.groups)
        _orient(cell, right.groups)
        units.append((unit, left, right))
    missing = [device.name for device in cell.devices if device.name not in placed]
    if missing:
        raise LayoutError(f"{cell.name}: plan places no group for device {missing[0]}")

    # Columns along x, from a zero origin
    p_widths = [d.width for d in cell.devices if d.kind == "pmos"]
    level = levels(max(d.width for d in cell.devices if d.kind == "nmos"), max(p_widths) if p_widths else 0.0)
    n_centre, p_centre = level.n_centre, level.p_centre
    channels = []
    x = MARGIN - PITCH
    for unit, left, right in units:
        last = _lay_half(left, x + PITCH, n_centre, p_centre)
        gate_a = round(last + CHANNEL_EDGE, 3)
        channel = (gate_a, round(gate_a + GATE_PIN_PITCH, 3), round(gate_a + 2 * GATE_PIN_PITCH, 3))
        channels.append(channel)
        x = _lay_half(right, channel[2] + CHANNEL_EDGE, n_centre, p_centre)
    needed = x + MARGIN

    # The first channel's pins go onto the site grid where that costs no site.
    sites = row.sites_for(needed)
    width = row.width(sites)
    shift = round(-channels[0][0] % row.site_width, 3) % row.site_width
    if needed + shift > width + 1e-9:
        shift = round((width - needed) / 2, 3)
    for _, left, right in units:
        for half in (left, right):
            for column in half.columns:
                column.x = round(column.x + shift, 3)
            half.gates = [(round(gx + shift, 3), group) for gx, group in half.gates]
    channels = [tuple(round(value + shift, 3) for value in channel) for channel in channels]

    canvas = Canvas(cell, width, row)
    _devices(canvas, units, n_centre)
    columns = [column for _, left, right in units for half in (left, right) for column in half.columns]

    # Metal2 tracks for the nets that join columns, and for each channel's jumper
    spans: dict[str, tuple[float, float]] = {}
    for column in columns:
        if column.net in FIXED_NETS:
            continue
        low, high = spans.get(column.net, (column.x, column.x))
        spans[column.net] = (min(low, column.x), max(high, column.x))
    spans = {net: span for net, span in spans.items() if span[1] > span[0]}
    jumpers = {f"{unit.true}@{index}": (channel[0], channel[2]) for index, ((unit, _, _), channel) in enumerate(zip(units, channels))}
    tracks = _assign_tracks(cell, {**spans, **jumpers})
    bars = [(tracks[net], low - VIA_REACH, high + VIA_REACH) for net, (low, high) in {**spans, **jumpers}.items()]

    # Each output's pin is its first T-gate column, or else its first column
    pins = {}
    for net in cell.outputs:
        own = [column for column in columns if column.net == net]
        if not own:
            raise LayoutError(f"{cell.name}: output {net} has no column in the plan")
        pins[net] = next((column for column in own if column.p), own[0])

    # Column straps, VA via stacks and track vias
    track_bottom, track_top = row.track
    straps = []
    for column in columns:
        spans_y = [span for span in (column.n, column.p) if span]
        bottom, top = min(s[0] for s in spans_y), max(s[1] for s in spans_y)
        if column.net == "VSS":
            if column.p:
                raise LayoutError(f"{cell.name}: a T-gate column at x = {column.x} is on VSS")
            canvas.wire("VSS", "Metal1", column.x - VSS_STRAP / 2, 0.0, column.x + VSS_STRAP / 2, top)
            straps.append((column.x - VSS_STRAP / 2, 0.0, column.x + VSS_STRAP / 2, top))
            continue
        if column.net == "VA":
            bottom, top = min(bottom, row.track_centre - VIA_REACH), max(top, row.track_centre + VIA_REACH)
            canvas.via("VA", "Via1", column.x, row.track_centre, bottom_enclosure="tall", top_enclosure="tall")
            canvas.via("VA", "Via2", column.x, row.track_centre, bottom_enclosure="tall", top_enclosure="wide")
        if column.net in tracks:
            y = tracks[column.net]
            bottom, top = min(bottom, y - VIA_REACH), max(top, y + VIA_REACH)
            canvas.via(column.net, "Via1", column.x, y, bottom_enclosure="tall", top_enclosure="wide")
        pin = pins.get(column.net) is column
        canvas.wire(column.net, "Metal1", column.x - STRAP / 2, bottom, column.x + STRAP / 2, top, pin=pin)
        straps.append((column.x - STRAP / 2, bottom, column.x + STRAP / 2, top))
        if pin and plan.heads and _clear(bars, max(TRACKS), column.x):
            head = row.vdd_rail[0] - M1_SPACE
            canvas.wire(column.net, "Metal1", column.x - STRAP / 2, bottom, column.x + STRAP / 2, head, pin=True)
            canvas.wire(column.net, "Metal1", column.x - PIN_HEAD / 2, GATE_CONTACT_P - 0.08, column.x + PIN_HEAD / 2,
                        head, pin=True)
    for net, (low, high) in spans.items():
        y = tracks[net]
        canvas.wire(net, "Metal2", low - VIA_REACH, y - TRACK_WIDTH / 2, high + VIA_REACH, y + TRACK_WIDTH / 2,
                    pin=net in cell.outputs and y in (min(TRACKS), max(TRACKS)))
    canvas.wire("VA", "Metal3", 0.0, track_bottom, width, track_top, pin=True)

    # Metal2 under each VA via stack, square for the minimum area and joined where two are close
    centre = row.track_centre
    va = sorted(column.x for column in columns if column.net == "VA")
    for index, x in enumerate(va):
        right = x + VA_PAD
        if index + 1 < len(va) and va[index + 1] - x < MERGE_PADS:
            right = va[index + 1]
        canvas.wire("VA", "Metal2", x - VA_PAD, centre - VA_PAD, right, centre + VA_PAD)

    # Gate bars, channel contacts, input pins and jumpers
    for index, ((unit, left, right), channel) in enumerate(zip(units, channels)):
        _gates(canvas, left, right, channel, level, tracks[f"{unit.true}@{index}"], bars, straps)

    canvas.rails()
    return canvas.export()


def _devices(canvas: Canvas, units, n_centre: float) -> None:
    """One transistor per finger, laid by PDKMaster in pieces of shared diffusion."""
    from pdkmaster.design.layout import MOSFETInstSpec
    from pdkmaster.technology import geometry as geo

    prims = canvas.prims
    nmos, pmos, cont = prims["sg13g2_lv_nmos"], prims["sg13g2_lv_pmos"], prims["Cont"]
    count = itertools.count()

    def finger(device: Device, left: str, right: str):
        inst = canvas.circuit.instantiate(
            nmos if device.kind == "nmos" else pmos, name=f"{device.name}_{next(count)}", w=device.width, l=device.length
        )
        canvas.net(left).childports += inst.ports["sourcedrain1"]
        canvas.net(right).childports += inst.ports["sourcedrain2"]
        canvas.net(device.gate).childports += inst.ports["gate"]
        canvas.net(device.bulk).childports += inst.ports["bulk"]
        return inst

    def place(insts, first_x, centre):
        specs = [MOSFETInstSpec(inst=inst, contact_left=cont, contact_right=cont) for inst in insts]
        piece = canvas.layouter.transistors_layout(trans_specs=specs)
        canvas.layouter.place(piece, origin=geo.Point(x=round(first_x, 3), y=round(centre, 3)))

    p_centre = None
    for _, left, right in units:
        for half in (left, right):
            pieces_n, pieces_p = [], []
            for gate_x, group in half.gates:
                left_x, right_x = round(gate_x - PITCH / 2, 3), round(gate_x + PITCH / 2, 3)
                nets = {column.x: column.net for column in half.columns}
                pieces_n.append((left_x, right_x, finger(group.nfet, nets[left_x], nets[right_x])))
                if group.pfet:
                    pieces_p.append((left_x, right_x, finger(group.pfet, nets[left_x], nets[right_x])))
                    column = next(c for c in half.columns if c.x == left_x)
                    p_centre = round(sum(column.p) / 2, 3)
            for pieces, centre in ((pieces_n, n_centre), (pieces_p, p_centre)):
                run = []
                for left_x, right_x, inst in pieces:
                    if run and abs(run[-1][1] - left_x) > 1e-6:
                        place([item[2] for item in run], run[0][0], centre)
                        run = []
                    run.append((left_x, right_x, inst))
                if run:
                    place([item[2] for item in run], run[0][0], centre)


def _crowded(straps, left: float, bottom: float, right: float, top: float) -> bool:
    """A column strap comes closer to the box than the Metal1 spacing."""
    for strap_left, strap_bottom, strap_right, strap_top in straps:
        dx = max(strap_left - right, left - strap_right, 0.0)
        dy = max(strap_bottom - top, bottom - strap_top, 0.0)
        if dx * dx + dy * dy < M1_SPACE * M1_SPACE - 1e-6:
            return True
    return False


def _clear(bars, track: float, x: float) -> bool:
    """No Metal2 bar on the track comes within a router's Via1 pad and its spacing of x."""
    reach = PIN_HEAD / 2 + 0.03 + TRACK_SPACE
    return all(not (low - reach < x < high + reach) for y, low, high in bars if y == track)


def _gates(canvas: Canvas, left: Half, right: Half, channel, level: Levels, jumper_y: float, bars, straps) -> None:
    gate_a, gate_an, jumper = channel
    n_centre, n_bar, p_bar = level.n_centre, level.n_bar, level.p_bar

    # Beside a tall diffusion a column strap runs past the channel contacts, which
    # then take their Metal1 upright, and the jumper's contact moves down to keep
    # that Metal1 clear of the VDD rail.
    rail_clear = canvas.row.vdd_rail[0] - M1_SPACE
    half_pad = PIN_HEAD / 2

    def enclosure(x, y):
        return "tall" if _crowded(straps, x - half_pad, y - 0.08, x + half_pad, y + 0.08) else "wide"

    contact_a = enclosure(gate_a, GATE_CONTACT_N)
    contact_jumper = enclosure(jumper, GATE_CONTACT_P)
    jumper_contact = round(rail_clear - half_pad, 3) if contact_jumper == "tall" else GATE_CONTACT_P

    def n_bottom(group):
        return round(n_centre - group.nfet.width / 2, 3)

    def n_top(group):
        return round(n_centre + group.nfet.width / 2, 3)

    def stubs(half: Half, p_edge):
        """Poly from each gate to its bar; returns the x range of each bar's gates."""
        n_gates, p_gates = [], []
        for x, group in half.gates:
            if group.run_up:
                step = 0.0
                if p_edge is not None and abs(x - p_edge) < PITCH / 2 + 0.08:
                    step = RUN_UP_STEP if x > p_edge else -RUN_UP_STEP
                top = n_top(group)
                canvas.wire(half.bar_p, "GatPoly", x - GATE_HALF, top, x + GATE_HALF, top + 0.3)
                canvas.wire(half.bar_p, "GatPoly", x + step - GATE_HALF, top + 0.18, x + step + GATE_HALF, p_bar[1])
                p_gates.append(x + step)
                continue
            canvas.wire(half.bar_n, "GatPoly", x - GATE_HALF, n_bar[0], x + GATE_HALF, n_bottom(group))
            n_gates.append(x)
            if group.pfet:
                column = next(c for c in half.columns if abs(c.x - (x - PITCH / 2)) < 1e-6)
                canvas.wire(half.bar_p, "GatPoly", x - GATE_HALF, column.p[1], x + GATE_HALF, p_bar[1])
                p_gates.append(x)
        return n_gates, p_gates

    def p_edge(half: Half, outer_left: bool):
        xs = [c.x for c in half.columns if c.p]
        if not xs:
            return None
        return min(xs) - 0.15 if outer_left else max(xs) + 0.15

    left_n, left_p = stubs(left, p_edge(left, True))
    right_n, right_p = stubs(right, p_edge(right, False))

    # Bars: the left half's nFET bar and the right half's pFET bar are the true input
    if left_n:
        canvas.wire(left.bar_n, "GatPoly", min(left_n) - GATE_HALF, n_bar[0], gate_a + CONTACT_PAD, n_bar[1])
    if left_p:
        canvas.wire(left.bar_p, "GatPoly", min(left_p) - GATE_HALF, p_bar[0], gate_an + CONTACT_PAD, p_bar[1])
    if right_n:
        canvas.wire(right.bar_n, "GatPoly", gate_an - CONTACT_PAD, n_bar[0], max(right_n) + GATE_HALF, n_bar[1])
    if right_p:
        canvas.wire(right.bar_p, "GatPoly", jumper - CONTACT_PAD, p_bar[0], max(right_p) + GATE_HALF, p_bar[1])

    # Where a bar is thinner than a contact needs, the channel widens it into a pad.
    for net, x, y, bar in ((left.bar_n, gate_a, GATE_CONTACT_N, n_bar), (left.bar_p, gate_an, GATE_CONTACT_N, n_bar),
                           (left.bar_p, gate_an, GATE_CONTACT_P, p_bar), (left.bar_n, jumper, jumper_contact, p_bar)):
        low, high = min(bar[0], y - CONTACT_PAD), max(bar[1], y + CONTACT_PAD)
        if (low, high) != tuple(bar):
            canvas.wire(net, "GatPoly", x - CONTACT_PAD, low, x + CONTACT_PAD, high)

    # Channel contacts and pins
    true, complement = left.bar_n, left.bar_p
    poly = canvas.prims["GatPoly"]
    canvas.via(true, "Cont", gate_a, GATE_CONTACT_N, bottom=poly, top_enclosure=contact_a)
    canvas.via(complement, "Cont", gate_an, GATE_CONTACT_N, bottom=poly, top_enclosure="wide")
    canvas.via(complement, "Cont", gate_an, GATE_CONTACT_P, bottom=poly, top_enclosure="wide")
    canvas.via(true, "Cont", jumper, jumper_contact, bottom=poly, top_enclosure=contact_jumper)
    half = STRAP / 2
    pin_top = max(GATE_CONTACT_N + 0.08, jumper_y + VIA_REACH)
    canvas.wire(true, "Metal1", gate_a - half, min(GATE_CONTACT_N - 0.08, jumper_y - VIA_REACH), gate_a + half, pin_top, pin=True)
    canvas.wire(complement, "Metal1", gate_an - half, GATE_CONTACT_N - 0.08, gate_an + half, GATE_CONTACT_P + 0.08, pin=True)

    # Pin feet and heads reach 0.18 um from the rails where no bar holds the outer
    # track. A router's Via1 there keeps 0.21 um of Metal2 from the tracks at y = 0.97 um and 2.81 um.
    bottom, top = canvas.row.vss_rail[1] + M1_SPACE, canvas.row.vdd_rail[0] - M1_SPACE
    low_track, high_track = min(TRACKS), max(TRACKS)
    for net, x in ((true, gate_a), (complement, gate_an)):
        if _clear(bars, low_track, x):
            foot = half if _crowded(straps, x - half_pad, bottom, x + half_pad, GATE_CONTACT_N + 0.08) else half_pad
            canvas.wire(net, "Metal1", x - foot, bottom, x + foot, GATE_CONTACT_N + 0.08, pin=True)
    heads = ((true, gate_a), (complement, gate_an)) if canvas.cell.plan.heads else ((complement, gate_an),)
    for net, x in heads:
        if _clear(bars, high_track, x):
            head = half if _crowded(straps, x - half_pad, GATE_CONTACT_P - 0.08, x + half_pad, top) else half_pad
            canvas.wire(net, "Metal1", x - half, GATE_CONTACT_N, x + half, top, pin=True)
            canvas.wire(net, "Metal1", x - head, GATE_CONTACT_P - 0.08, x + head, top, pin=True)
    jumper_bottom = min(jumper_contact - 0.08, jumper_y - VIA_REACH)
    canvas.wire(true, "Metal1", jumper - half, jumper_bottom, jumper + half, max(jumper_contact + 0.08, jumper_y + VIA_REACH))
    canvas.via(true, "Via1", gate_a, jumper_y, bottom_enclosure="tall", top_enclosure="wide")
    canvas.via(true, "Via1", jumper, jumper_y, bottom_enclosure="tall", top_enclosure="wide")
    # A jumper on an outer track is part of the true pin, which the router reaches in Metal2 from outside.
    canvas.wire(true, "Metal2", gate_a - VIA_REACH, jumper_y - TRACK_WIDTH / 2, jumper + VIA_REACH,
                jumper_y + TRACK_WIDTH / 2, pin=jumper_y in (min(TRACKS), max(TRACKS)))
