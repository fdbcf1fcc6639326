"""Strip current and fast-corner bounce of the extracted cells."""

import argparse
import json
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells, network, ngspice
from . import review
from ..cells.vatap import array as vatap_array
from ..template import template

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "strip"
LEF = ROOT / "lef" / "otadi.lef"
CONFIG = ROOT / "signoff" / "otadi.toml"
TAP_ROW = "vatap_r_tap"

CORNERS = {
    "typ": ("mos_tt", 1.20, 25),
    "slow": ("mos_ss", 1.08, 125),
    "fast": ("mos_ff", 1.32, -40),
    "fast_1p65": ("mos_ff", 1.65, -40),
}
STRIP_CORNER = "fast_1p65"
BOUNCE_CORNERS = ("fast", "fast_1p65")

# ao21_x1's bounce deck runs ten cycles with adamp_x4 as its load, 70 s a corner,
# so by default it runs at fast only, the corner of finding R2.
SHORT_CORNERS = {"ao21_x1": ("fast",)}

CELLS = ("adamp_x1", "adamp_x2", "adamp_x4", "adamp_x8")
REFERENCE = "adamp_x4"
# Cells whose load is a plain capacitor, so that C V / T holds their RMS current
HAND_CELLS = ("adamp_x1", "adamp_x2", "adamp_x4", "adamp_x8")
NETLIST = "cell.spice"
RESULTS = "strip.json"

SPEC = ROOT / "benches" / "spec"
BOUNCE_DECKS = {
    "adamp_x1": (SPEC / "bounce_x1.sp", ("adamp_x1",)),
    "adamp_x2": (SPEC / "bounce_x2.sp", ("adamp_x2",)),
    "adamp_x4": (SPEC / "bounce_x4.sp", ("adamp_x4",)),
    "adamp_x8": (SPEC / "bounce_x8.sp", ("adamp_x8",)),
    "ao21_x1": (SPEC / "bounce_ao21.sp", ("ao21_x1", "adamp_x4")),
}

# ao21_x1's rated load per rail is that of its bounce deck: one adamp_x4's A or
# A_N, 20 um of Metal2 and 30% of the whole rail coupled to the other rail. The
# largest rail of the corners measured, 34.83 fF at fast_1p65, is rounded up.
# Every run's input bench is held to it.
AO21_LOAD = 35e-15
WIRE = 1.48e-15
COUPLED_SHARE = 0.3

# Ramps are stated by their 20 to 80% transition.
LOW, HIGH = 0.2, 0.8
WAVEFORMS = {
    "linear": 1 / (HIGH - LOW),
    "sine": math.pi / (math.acos(1 - 2 * HIGH) - math.acos(1 - 2 * LOW)),
}
TRANSITION = 10e-9
RATED = (10e-9, 200e-9)
GRID = 10e-12
CYCLES = 3
RAMPS_PER_PERIOD = {1: 2, 2: 4}

PIECE_LIMIT = 1e-3
VIA_LIMIT = 0.4e-3

# Strip network: the centre track, rows of STRETCHES stretches for the pitch,
# searched from SHORTEST um, and the strap joined straight to each vatap.
TRACK_WIDTH = template().track_width
STRETCHES = 8
SHORTEST = 1.0
FEED_OHM = 0.0
HAND_TOLERANCE = 0.05
UNDRIVEN_MAX = 10.0
DRIVEN_MIN = 90.0

STRIP_NAMES = ("rise", "fall", "peak_out", "peak_back", "rms", "driven", "undriven")
BOUNCE_NAMES = ("undriven_pct", "driven_pct")
INPUT_NAMES = ("charge",)


class StripError(Exception):
    pass


@dataclass
class Run:
    name: str
    deck: Path
    values: dict
    names: tuple
    netlist: str
    info: dict = field(default_factory=dict)


def simulate(run, out, command="ngspice"):
    return ngspice.run(Path(out) / run.name, run.deck, run.values, run.names,
                       {NETLIST: run.netlist}, command)


# period rule

def full_ramp(transition, waveform):
    """Full ramp from VSS to VDD for a 20 to 80% transition."""
    if waveform not in WAVEFORMS:
        raise StripError(f"waveform {waveform!r} is neither linear nor sine")
    return transition * WAVEFORMS[waveform]


def transition_of(full, waveform):
    return full / full_ramp(1.0, waveform)


def generated_ramp(transition, waveform):
    """The shortest full ramp on a 10 ps grid whose transition is not below the one asked."""
    return math.ceil(round(full_ramp(transition, waveform) / GRID, 6)) * GRID


def shortest_period(transition, waveform, window, phases):
    """Two full ramps plus the low window for VA alone, four plus the window with VP."""
    for name, value in (("transition", transition), ("window", window)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StripError(f"{name} {value!r} is not a finite number of seconds")
    if not RATED[0] <= transition <= RATED[1]:
        raise StripError(f"transition {transition * 1e9:.4g} ns is outside the rated "
                         f"{RATED[0] * 1e9:g} to {RATED[1] * 1e9:g} ns")
    if window <= 0:
        raise StripError(f"low window {window * 1e9:.4g} ns leaves no time for data to change")
    if isinstance(phases, bool) or phases not in RAMPS_PER_PERIOD:
        raise StripError(f"phases {phases!r} is neither 1 (VA) nor 2 (VP and VA)")
    return RAMPS_PER_PERIOD[phases] * full_ramp(transition, waveform) + window


# strip rule

def worst_peak(peak_out, peak_back):
    return max(abs(peak_out), abs(peak_back))


def worst(figures):
    """The largest figure and its key."""
    if not figures:
        raise StripError("no figures to pick the worst from")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def drivers_per_piece(rms, limit=PIECE_LIMIT):
    """Identical drivers in phase add their RMS currents, so N of them draw N times one."""
    if not rms > 0:
        raise StripError(f"RMS current {rms!r} is not positive")
    return math.floor(round(limit / rms, 9))


# row network

@dataclass(frozen=True)
class Piece:
    """Strip between two neighbouring nodes, with its RMS current in A, positive towards larger x."""

    left: float
    right: float
    current: float


@dataclass(frozen=True)
class Row:
    pieces: tuple
    taps: tuple

    def worst(self):
        return max(self.pieces, key=lambda piece: abs(piece.current))


def _finite(values, name, least=-math.inf, inclusive=True):
    try:
        return [network.number(name, value, least, inclusive) for value in values]
    except (TypeError, network.NetworkError) as error:
        raise StripError(str(error)) from None


def _network(points, vataps, sheet, vatap_ohm, feed_ohm, width):
    """Nodes, resistors and node index of a strip through points and vataps."""
    sheet, width = _finite((sheet, width), "strip sheet resistance and width", 0.0, False)
    to_strap = sum(_finite((vatap_ohm, feed_ohm), "vatap and feed resistance", 0.0))
    vataps = _finite(vataps, "vatap position")
    if not vataps:
        raise StripError("a row needs at least one vatap")
    if len(set(vataps)) != len(vataps):
        raise StripError("two vataps at one position")
    nodes = sorted(set(points) | set(vataps))
    index = {x: node for node, x in enumerate(nodes)}
    resistors = [(node - 1, node, sheet / width * (nodes[node] - nodes[node - 1])) for node in range(1, len(nodes))]
    resistors += [(index[x], None, to_strap) for x in vataps]
    return nodes, index, resistors


def solve(drivers, vataps, sheet, vatap_ohm, feed_ohm=0.0, width=TRACK_WIDTH):
    """RMS current of every strip piece and every vatap of one row.

    Drivers on one power-clock ramp are in phase, so their RMS currents add as DC
    currents do. drivers holds (x, RMS current) in um and A, vataps the x of each
    vatap, which joins the strap through vatap_ohm plus feed_ohm. sheet is the
    strip's ohm per square and width its width in um. Row.taps gives the current
    of each vatap in the order of vataps.
    """
    try:
        points, currents = zip(*drivers) if drivers else ((), ())
    except (TypeError, ValueError):
        raise StripError(f"drivers {drivers!r} are not pairs of position and current") from None
    points = _finite(points, "driver position")
    currents = _finite(currents, "driver current", 0.0, False)
    nodes, index, resistors = _network(points, vataps, sheet, vatap_ohm, feed_ohm, width)
    volts = network.voltages(len(nodes), resistors, [(index[x], current) for x, current in zip(points, currents)])
    pieces = tuple(Piece(nodes[first], nodes[second], float((volts[first] - volts[second]) / ohm))
                   for first, second, ohm in resistors if second is not None)

    # Each vatap by its node's balance, which holds for an ideal one too
    drawn = dict.fromkeys(nodes, 0.0)
    for x, current in zip(points, currents):
        drawn[x] += current
    taps = tuple(drawn[x] + sum(piece.current for piece in pieces if piece.left == x)
                 - sum(piece.current for piece in pieces if piece.right == x) for x in _finite(vataps, "vatap position"))
    return Row(pieces, taps)


def worst_placement(vataps, density, sheet, vatap_ohm, feed_ohm=0.0, width=TRACK_WIDTH, extent=None):
    """The most current each piece between vataps can carry for any placement of at most density A per um.

    The current at a point of the strip is a sum over the drivers of their
    currents times a coefficient of their position, and that coefficient is
    linear along each piece. The most the point can carry in either direction
    comes from filling every position whose coefficient has that sign, which is
    integrated exactly here. Within a piece the current changes monotonically,
    so the most it carries is at one of its ends. Drivers lie between the first
    and the last vatap, or between the two ends of extent.
    """
    density = _finite((density,), "current density", 0.0, False)[0]
    ends = sorted(_finite(vataps if extent is None else extent, "row end"))
    if len(ends) < 2 or not ends[-1] > ends[0]:
        raise StripError("the row has no length to place drivers on")
    nodes, _, resistors = _network([ends[0], ends[-1]], vataps, sheet, vatap_ohm, feed_ohm, width)
    unit = network.responses(len(nodes), resistors, range(len(nodes)))
    strips = [(first, second, ohm) for first, second, ohm in resistors if second is not None]

    def bound(measured, end):
        """Most current towards larger x and towards smaller x at one end of a piece."""
        first, second, ohm = strips[measured]
        ahead = behind = 0.0
        for piece, (left, right, _) in enumerate(strips):
            length = nodes[right] - nodes[left]
            # Coefficient for a driver at the left and at the right end of the piece
            values = [(unit[first, sink] - unit[second, sink]) / ohm for sink in (left, right)]
            if piece == measured:
                values = [value + share for value, share in zip(values, ((1.0, 0.0) if end == 0 else (0.0, -1.0)))]
            for sign in (1.0, -1.0):
                high, low = max(sign * values[0], sign * values[1]), min(sign * values[0], sign * values[1])
                area = 0.0 if high <= 0 else length * (high + low) / 2 if low >= 0 \
                    else length * high * high / (2 * (high - low))
                if sign > 0:
                    ahead += area
                else:
                    behind += area
        return density * ahead, density * behind

    pieces = []
    for measured, (first, second, _) in enumerate(strips):
        figures = [sign * value for end in (0, 1) for sign, value in zip((1, -1), bound(measured, end))]
        pieces.append(Piece(nodes[first], nodes[second], float(max(figures, key=abs))))
    return tuple(pieces)


def even_row(pitch, stretches=STRETCHES, end=None):
    """Vatap positions of a row of stretches at pitch, the two end stretches end long when given."""
    end = pitch if end is None else end
    return [0.0] + [end + pitch * index for index in range(stretches - 1)] + [2 * end + pitch * (stretches - 2)]


def longest(fits, low, high, tolerance=0.01):
    """The longest length from low to high that fits, where fits holds up to some length and fails beyond it."""
    if not fits(low):
        raise StripError(f"not even {low:g} um fits")
    if fits(high):
        return high
    while high - low > tolerance:
        middle = (low + high) / 2
        low, high = (middle, high) if fits(middle) else (low, middle)
    return low


def worst_current(pieces):
    return max(abs(piece.current) for piece in pieces)


def network_pitch(density, sheet, vatap_ohm, feed_ohm=0.0, limit=PIECE_LIMIT):
    """The longest pitch of evenly spaced vataps whose worst placement keeps every piece within limit."""
    def fits(pitch):
        return worst_current(worst_placement(even_row(pitch), density, sheet, vatap_ohm, feed_ohm)) <= limit
    return longest(fits, SHORTEST, 4 * limit / density)


def end_stretch(pitch, density, sheet, vatap_ohm, feed_ohm=0.0, limit=PIECE_LIMIT):
    """The longest end stretch, the others at pitch, whose worst placement keeps the end piece within limit."""
    def fits(end):
        pieces = worst_placement(even_row(pitch, end=end), density, sheet, vatap_ohm, feed_ohm)
        return abs(pieces[0].current) <= limit
    return longest(fits, SHORTEST, 4 * limit / density)


def hand_rms(load, swing, full, waveform):
    """RMS of C dV/dt into an ideal capacitor, ramps back to back."""
    mean = load * swing / full
    if waveform == "linear":
        return mean
    if waveform == "sine":
        return math.pi / (2 * math.sqrt(2)) * mean
    raise StripError(f"waveform {waveform!r} is neither linear nor sine")


def agrees(simulated, hand, tolerance=HAND_TOLERANCE):
    if not hand > 0:
        raise StripError(f"hand figure {hand!r} is not positive")
    return abs(simulated / hand - 1) <= tolerance


# limits

def transition_fault(rise, fall, limits=RATED):
    for edge, value in (("rise", rise), ("fall", fall)):
        if not limits[0] <= value <= limits[1]:
            return (f"VA {edge} transition {value * 1e9:.3f} ns is outside "
                    f"{limits[0] * 1e9:g} to {limits[1] * 1e9:g} ns")
    return None


def switched_fault(driven, undriven, swing):
    if driven < DRIVEN_MIN / 100 * swing:
        return f"driven rail reached {driven:.3f} V, below {DRIVEN_MIN:g}% of {swing} V"
    if undriven > UNDRIVEN_MAX / 100 * swing:
        return f"undriven rail reached {undriven:.3f} V, above {UNDRIVEN_MAX:g}% of {swing} V"
    return None


def bounce_fault(undriven_pct, driven_pct):
    if undriven_pct > UNDRIVEN_MAX:
        return f"undriven rail at {undriven_pct:.2f}% of VDD, above {UNDRIVEN_MAX:g}%"
    if driven_pct < DRIVEN_MIN:
        return f"driven rail at {driven_pct:.2f}% of VDD, below {DRIVEN_MIN:g}%"
    return None


# extracted netlists

def extracted(name, folder):
    """The netlist of signoff extract, with the description's ports in its order."""
    if name not in BOUNCE_DECKS:
        raise StripError(f"no strip bench for cell {name}; known: {', '.join(BOUNCE_DECKS)}")
    cell = cells.cell(name)
    path = Path(folder) / f"{name}.spice"
    try:
        text = path.read_text()
    except OSError:
        raise StripError(f"{path}: no extracted netlist; run signoff extract signoff/otadi.toml {name}") from None
    header = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not header:
        raise StripError(f"{path}: no .subckt {name}")
    ports = tuple(header.group(1).split())
    if ports != tuple(cell.ports):
        raise StripError(f"{path}: ports {' '.join(ports)}, the description has {' '.join(cell.ports)}")
    return cell, text


def rated_load(cell):
    if cell.name == "ao21_x1":
        return AO21_LOAD
    if not cell.rated_load_pf > 0:
        raise StripError(f"{cell.name} has no rated load")
    return cell.rated_load_pf * 1e-12


def corner_values(corner):
    library, swing, temperature = CORNERS[corner]
    return {"LIB": library, "TEMP": temperature, "NETLIST": NETLIST}, swing


# runs

def states(cell):
    """Every true input high drives Y, every true input low drives Y_N."""
    if tuple(cell.outputs) != ("Y", "Y_N"):
        raise StripError(f"{cell.name} has outputs {' '.join(cell.outputs)}, the bench drives Y and Y_N")
    if sorted(cell.inputs) != sorted(pin for pair in cell.pairs for pin in pair):
        raise StripError(f"{cell.name} has inputs outside its dual-rail pairs")
    true = {pair[0] for pair in cell.pairs}
    return {"Y": {pin: pin in true for pin in cell.inputs},
            "Y_N": {pin: pin not in true for pin in cell.inputs}}


def strip_runs(names, folder):
    runs = []
    values, swing = corner_values(STRIP_CORNER)
    for name in names:
        cell, netlist = extracted(name, folder)
        load = rated_load(cell)
        for waveform in WAVEFORMS:
            full = generated_ramp(TRANSITION, waveform)
            pwl, windows, period = review.ramp_pwl(swing, full, 1.0, waveform, CYCLES)
            for driven, levels in states(cell).items():
                undriven = "Y_N" if driven == "Y" else "Y"
                run_values = dict(values)
                run_values.update(
                    TITLE=f"{name} extracted, VA current, {STRIP_CORNER}, {waveform} ramps of "
                          f"{full * 1e9:.2f} ns back to back, {driven} driven",
                    CELL=name, PINS=" ".join("0" if port == "VSS" else port for port in cell.ports),
                    VDD=swing, LOAD=f"{load:.6g}", DRIVEN=driven, UNDRIVEN=undriven,
                    INPUTS="\n".join(f"V{pin} {pin} 0 {swing if high else 0}" for pin, high in levels.items()),
                    PWL=pwl, CYCLES=CYCLES, VLOW=round(LOW * swing, 6), VHIGH=round(HIGH * swing, 6),
                    TSTOP=windows["TSTOP"], TMAX=windows["TMAX"],
                    PSTART=windows["PSTART"], PSTOP=windows["PSTOP"])
                runs.append(Run(f"strip_{name}_{waveform}_{driven}", BENCHES / "strip.cir", run_values,
                                STRIP_NAMES, netlist,
                                {"cell": name, "waveform": waveform, "driven": driven, "full": full,
                                 "period": period, "load": load, "swing": swing}))
    return runs


def bounce_runs(names, folder, corners=None):
    """Each cell at the given corners, or by default at its own."""
    runs = []
    for name in names:
        deck, instantiated = BOUNCE_DECKS[name]
        netlist = "".join(extracted(cell, folder)[1] for cell in instantiated)
        try:
            text = deck.read_text()
        except OSError:
            raise StripError(f"{deck}: bounce deck is missing") from None
        for corner in corners or SHORT_CORNERS.get(name, BOUNCE_CORNERS):
            values, swing = corner_values(corner)
            values.update(TITLE=f"{name} extracted, bounce on a coupled pair, {corner} {swing} V",
                          VDD=swing, DECK=text)
            runs.append(Run(f"bounce_{name}_{corner}", BENCHES / "bounce.cir", values, BOUNCE_NAMES,
                            netlist, {"cell": name, "corner": corner,
                                      "deck": str(deck.relative_to(ROOT))}))
    return runs


def input_runs(folder, corners):
    _, netlist = extracted(REFERENCE, folder)
    runs = []
    for corner in corners:
        values, swing = corner_values(corner)
        values.update(TITLE=f"{REFERENCE} extracted, charge into A, {corner}", CELL=REFERENCE, VDD=swing)
        runs.append(Run(f"input_{REFERENCE}_{corner}", BENCHES / "input.cir", values, INPUT_NAMES,
                        netlist, {"corner": corner, "swing": swing}))
    return runs


# figures

def strip_figures(runs, results):
    """Per cell and waveform, the worst of both driven rails, and the faults found."""
    figures, faults = {}, []
    for run in runs:
        values = results[run.name]
        info = run.info
        fault = (transition_fault(values["rise"], values["fall"])
                 or switched_fault(values["driven"], values["undriven"], info["swing"]))
        if fault:
            faults.append(f"{run.name}: {fault}")
        entry = figures.setdefault(info["cell"], {}).setdefault(info["waveform"], {
            "full_ns": info["full"] * 1e9, "period_ns": info["period"] * 1e9,
            "load_pF": info["load"] * 1e12, "swing_V": info["swing"],
            "transitions": [], "peaks": {}, "rmses": {}})
        entry["transitions"] += [values["rise"] * 1e9, values["fall"] * 1e9]
        entry["peaks"][info["driven"]] = worst_peak(values["peak_out"], values["peak_back"]) * 1e3
        entry["rmses"][info["driven"]] = values["rms"] * 1e3

    for shapes in figures.values():
        for entry in shapes.values():
            transitions = entry.pop("transitions")
            entry["transition_ns"] = [min(transitions), max(transitions)]
            entry["peak_rail"], entry["peak_mA"] = worst(entry.pop("peaks"))
            entry["rms_rail"], entry["rms_mA"] = worst(entry.pop("rmses"))
    return figures, faults


def hand_check(figures):
    """The RMS of every amplifier in the run against C V / T for each waveform."""
    if REFERENCE not in figures:
        raise StripError(f"{REFERENCE} is not in the cell list; the piece count and the hand check need it")
    checks, faults = {}, []
    for name in (name for name in figures if name in HAND_CELLS):
        for waveform, entry in figures[name].items():
            hand = hand_rms(entry["load_pF"] * 1e-12, entry["swing_V"], entry["full_ns"] * 1e-9, waveform)
            ratio = entry["rms_mA"] * 1e-3 / hand
            holds = agrees(entry["rms_mA"] * 1e-3, hand)
            checks.setdefault(name, {})[waveform] = {"hand_mA": hand * 1e3, "ratio": ratio, "agrees": holds}
            if not holds:
                faults.append(f"{name} {waveform}: RMS {entry['rms_mA']:.4f} mA is {ratio:.3f} times "
                              f"the hand figure, outside {HAND_TOLERANCE:.0%}")
    return checks, faults


@dataclass(frozen=True)
class Setting:
    """What the rule takes besides the currents: cell widths in um, the strip's lowest
    ohm per square, the vatap's resistance and its cut currents at 1 mA from each side."""

    widths: dict
    sheet: float
    vatap_ohm: float
    cuts: tuple
    fewer: tuple


def macro_widths(text):
    widths = {}
    for name, body in re.findall(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", text, re.M | re.S):
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+\S+\s*;", body, re.M)
        if not size:
            raise StripError(f"LEF macro {name} has no SIZE")
        try:
            widths[name] = network.number(f"width of {name}", float(size.group(1)), 0.0, False)
        except ValueError:
            raise StripError(f"LEF macro {name} has SIZE {size.group(1)!r}") from None
    return widths


def tap_limit(text):
    """The most resistance the sign-off allows a vatap."""
    try:
        rows = [row for row in tomllib.loads(text).get("spec", []) if row.get("name") == TAP_ROW]
    except tomllib.TOMLDecodeError as error:
        raise StripError(f"sign-off configuration: {error}") from None
    if len(rows) != 1 or "max" not in rows[0]:
        raise StripError(f"sign-off configuration has no single {TAP_ROW} row with a max")
    try:
        return network.number(f"{TAP_ROW} max", rows[0]["max"], 0.0, False)
    except network.NetworkError as error:
        raise StripError(f"sign-off configuration: {error}") from None


def setting():
    """The cell widths of the committed LEF, the kit's lowest Metal3 sheet resistance,
    the vatap's resistance limit and the currents of its cuts."""
    try:
        widths = macro_widths(LEF.read_text())
        limit = tap_limit(CONFIG.read_text())
    except OSError as error:
        raise StripError(str(error)) from None
    try:
        sheet = network.least_sheet(network.kit_file(network.EXTRACT_TECH))
        values = network.kit()
        count = cells.cell("vatap").plan.via3
        cuts = network.cut_currents(count, PIECE_LIMIT, PIECE_LIMIT, values, vatap_array())
        fewer = network.cut_currents(count - 1, PIECE_LIMIT, PIECE_LIMIT, values, vatap_array()) if count > 1 else ()
    except network.NetworkError as error:
        raise StripError(str(error)) from None
    return Setting(widths, sheet, limit, cuts, fewer)


def strip_rule(figures, setting):
    """Drivers beyond a row's last vatap, the vatap pitch and the vatap's Via3 count."""
    rms = {waveform: entry["rms_mA"] * 1e-3 for waveform, entry in figures[REFERENCE].items()}
    waveform, worst_rms = worst(rms)
    count = drivers_per_piece(worst_rms)
    if count < 1:
        raise StripError(f"one {REFERENCE} draws {worst_rms * 1e3:.4f} mA RMS, above the piece limit")

    # Current per um of the densest cell
    densities = {}
    for name, shapes in figures.items():
        if name not in setting.widths:
            raise StripError(f"the LEF has no width of {name}")
        densities[name] = max(entry["rms_mA"] for entry in shapes.values()) * 1e-3 / setting.widths[name]
    densest, density = worst(densities)
    beyond = {name: drivers_per_piece(max(entry["rms_mA"] for entry in shapes.values()) * 1e-3)
              for name, shapes in figures.items()}
    for name, alone in beyond.items():
        if alone < 1:
            raise StripError(f"one {name} draws more than {PIECE_LIMIT * 1e3:g} mA RMS, above the piece limit")
    for name in ("vatap", REFERENCE):
        if name not in setting.widths:
            raise StripError(f"the LEF has no width of {name}")

    def between(length):
        return math.floor(round((length - setting.widths["vatap"]) / setting.widths[REFERENCE], 9))

    def placed(pitch, end=None):
        return worst_placement(even_row(pitch, end=end), density, setting.sheet, setting.vatap_ohm, FEED_OHM)

    ideal = 2 * PIECE_LIMIT / density
    pitch = math.floor(network_pitch(density, setting.sheet, setting.vatap_ohm, FEED_OHM) * 10) / 10
    ideal_end = math.floor(end_stretch(ideal, density, setting.sheet, setting.vatap_ohm, FEED_OHM) * 10) / 10
    end = math.floor(end_stretch(pitch, density, setting.sheet, setting.vatap_ohm, FEED_OHM) * 10) / 10
    if not setting.cuts:
        raise StripError("the vatap has no cuts")
    return {"waveform": waveform, "drivers_per_piece": count, "end_piece_mA": count * worst_rms * 1e3,
            "drivers_per_piece_by_waveform": {shape: drivers_per_piece(value) for shape, value in rms.items()},
            "drivers_per_piece_by_cell": beyond,
            "density_uA_per_um": {name: value * 1e6 for name, value in densities.items()},
            "densest": densest, "sheet_ohm": setting.sheet, "vatap_ohm": setting.vatap_ohm, "feed_ohm": FEED_OHM,
            "ideal_pitch_um": ideal, "ideal_pitch_drivers": between(ideal),
            "ideal_pitch_worst_mA": worst_current(placed(ideal)) * 1e3,
            "ideal_pitch_end_stretch_um": ideal_end,
            "pitch_um": pitch, "pitch_drivers": between(pitch),
            "pitch_densest": math.floor(round((pitch - setting.widths["vatap"]) / setting.widths[densest], 9)),
            "pitch_worst_mA": worst_current(placed(pitch)) * 1e3,
            "pitch_end_piece_mA": abs(placed(pitch)[0].current) * 1e3,
            "end_stretch_um": end, "end_stretch_drivers": between(end),
            "vatap_vias": len(setting.cuts), "cut_mA": max(setting.cuts) * 1e3,
            "cut_mA_one_fewer": max(setting.fewer) * 1e3 if setting.fewer else None}


def rule_faults(rule):
    faults = []
    if rule["cut_mA"] > VIA_LIMIT * 1e3:
        faults.append(f"vatap: {rule['vatap_vias']} Via3 put {rule['cut_mA']:.4f} mA on a cut, "
                      f"above {VIA_LIMIT * 1e3:g} mA")
    if rule["pitch_worst_mA"] > PIECE_LIMIT * 1e3:
        faults.append(f"vatap pitch {rule['pitch_um']} um puts {rule['pitch_worst_mA']:.4f} mA on a piece")
    return faults


def bounce_figures(runs, results):
    figures, faults = {}, []
    for run in runs:
        values = results[run.name]
        figures.setdefault(run.info["cell"], {})[run.info["corner"]] = {
            "undriven_pct": values["undriven_pct"], "driven_pct": values["driven_pct"],
            "deck": run.info["deck"]}
        fault = bounce_fault(values["undriven_pct"], values["driven_pct"])
        if fault:
            faults.append(f"{run.name}: {fault}")
    return figures, faults


def rail_of(capacitance):
    """The whole rail that one adamp_x4 input and its wire make with the coupled share."""
    return (capacitance + WIRE) / (1 - COUPLED_SHARE)


def input_figures(runs, results):
    figures, faults = {}, []
    for run in runs:
        capacitance = results[run.name]["charge"] / run.info["swing"]
        figures[run.info["corner"]] = capacitance * 1e15
        if not capacitance > 0 or rail_of(capacitance) > AO21_LOAD:
            faults.append(f"{run.name}: {REFERENCE} input {capacitance * 1e15:.2f} fF makes a rail of "
                          f"{rail_of(capacitance) * 1e15:.2f} fF, above the {AO21_LOAD * 1e15:g} fF "
                          f"that loads ao21_x1")
    return figures, faults


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return value


# report

def report_strip(strip, hand, rule):
    library, swing, temperature = CORNERS[STRIP_CORNER]
    lines = [f"VA current per cell, extracted, {STRIP_CORNER} ({library}, {swing} V, {temperature} C), "
             f"{TRANSITION * 1e9:g} ns transition, ramps back to back, worst of Y and Y_N driven", "",
             f"  {'cell':9s} {'waveform':8s} {'load':>7s} {'full ramp':>9s} {'VA transition':>21s}"
             f" {'peak':>9s} {'RMS':>9s}"]
    for name, shapes in strip.items():
        for waveform, entry in shapes.items():
            low, high = entry["transition_ns"]
            lines.append(f"  {name:9s} {waveform:8s} {entry['load_pF'] * 1e3:5.0f}fF"
                         f" {entry['full_ns']:6.2f} ns {low:7.3f} to {high:7.3f} ns"
                         f" {entry['peak_mA']:.4f}mA {entry['rms_mA']:.4f}mA")
    lines.append("")
    for name, checks in hand.items():
        for waveform, check in checks.items():
            lines.append(f"  {name} {waveform}: RMS {strip[name][waveform]['rms_mA']:.4f} mA against "
                         f"{check['hand_mA']:.4f} mA by hand, ratio {check['ratio']:.3f}, "
                         f"{'agrees' if check['agrees'] else 'DISAGREES'} within {HAND_TOLERANCE:.0%}")
    lines += ["", f"Strip rule, worst placement of at most {rule['density_uA_per_um'][rule['densest']]:.2f} uA per um "
              f"({rule['densest']}), strip at {rule['sheet_ohm'] * 1e3:g} mohm per square, vatap at "
              f"{rule['vatap_ohm']:g} ohm, feed at {rule['feed_ohm']:g} ohm", "",
              f"  beyond a row's last vatap one piece may feed at most {rule['drivers_per_piece']} {REFERENCE} "
              f"({rule['waveform']} ramps, {rule['end_piece_mA']:.3f} mA against {PIECE_LIMIT * 1e3:g} mA); "
              "of one cell alone " + ", ".join(f"{count} {name}" for name, count
                                              in rule["drivers_per_piece_by_cell"].items()),
              f"  ideal vataps {rule['ideal_pitch_um']:.1f} um apart ({rule['ideal_pitch_drivers']} {REFERENCE} "
              f"between two) hold 1 mA; through the network the worst piece carries "
              f"{rule['ideal_pitch_worst_mA']:.3f} mA, and with the others at that pitch an end stretch of "
              f"{rule['ideal_pitch_end_stretch_um']:.1f} um holds the end piece only",
              f"  vatap pitch {rule['pitch_um']:.1f} um ({rule['pitch_drivers']} {REFERENCE} or "
              f"{rule['pitch_densest']} {rule['densest']} between two): "
              f"worst piece {rule['pitch_worst_mA']:.3f} mA, end piece {rule['pitch_end_piece_mA']:.3f} mA; "
              f"the end stretch may reach {rule['end_stretch_um']:.1f} um ({rule['end_stretch_drivers']} {REFERENCE})",
              f"  vatap: {rule['vatap_vias']} Via3, worst cut {rule['cut_mA']:.4f} mA with "
              f"{PIECE_LIMIT * 1e3:g} mA from each side"
              + (f" ({rule['vatap_vias'] - 1} would put {rule['cut_mA_one_fewer']:.4f} mA on a cut)"
                 if rule["cut_mA_one_fewer"] is not None else "")]
    return lines


def report_input(inputs):
    return [f"{REFERENCE} input per rail, extracted, VA low: "
            + ", ".join(f"{value:.2f} fF at {corner}" for corner, value in inputs.items())
            + f"; with {WIRE * 1e15:g} fF of wire and {COUPLED_SHARE:.0%} coupling the rail is at most "
            f"{max(rail_of(value * 1e-15) for value in inputs.values()) * 1e15:.2f} fF, "
            f"and ao21_x1 is loaded with {AO21_LOAD * 1e15:g} fF"]


def report_bounce(bounce):
    lines = ["Bounce on a coupled pair, extracted, 30% coupling", ""]
    for name, corners in bounce.items():
        for corner, entry in corners.items():
            lines.append(f"  {name:9s} {corner:10s} undriven {entry['undriven_pct']:6.2f}%"
                         f" (at most {UNDRIVEN_MAX:g}%), driven {entry['driven_pct']:6.2f}%"
                         f" (at least {DRIVEN_MIN:g}%)")
    return lines


def main(argv=None, command="ngspice"):
    parser = argparse.ArgumentParser(prog="python -m otadi.study.strip", description=__doc__)
    parser.add_argument("--cell", action="append", help=f"cell, repeatable (default {' '.join(CELLS)})")
    parser.add_argument("--case", action="append", choices=("strip", "bounce"),
                        help="bench, repeatable (default both)")
    parser.add_argument("--corner", action="append", choices=tuple(CORNERS),
                        help=f"bounce corner, repeatable (default {' '.join(BOUNCE_CORNERS)}, "
                             f"ao21_x1 at {' '.join(SHORT_CORNERS['ao21_x1'])})")
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract")
    parser.add_argument("--out", default="build/strip", help="run folder")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once (default: the cores this process may use)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error(f"--jobs {arguments.jobs} must be at least 1")
    names = list(dict.fromkeys(arguments.cell or CELLS))
    cases = arguments.case or ["strip", "bounce"]
    corners = list(dict.fromkeys(arguments.corner)) if arguments.corner else None
    loaded = ([STRIP_CORNER] if "strip" in cases else []) \
        + (list(corners or SHORT_CORNERS["ao21_x1"]) if "bounce" in cases else [])
    out = Path(arguments.out)
    (out / RESULTS).unlink(missing_ok=True)

    try:
        ngspice.kit()
        if "strip" in cases and REFERENCE not in names:
            raise StripError(f"{REFERENCE} is not in the cell list; the piece count and the hand check need it")
        runs = {"bounce": bounce_runs(names, arguments.extracted, corners) if "bounce" in cases else [],
                "strip": strip_runs(names, arguments.extracted) if "strip" in cases else [],
                "input": input_runs(arguments.extracted, list(dict.fromkeys(loaded)))
                if "ao21_x1" in names else []}
        # The longest runs first, so that the workers end together
        everything = sorted(runs["bounce"], key=lambda run: -len(run.netlist)) \
            + sorted(runs["strip"], key=lambda run: -len(run.netlist)) + runs["input"]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            outputs = list(pool.map(lambda run: simulate(run, out, command), everything))
        results = {run.name: output for run, output in zip(everything, outputs)}

        faults = []
        strip, hand, rule = {}, {}, {}
        if runs["strip"]:
            strip, found = strip_figures(runs["strip"], results)
            hand, checked = hand_check(strip)
            rule = strip_rule(strip, setting())
            faults += found + checked + rule_faults(rule)
        bounce, found = bounce_figures(runs["bounce"], results)
        faults += found
        inputs, found = input_figures(runs["input"], results)
        faults += found
    except (StripError, ngspice.NgspiceError, review.ReviewError) as error:
        print(f"strip: {error}", file=sys.stderr)
        return 1

    lines = []
    if strip:
        lines += report_strip(strip, hand, rule) + [""]
    if inputs:
        lines += report_input(inputs) + [""]
    if bounce:
        lines += report_bounce(bounce)
    print("\n".join(lines).rstrip())

    summary = {"command": " ".join(["python -m otadi.study.strip", *(argv if argv is not None else sys.argv[1:])]),
               "corner": STRIP_CORNER, "transition_ns": TRANSITION * 1e9, "cells": names,
               "strip": strip, "hand": hand, "rule": rule, "bounce": bounce,
               "adamp_x4_input_fF": inputs, "ao21_load_fF": AO21_LOAD * 1e15,
               "limits": {"piece_mA": PIECE_LIMIT * 1e3, "via_mA": VIA_LIMIT * 1e3,
                          "undriven_pct": UNDRIVEN_MAX, "driven_pct": DRIVEN_MIN,
                          "hand_tolerance": HAND_TOLERANCE, "transition_ns": [RATED[0] * 1e9, RATED[1] * 1e9]},
               "faults": faults, "passed": not faults}
    out.mkdir(parents=True, exist_ok=True)
    (out / RESULTS).write_text(json.dumps(rounded(summary), indent=2) + "\n")
    for fault in faults:
        print(f"strip: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
