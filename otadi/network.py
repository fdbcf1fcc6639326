"""Resistor networks of the VA strip and of the vatap's Via3 array."""
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
TECH_LEF = Path(KIT) / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
EXTRACT_TECH = Path(KIT) / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


class NetworkError(ValueError):
    pass


def number(name, value, least=0.0, inclusive=True):
    """A finite float not below least (above it when not inclusive)."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < least or (not inclusive and value == least):
        bound = "at least" if inclusive else "above"
        raise NetworkError(f"{name} {value!r} is not a finite number {bound} {least:g}")
    return float(value)


# nodal solve

def responses(count, resistors, nodes):
    """Node voltages against the strap at 0 V for 1 A drawn out of each of nodes in turn, a column each.

    resistors holds (node, node or None for the strap, ohm). A resistor of 0 ohm
    to the strap holds its node at 0 V.
    """
    conductance = np.zeros((count, count))
    held = {first for first, second, ohm in resistors if second is None and ohm == 0}
    for first, second, ohm in resistors:
        if ohm == 0 and {first, second} <= held | {None}:
            continue
        if not ohm > 0:
            raise NetworkError(f"resistor from node {first} to {second} of {ohm!r} ohm")
        conductance[first, first] += 1 / ohm
        if second is not None:
            conductance[second, second] += 1 / ohm
            conductance[first, second] -= 1 / ohm
            conductance[second, first] -= 1 / ohm
    drawn = np.zeros((count, len(nodes)))
    for column, node in enumerate(nodes):
        drawn[node, column] = -1.0

    free = [node for node in range(count) if node not in held]
    result = np.zeros((count, len(nodes)))
    if free:
        try:
            result[free] = np.linalg.solve(conductance[np.ix_(free, free)], drawn[free])
        except np.linalg.LinAlgError:
            raise NetworkError("part of the network has no path to the strap") from None
    return result


def voltages(count, resistors, sinks):
    """Node voltages for sinks of (node, current drawn out of it)."""
    nodes = [node for node, _ in sinks]
    return responses(count, resistors, nodes) @ np.array([current for _, current in sinks], dtype=float)


# kit values

@dataclass(frozen=True)
class Kit:
    cut_ohm: float
    metal3_sheet: float
    metal4_sheet: float


def lef_values(text):
    """Via3 ohm per cut and the Metal3 and Metal4 ohm per square of a technology LEF."""
    def layer(name):
        found = re.search(rf"^LAYER {name}\s*$(.*?)^END {name}\s*$", text, re.M | re.S)
        if not found:
            raise NetworkError(f"technology LEF has no layer {name}")
        return [line.split("#")[0] for line in found.group(1).splitlines()]

    def one(name, pattern):
        found = [match.group(1) for line in layer(name) if (match := re.fullmatch(pattern, line))]
        if len(found) != 1:
            raise NetworkError(f"technology LEF layer {name} has {len(found)} values where one was expected")
        try:
            return number(f"{name} resistance", float(found[0]), inclusive=False)
        except ValueError:
            raise NetworkError(f"technology LEF layer {name} has resistance {found[0]!r}") from None

    sheet = r"\s*RESISTANCE\s+RPERSQ\s+(\S+)\s*;\s*"
    return Kit(cut_ohm=one("Via3", r"\s*RESISTANCE\s+(\S+)\s*;\s*"),
               metal3_sheet=one("Metal3", sheet), metal4_sheet=one("Metal4", sheet))


def least_sheet(text, layer="metal3"):
    """The lowest sheet resistance of a layer over the corners of Magic's extraction rules, in ohm."""
    found = re.findall(rf"^\s*resist\s+\(allm\d\)/{layer}\s+(\S+)\s*$", text, re.M)
    if not found:
        raise NetworkError(f"extraction rules give no resistance of {layer}")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise NetworkError(f"extraction rules give {layer} resistances {found}") from None
    return number(f"{layer} sheet resistance", min(values) / 1000, inclusive=False)


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetworkError("PDK_ROOT is not set")
    path = Path(root) / relative
    try:
        return path.read_text()
    except OSError:
        raise NetworkError(f"no kit file {path}") from None


def kit():
    return lef_values(kit_file(TECH_LEF))


# Via3 array

@dataclass(frozen=True)
class Array:
    """A single row of cuts on the track under a pad that the strap feeds from above and below."""

    pitch: float
    track_width: float
    pad_height: float


def cut_currents(count, left, right, values, array):
    """Current of each cut, left to right, with left and right drawn from the track's two ends.

    The track and the pad are ladders of one segment per cut pitch, and each pad
    segment takes its current from the strap through the pad's upper and lower
    halves in parallel.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise NetworkError(f"cut count {count!r} is not a whole number of at least 1")
    left, right = number("left current", left), number("right current", right)
    for name in ("pitch", "track_width", "pad_height"):
        number(name, getattr(array, name), inclusive=False)
    track = values.metal3_sheet * array.pitch / array.track_width
    pad = values.metal4_sheet * array.pitch / array.pad_height
    feed = values.metal4_sheet * array.pad_height / 2 / array.pitch / 2

    # Nodes 0 to count-1 on the track, count to 2 count-1 on the pad
    resistors = []
    for index in range(count):
        resistors.append((index, count + index, values.cut_ohm))
        resistors.append((count + index, None, feed))
        if index:
            resistors += [(index - 1, index, track), (count + index - 1, count + index, pad)]
    node = voltages(2 * count, resistors, [(0, left), (count - 1, right)])
    return tuple(float((node[count + index] - node[index]) / values.cut_ohm) for index in range(count))


def fewest_cuts(left, right, limit, values, array, most=64):
    """The fewest cuts whose worst cut stays within limit."""
    limit = number("cut limit", limit, inclusive=False)
    for count in range(1, most + 1):
        if max(cut_currents(count, left, right, values, array)) <= limit:
            return count
    raise NetworkError(f"{most} cuts still put more than {limit * 1e3:g} mA on a cut")
