"""Checks of the routed block's final database: ports, inserted cells, power-clock wiring, VA current and port loads."""

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells, network
from ..study import strip
from ..cells.vatap import array as vatap_array
from ..template import template
from . import database

STRIP_LAYER = "Metal3"
STRAP_LAYER = "Metal4"
VIA_LAYER = "Via3"
TAP = "vatap"
POWER = ("POWER", "GROUND")
DRIVING = ("OUTPUT", "INOUT")

# Strip and strap at 2 mA per um, each Via3 at 0.4 mA, RMS (architecture, section Row template)
STRIP_WIDTH = template().track_width
PER_UM = strip.PIECE_LIMIT / STRIP_WIDTH
VIA_LIMIT = strip.VIA_LIMIT

# Half a database unit
EPSILON = 0.0005


class FinalError(Exception):
    pass


@dataclass
class Result:
    faults: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.faults


@dataclass(frozen=True)
class Setting:
    """The strip bench's RMS current per cell in A, its network values and the vatap's cuts."""

    rms: dict
    sheet: float
    vatap_ohm: float
    feed_ohm: float
    via3: int
    kit: network.Kit
    array: network.Array


def setting(figures):
    """The setting from what `make strip` writes to build/strip/strip.json."""
    def value(entry, key, where, least=0.0, inclusive=True):
        if not isinstance(entry, dict) or key not in entry:
            raise FinalError(f"strip figures: {where} has no {key}")
        try:
            return network.number(f"strip figures: {where} {key}", entry[key], least, inclusive)
        except network.NetworkError as error:
            raise FinalError(str(error)) from None

    if not isinstance(figures, dict):
        raise FinalError("strip figures: not a JSON object")
    if figures.get("passed") is not True:
        raise FinalError("strip figures: the strip run did not pass")
    if figures.get("corner") != strip.STRIP_CORNER:
        raise FinalError(f"strip figures: corner {figures.get('corner')!r}, the strip rule takes {strip.STRIP_CORNER}")
    measured = figures.get("strip")
    if not isinstance(measured, dict) or not measured:
        raise FinalError("strip figures: no cell was measured")
    rms = {}
    for name, shapes in measured.items():
        if not isinstance(shapes, dict) or not shapes:
            raise FinalError(f"strip figures: {name} has no waveform")
        rms[name] = max(value(entry, "rms_mA", f"{name} {waveform}", inclusive=False)
                        for waveform, entry in shapes.items()) * 1e-3
    rule = figures.get("rule")
    try:
        values = network.kit()
        via3 = cells.cell(TAP).plan.via3
    except (network.NetworkError, ValueError) as error:
        raise FinalError(f"vatap cuts: {error}") from None
    return Setting(rms=rms, sheet=value(rule, "sheet_ohm", "rule", inclusive=False),
                   vatap_ohm=value(rule, "vatap_ohm", "rule"), feed_ohm=value(rule, "feed_ohm", "rule"),
                   via3=via3, kit=values, array=vatap_array())


def read_setting(figures):
    """The setting from the strip figures file, which main checks before the flow starts."""
    try:
        loaded = json.loads(Path(figures).read_text())
    except OSError as error:
        raise FinalError(f"{figures}: {error.strerror}; run make strip") from None
    except ValueError as error:
        raise FinalError(f"{figures}: not JSON ({error})") from None
    return setting(loaded)


# Geometry

def width(box):
    return min(box[2] - box[0], box[3] - box[1])


def inside(inner, outer):
    return all(outer[index] <= inner[index] + EPSILON for index in (0, 1)) \
        and all(inner[index] <= outer[index] + EPSILON for index in (2, 3))


def touches(first, second):
    """Overlapping or sharing an edge, not a corner alone."""
    across = min(first[2], second[2]) - max(first[0], second[0])
    along = min(first[3], second[3]) - max(first[1], second[1])
    return (across > EPSILON and along > -EPSILON) or (across > -EPSILON and along > EPSILON)


def contains(box, x, y):
    return box[0] - EPSILON <= x <= box[2] + EPSILON and box[1] - EPSILON <= y <= box[3] + EPSILON


def merged(spans):
    """Overlapping or abutting intervals joined, in order."""
    joined = []
    for low, high in sorted(spans):
        if joined and low <= joined[-1][1] + EPSILON:
            joined[-1][1] = max(joined[-1][1], high)
        else:
            joined.append([low, high])
    return joined


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def ma(value):
    return f"{value * 1e3:.4f}"


# The block as the checks see it

@dataclass(frozen=True)
class Row:
    name: str
    box: tuple

    @property
    def centre(self):
        return (self.box[1] + self.box[3]) / 2


class Block:
    def __init__(self, dump):
        self.dump = database.validate(dump)
        self.masters = dump["masters"]
        self.instances = {entry["name"]: entry for entry in dump["instances"]}
        self.nets = {entry["name"]: entry for entry in dump["nets"]}
        self.rows = sorted((Row(row["name"], tuple(row["box"])) for row in dump["rows"]),
                           key=lambda row: (row.box[1], row.box[0]))
        self.descriptions = {}
        for name in self.masters:
            if name in cells.CELLS:
                self.descriptions[name] = cells.cell(name)
        self.pins = {}
        for instance in dump["instances"]:
            for pin, net in instance["pins"].items():
                if net is not None:
                    self.pins.setdefault(net, []).append((instance["name"], pin))

    def otadi(self, instance):
        return self.instances[instance]["master"] in set(cells.CELLS) | set(cells.PLANNED)

    def use(self, instance, pin):
        return self.masters[self.instances[instance]["master"]]["pins"][pin]

    def power_clocks(self, instance):
        """Power-clock pins of an otadi instance with their nets."""
        description = self.descriptions.get(self.instances[instance]["master"])
        if description is None:
            return {}
        return {pin: self.instances[instance]["pins"].get(pin) for pin in description.power_clocks}

    def row_of(self, instance):
        box = self.instances[instance]["box"]
        for row in self.rows:
            if abs(box[1] - row.box[1]) < EPSILON and abs(box[3] - row.box[3]) < EPSILON \
                    and row.box[0] - EPSILON <= box[0] and box[2] <= row.box[2] + EPSILON:
                return row
        return None

    def shapes(self, net, layer, vias=False):
        entry = self.nets.get(net)
        if entry is None:
            return []
        return [tuple(shape["box"]) for shape in entry["swires"]
                if shape["layer"] == layer and (shape["via"] is not None) == vias]

    def strips(self, net, row):
        """The net's horizontal Metal3 wires on the row's centre line."""
        return [box for box in self.shapes(net, STRIP_LAYER)
                if box[2] - box[0] >= box[3] - box[1] and box[1] - EPSILON <= row.centre <= box[3] + EPSILON
                and box[0] < row.box[2] - EPSILON and box[2] > row.box[0] + EPSILON]

    def clock_nets(self):
        nets = set()
        for name in self.instances:
            nets.update(net for net in self.power_clocks(name).values() if net)
        return sorted(nets)

    def bands(self):
        """Each row's power-clock net, or None, and the rows with strips of two nets."""
        found, shorted = {}, {}
        for row in self.rows:
            nets = [net for net in self.clock_nets() if self.strips(net, row)]
            if len(nets) > 1:
                shorted[row.name] = nets
            found[row.name] = nets[0] if len(nets) == 1 else None
        return found, shorted

    def taps(self, row, net):
        return sorted((name for name, entry in self.instances.items()
                       if entry["master"] == TAP and self.row_of(name) == row and entry["pins"].get("VA") == net),
                      key=lambda name: self.instances[name]["box"][0])


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# 1. Output ports

def check_ports(block):
    faults = []
    outputs = [port for port in block.dump["ports"] if port["direction"] == "OUTPUT"]
    if not outputs:
        return ["ports: the block has no output port"]
    for port in outputs:
        net = port["net"]
        if net is None:
            faults.append(f"ports: output {port['name']} has no net")
            continue
        drivers = [(instance, pin) for instance, pin in block.pins.get(net, [])
                   if block.use(instance, pin)["direction"] in DRIVING and block.use(instance, pin)["use"] not in POWER]
        others = [other["name"] for other in block.dump["ports"]
                  if other["net"] == net and other["name"] != port["name"] and other["direction"] != "OUTPUT"]
        for other in others:
            faults.append(f"ports: output {port['name']} is driven by port {other}")
        if not drivers and not others:
            faults.append(f"ports: output {port['name']} on net {net} has no driver")
        for instance, pin in drivers:
            master = block.instances[instance]["master"]
            description = block.descriptions.get(master)
            if description is None or pin not in description.outputs:
                faults.append(f"ports: output {port['name']} is driven by {instance} ({master}) pin {pin}, "
                              f"not by an otadi output")
    return faults


# 2. Instances the netlist does not name

def check_netlist(block, names, source="the netlist"):
    """names maps every instance of the netlist to its cell."""
    faults = []
    nets = sorted({net for net, pins in block.pins.items()
                   if any(block.otadi(instance) and block.use(instance, pin)["use"] not in POWER
                          for instance, pin in pins)})
    if not nets:
        return ["netlist: no net has an otadi pin"]
    for net in nets:
        for instance in sorted({instance for instance, _ in block.pins[net]}):
            if instance not in names:
                faults.append(f"netlist: net {net} reaches {instance} "
                              f"({block.instances[instance]['master']}), which {source} does not name")
    for instance, cell in sorted(names.items()):
        if cell not in cells.CELLS:
            continue
        if instance not in block.instances:
            faults.append(f"netlist: {instance} ({cell}) of {source} is not in the database")
        elif block.instances[instance]["master"] != cell:
            faults.append(f"netlist: {instance} is {block.instances[instance]['master']} in the database, "
                          f"{cell} in {source}")
    return faults


# 3. Power-clock wiring

def check_wiring(block):
    faults = []
    nets = block.clock_nets()
    if not nets:
        return ["wiring: no otadi power-clock pin is connected"]
    for net in nets:
        entry = block.nets.get(net)
        if entry is None:
            faults.append(f"wiring: net {net} is not in the database")
            continue
        if not entry["special"]:
            faults.append(f"wiring: net {net} is not special")
        if entry["wire"]:
            faults.append(f"wiring: net {net} has routed signal wiring")
        if not entry["swires"]:
            faults.append(f"wiring: net {net} has no special wiring")
        wide = []
        for box in block.shapes(net, STRIP_LAYER):
            if width(box) < STRIP_WIDTH - EPSILON:
                faults.append(f"wiring: net {net} has {STRIP_LAYER} at {' '.join(um(value) for value in box)} "
                              f"{um(width(box))} um wide, below {um(STRIP_WIDTH)} um")
            else:
                wide.append(box)
        for box in block.shapes(net, STRIP_LAYER, vias=True):
            if width(box) < STRIP_WIDTH - EPSILON and not any(inside(box, other) for other in wide):
                faults.append(f"wiring: net {net} has a via's {STRIP_LAYER} at {' '.join(um(value) for value in box)} "
                              f"{um(width(box))} um wide outside any strip")
        others = sorted({shape["layer"] or "no layer" for shape in entry["swires"]}
                        - {STRIP_LAYER, VIA_LAYER, STRAP_LAYER})
        for layer in others:
            faults.append(f"wiring: net {net} has special wiring on {layer}, which the current checks do not model")
    return faults


# 4. Bands and vataps

def check_bands(block):
    bands, shorted = block.bands()
    faults = [f"bands: row {name}: strips of {' and '.join(nets)} on one centre line" for name, nets in shorted.items()]
    band_rows = [row for row in block.rows if bands[row.name]]
    if not band_rows:
        faults.append("bands: no row carries a power-clock strip")
    for row in band_rows:
        net = bands[row.name]
        spans = merged((max(box[0], row.box[0]), min(box[2], row.box[2])) for box in block.strips(net, row))
        if len(spans) != 1 or spans[0][0] > row.box[0] + EPSILON or spans[0][1] < row.box[2] - EPSILON:
            faults.append(f"bands: row {row.name}: the {net} strip covers "
                          f"{', '.join(f'{um(low)} to {um(high)}' for low, high in spans)} um "
                          f"of {um(row.box[0])} to {um(row.box[2])} um")
        if not block.taps(row, net):
            faults.append(f"bands: row {row.name} of the {net} band has no vatap on {net}")
    for name in sorted(block.instances):
        master = block.instances[name]["master"]
        if block.otadi(name) and master not in block.descriptions:
            faults.append(f"bands: {name} is an otadi {master}, which has no cell description yet")
        for pin, net in block.power_clocks(name).items():
            if net is None:
                faults.append(f"bands: {name} ({master}) has its power-clock pin {pin} unconnected")
                continue
            row = block.row_of(name)
            if row is None:
                faults.append(f"bands: {name} ({master}) on {net} sits in no row")
            elif row.name in shorted:
                continue
            elif bands[row.name] is None:
                faults.append(f"bands: {name} ({master}) on {net} sits in row {row.name}, which has no strip")
            elif bands[row.name] != net:
                faults.append(f"bands: {name} ({master}) on {net} sits in row {row.name} of the {bands[row.name]} band")
    return faults


# 5. Strip pieces

@dataclass(frozen=True)
class Solved:
    row: str
    net: str
    limit: float
    pieces: tuple
    taps: dict


def check_strip(block, setting):
    """Faults, the solved rows and the largest piece."""
    bands, _ = block.bands()
    faults, solved = [], []
    for row in block.rows:
        net = bands[row.name]
        if net is None:
            continue
        strips = block.strips(net, row)
        narrowest = min(box[3] - box[1] for box in strips)
        taps = block.taps(row, net)
        if not taps:
            faults.append(f"strip: row {row.name}: no vatap on {net} feeds its strip")
            continue
        drivers, missing = [], []
        for name in sorted(block.instances):
            entry = block.instances[name]
            static = entry["master"] in block.descriptions and not block.power_clocks(name)
            if entry["master"] == TAP or not block.otadi(name) or static or block.row_of(name) != row:
                continue
            if entry["master"] not in setting.rms:
                missing.append(f"{name} ({entry['master']})")
                continue
            drivers.append((centre(entry["box"])[0], setting.rms[entry["master"]]))
        if missing:
            faults.append(f"strip: row {row.name}: no strip figure for {', '.join(missing)}")
            continue
        positions = [centre(block.instances[name]["box"])[0] for name in taps]
        try:
            result = strip.solve(drivers, positions, setting.sheet, setting.vatap_ohm, setting.feed_ohm, narrowest)
        except strip.StripError as error:
            faults.append(f"strip: row {row.name}: {error}")
            continue
        limit = PER_UM * narrowest
        for piece in result.pieces:
            if abs(piece.current) > limit:
                faults.append(f"strip: row {row.name}: the piece from {um(piece.left)} to {um(piece.right)} um "
                              f"carries {ma(abs(piece.current))} mA, above {ma(limit)} mA")
        solved.append(Solved(row.name, net, limit, result.pieces,
                             {name: (position, current) for name, position, current in
                              zip(taps, positions, result.taps)}))

    worst = None
    for row in solved:
        for piece in row.pieces:
            if worst is None or abs(piece.current) / row.limit > worst["current_mA"] / worst["limit_mA"]:
                worst = {"row": row.row, "net": row.net, "left_um": piece.left, "right_um": piece.right,
                         "current_mA": abs(piece.current) * 1e3, "limit_mA": row.limit * 1e3}
    return faults, solved, worst


# 6. Via3 arrays

def check_vias(solved, setting):
    faults, worst = [], None
    for row in solved:
        for name, (position, _) in row.taps.items():
            # Current that passes a vatap along the strip reaches no cut, and a piece that
            # feeds the vatap only lowers the cuts' share, so each side is taken as drawn or 0.
            left = max([-piece.current for piece in row.pieces if abs(piece.right - position) < EPSILON] + [0.0])
            right = max([piece.current for piece in row.pieces if abs(piece.left - position) < EPSILON] + [0.0])
            cuts = network.cut_currents(setting.via3, left, right, setting.kit, setting.array)
            cut = max(cuts)
            if cut > VIA_LIMIT:
                faults.append(f"vias: {name} in row {row.row}: {setting.via3} Via3 feeding {ma(left)} mA left and "
                              f"{ma(right)} mA right put {ma(cut)} mA on a cut, above {ma(VIA_LIMIT)} mA")
            if worst is None or cut > worst["cut_mA"] * 1e-3:
                worst = {"vatap": name, "row": row.row, "vias": setting.via3, "left_mA": left * 1e3,
                         "right_mA": right * 1e3, "cut_mA": cut * 1e3, "limit_mA": VIA_LIMIT * 1e3}
    return faults, worst


# 7. Straps

def components(boxes):
    """Groups of touching boxes."""
    groups = []
    for box in boxes:
        joined = [group for group in groups if any(touches(box, other) for other in group)]
        for group in joined:
            groups.remove(group)
        groups.append([box] + [other for group in joined for other in group])
    return groups


def strap_width(group, x, low, high):
    """Width at x of the boxes that span low to high, or 0."""
    for left, right in merged((box[0], box[2]) for box in group
                              if box[1] <= low + EPSILON and box[3] >= high - EPSILON):
        if left - EPSILON <= x <= right + EPSILON:
            return right - left
    return 0.0


def check_straps(block, solved):
    """A strap is a column of Metal4 over its vataps, fed at the middle of one Metal4 port.
    Each segment between the feed and a vatap, or two vataps, carries every vatap beyond it."""
    faults, worst = [], None
    currents = {name: current for row in solved for name, (_, current) in row.taps.items()}
    for net in block.clock_nets():
        taps = sorted(name for name, entry in block.instances.items()
                      if entry["master"] == TAP and entry["pins"].get("VA") == net)
        groups = components(block.shapes(net, STRAP_LAYER))
        feeds = [tuple(box) for port in block.dump["ports"] if port["net"] == net
                 for layer, box in port["shapes"] if layer == STRAP_LAYER]
        members = {}
        for name in taps:
            pads = [box for layer, box in block.instances[name]["shapes"].get("VA", []) if layer == STRAP_LAYER]
            if len(pads) != 1:
                faults.append(f"straps: {name} has {len(pads)} {STRAP_LAYER} pads where one was expected")
                continue
            x, y = centre(pads[0])
            found = [index for index, group in enumerate(groups) if any(contains(box, x, y) for box in group)]
            if not found:
                faults.append(f"straps: {name} on {net} has no {STRAP_LAYER} strap of {net} over its pad")
                continue
            members.setdefault(found[0], []).append((name, x, y))

        for index, group in enumerate(groups):
            if index not in members:
                continue
            names = [name for name, _, _ in members[index]]
            xs = sorted({round(x, 3) for _, x, _ in members[index]})
            where = f"straps: the {net} strap over {', '.join(names)}"
            if len(xs) > 1:
                faults.append(f"{where} has vataps in {len(xs)} columns; the check takes one")
                continue
            x = xs[0]
            ports = [box for box in feeds if any(touches(box, other) for other in group)]
            if len(ports) != 1:
                faults.append(f"{where} meets {len(ports)} {net} ports; the check takes one feed point")
                continue
            unknown = [name for name in names if name not in currents]
            if unknown:
                faults.append(f"{where}: the current of {', '.join(unknown)} is unknown, "
                              f"their rows were not solved")
                continue
            if not ports[0][0] - EPSILON <= x <= ports[0][2] + EPSILON:
                faults.append(f"{where}: its port at x {um(ports[0][0])} to {um(ports[0][2])} um "
                              f"is not under the column at {um(x)} um")
                continue
            feed = (ports[0][1] + ports[0][3]) / 2
            loads = [(y, currents[name]) for name, _, y in members[index]]

            # Segments from the feed point to each vatap in turn, on either side
            for side in (1, -1):
                points = sorted((y for y, _ in loads if side * (y - feed) > 0), key=lambda y: side * y)
                start = feed
                for end in points:
                    low, high = min(start, end), max(start, end)
                    edges = sorted({low, high} | {edge for box in group for edge in (box[1], box[3])
                                                  if low + EPSILON < edge < high - EPSILON})
                    narrowest = min(strap_width(group, x, first, second) for first, second in zip(edges, edges[1:]))
                    current = sum(load for y, load in loads if side * (y - end) >= -EPSILON)
                    if narrowest <= 0:
                        faults.append(f"{where} is broken between y {um(low)} and {um(high)} um")
                        break
                    limit = PER_UM * narrowest
                    if current > limit:
                        faults.append(f"{where}: the segment from y {um(start)} to {um(end)} um, {um(narrowest)} um "
                                      f"wide, carries {ma(current)} mA, above {ma(limit)} mA")
                    if worst is None or current / limit > worst["current_mA"] / worst["limit_mA"]:
                        worst = {"net": net, "x_um": x, "from_um": start, "to_um": end, "width_um": narrowest,
                                 "current_mA": current * 1e3, "limit_mA": limit * 1e3}
                    start = end
    return faults, worst


# 8. Loads on the output ports

LOAD = re.compile(r"set_load\s+(?:-pin_load\s+)?(?P<value>\S+)\s+"
                  r"\[get_ports\s+(?:\{(?P<names>[^{}]*)\}|(?P<name>[^\s{}\]]+))\s*\]")

# A load at most this much above a rating is taken as equal to it.
LOAD_TOLERANCE = 1e-9


def read_loads(path):
    """Load in pF on each port from the set_load statements of an SDC file.

    A later statement on a port replaces an earlier one, as in SDC. The library's
    capacitance unit, pF in the kit's and otadi's Liberty, is the SDC's.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FinalError(f"{path}: {error.strerror}; the flow writes the final SDC") from None
    loads = {}
    for number, line in enumerate(text.splitlines(), 1):
        statement = line.strip()
        if not re.match(r"set_load\b", statement):
            continue
        match = LOAD.fullmatch(statement)
        if not match:
            raise FinalError(f"{path}:{number}: a set_load this check cannot read: {statement}")
        try:
            value = network.number(f"{path}:{number}: load", float(match["value"]), 0.0, False)
        except (ValueError, network.NetworkError):
            raise FinalError(f"{path}:{number}: load {match['value']!r} is not a capacitance above 0") from None
        for name in (match["names"] or match["name"]).split():
            loads[name] = value
    if not loads:
        raise FinalError(f"{path}: no set_load states a port load")
    return loads


def check_loads(block, loads):
    """Faults and, per output port, its stated load against the rated load of its otadi driver."""
    faults, found = [], {}
    outputs = [port for port in block.dump["ports"] if port["direction"] == "OUTPUT"]
    for port in outputs:
        name = port["name"]
        if name not in loads:
            faults.append(f"loads: output {name} has no stated load")
            continue
        for instance, pin in block.pins.get(port["net"], []) if port["net"] else []:
            use = block.use(instance, pin)
            master = block.instances[instance]["master"]
            description = block.descriptions.get(master)
            if use["direction"] not in DRIVING or use["use"] in POWER \
                    or description is None or pin not in description.outputs:
                continue
            rated = description.rated_load_pf
            if not rated > 0:
                faults.append(f"loads: output {name} is driven by {instance} ({master}), which has no rated load")
                continue
            if loads[name] > rated * (1 + LOAD_TOLERANCE):
                faults.append(f"loads: output {name} carries {loads[name]:g} pF, above the {rated:g} pF "
                              f"that {instance} ({master}) is rated for")
            found[name] = {"driver": instance, "master": master, "load_pF": loads[name], "rated_pF": rated}
    names = {port["name"] for port in outputs}
    for name in sorted(set(loads) - names):
        faults.append(f"loads: a load is stated on {name}, which is not an output port of the block")
    return faults, found


# All checks

def check(dump, names, setting, loads, source="the netlist"):
    """Faults and figures of a dump, the netlist's instances (name to cell), the strip setting and the port loads."""
    block = Block(dump)
    result = Result()
    result.faults += check_ports(block)
    result.faults += check_netlist(block, names, source)
    result.faults += check_wiring(block)
    result.faults += check_bands(block)
    found, solved, piece = check_strip(block, setting)
    result.faults += found
    found, via = check_vias(solved, setting)
    result.faults += found
    found, strap = check_straps(block, solved)
    result.faults += found
    for name, worst in (("piece", piece), ("via", via), ("strap", strap)):
        if worst is None:
            result.faults.append(f"figures: no {name} current was computed")
    found, stated = check_loads(block, loads)
    result.faults += found
    result.figures = {"piece": piece, "via": via, "strap": strap, "loads": stated}
    return result


def instances(verilog):
    """Every instance of the netlist with its cell, by otadi.block.netlist."""
    from . import netlist
    try:
        read = netlist.read(verilog)
    except netlist.NetlistError as error:
        raise FinalError(str(error)) from None
    return {name: instance.cell.name for name, instance in read.instances.items()}


def run(odb, verilog, figures, sdc, out=None, openroad="openroad"):
    """Dumps the database (to out when given) and checks it; unreadable inputs raise FinalError."""
    loads = read_loads(sdc)
    try:
        dump = database.dump(odb, out, openroad)
    except database.DatabaseError as error:
        raise FinalError(str(error)) from None
    return check(dump, instances(verilog), read_setting(figures), loads, Path(verilog).name)


def report(result):
    lines = []
    figures = result.figures
    if figures.get("piece"):
        piece = figures["piece"]
        lines.append(f"largest strip piece: {piece['current_mA']:.4f} mA of {piece['limit_mA']:.4g} mA, "
                     f"row {piece['row']} ({piece['net']}) from {um(piece['left_um'])} to {um(piece['right_um'])} um")
    if figures.get("via"):
        via = figures["via"]
        lines.append(f"worst Via3: {via['cut_mA']:.4f} mA of {via['limit_mA']:.4g} mA, {via['vatap']} in row "
                     f"{via['row']}, {via['left_mA']:.4f} mA left and {via['right_mA']:.4f} mA right "
                     f"on {via['vias']} cuts")
    if figures.get("strap"):
        strap = figures["strap"]
        lines.append(f"worst strap segment: {strap['current_mA']:.4f} mA of {strap['limit_mA']:.4g} mA, "
                     f"{strap['net']} at x {um(strap['x_um'])} um from y {um(strap['from_um'])} to "
                     f"{um(strap['to_um'])} um, {um(strap['width_um'])} um wide")
    if figures.get("loads"):
        for rated in sorted({entry["rated_pF"] for entry in figures["loads"].values()}, reverse=True):
            ports = [name for name, entry in figures["loads"].items() if entry["rated_pF"] == rated]
            loads = sorted({entry["load_pF"] for name, entry in figures["loads"].items() if name in ports})
            masters = sorted({figures["loads"][name]["master"] for name in ports})
            lines.append(f"port loads: {len(ports)} outputs of {', '.join(masters)} rated {rated:g} pF, "
                         f"stated {' and '.join(f'{load:g}' for load in loads)} pF")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m otadi.block.final", description=__doc__)
    parser.add_argument("--database", default="build/block/bus8.odb", help="final OpenROAD database")
    parser.add_argument("--verilog", default="tests/cases/bus8.v", help="the block's netlist")
    parser.add_argument("--strip", default="build/strip/strip.json", help="figures of make strip")
    parser.add_argument("--sdc", default="build/block/bus8.sdc", help="the flow's final SDC with the port loads")
    parser.add_argument("--out", help="folder for the dump and the result")
    parser.add_argument("--openroad", default="openroad", help="OpenROAD executable")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out) if arguments.out else None
    try:
        result = run(arguments.database, arguments.verilog, arguments.strip, arguments.sdc,
                     out / "database.json" if out else None, arguments.openroad)
    except FinalError as error:
        print(f"final: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    for fault in result.faults:
        print(f"final: {fault}", file=sys.stderr)
    if out:
        summary = {"database": str(arguments.database), "faults": result.faults,
                   "figures": strip.rounded(result.figures), "passed": result.passed}
        (out / "final.json").write_text(json.dumps(summary, indent=2) + "\n")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
