"""Hand figure of the VA-arc energy against the Liberty tables of a T-gate driver."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import liberty
from ..char import CORNERS, HIGH, LOW
from ..liberty import LibertyError, Table

CELL = "adamp_x4"
OUTPUT = "Y"
POWER_CLOCK = "VA"
LIMIT = 0.25
LOAD = 2.0
TRANSITIONS = (10.0, 50.0, 200.0)

# Average T-gate resistance in ohm over the swing, from "Sizing of the adamp
# family", section T-gate resistance.
RESISTANCE = {
    (CELL, "typ"): 356.0,
    (CELL, "slow"): 652.0,
}

# Full ramp per 20 to 80% transition, and the dissipation of a ramp of that
# length against a straight one.
FULL_RAMP = {
    "linear": 1 / (HIGH - LOW),
    "sine": math.pi / (math.acos(1 - 2 * HIGH) - math.acos(1 - 2 * LOW)),
}
SHAPE = {"linear": 1.0, "sine": math.pi ** 2 / 8}


class HandError(ValueError):
    pass


@dataclass(frozen=True)
class Comparison:
    measured_pj: float
    hand_pj: float

    @property
    def ratio(self) -> float:
        return self.measured_pj / self.hand_pj

    def within(self, limit: float = LIMIT) -> bool:
        return abs(self.ratio - 1) <= limit


def full_ramp(transition: float, waveform: str) -> float:
    if waveform not in FULL_RAMP:
        raise HandError(f"unknown waveform {waveform!r} (known: {', '.join(FULL_RAMP)})")
    if not transition > 0:
        raise HandError(f"transition {transition:g} ns is not positive")
    return transition * FULL_RAMP[waveform]


def hand_energy(resistance: float, capacitance: float, full: float, vdd: float, waveform: str) -> float:
    """2 (R C / T) C V^2 in pJ for a rise and a fall, with R in ohm, C in pF and T in ns."""
    if waveform not in SHAPE:
        raise HandError(f"unknown waveform {waveform!r} (known: {', '.join(SHAPE)})")
    for name, value in (("R", resistance), ("C", capacitance), ("T", full), ("VDD", vdd)):
        if not (math.isfinite(value) and value > 0):
            raise HandError(f"{name} = {value:g} is not a positive number")
    return 2 * SHAPE[waveform] * (resistance * capacitance * 1e-3 / full) * capacitance * vdd ** 2


def measured_energy(rise: Table, fall: Table, transition: float, load: float) -> float:
    """Rise plus fall arc: the load's C V^2 / 2 goes out on the rise and comes back on the fall."""
    try:
        return rise.at(transition, load) + fall.at(transition, load)
    except ValueError:
        raise HandError(f"no table entry at {transition:g} ns and {load:g} pF") from None


def va_energy(rise: Table, fall: Table, transition: float, load: float, resistance: float,
              va_capacitance: float, vdd: float, waveform: str = "linear") -> Comparison:
    """Measured rise plus fall energy of a VA arc against the hand figure at one grid point.

    C is the load plus the VA pin capacitance, because that figure holds the driven
    rail's own wiring and junctions, which charge through the T-gate like the load."""
    capacitance = load + va_capacitance
    hand = hand_energy(resistance, capacitance, full_ramp(transition, waveform), vdd, waveform)
    return Comparison(measured_energy(rise, fall, transition, load), hand)


# Liberty

@dataclass(frozen=True)
class Arcs:
    """The VA arc of one output: energy and delay tables, the VA pin capacitance and VDD."""

    rise_power: Table
    fall_power: Table
    rise_delay: Table
    fall_delay: Table
    va_capacitance: float
    vdd: float


def unquoted(text: str) -> str:
    return text.strip().strip('"')


def arcs(library: liberty.Group, cell: str = CELL, output: str = OUTPUT) -> Arcs:
    try:
        view = library.child("cell", cell)
        pin = view.child("pin", output)
        powers = [group for group in pin.children("internal_power")
                  if unquoted(group.attributes.get("related_pin", "")) == POWER_CLOCK]
        timings = [group for group in pin.children("timing")
                   if unquoted(group.attributes.get("related_pin", "")) == POWER_CLOCK
                   and group.attributes.get("timing_type", "combinational") == "combinational"]
        if len(powers) != 1 or len(timings) != 1:
            raise HandError(f"{cell}/{output}: {len(powers)} internal_power and {len(timings)} timing groups "
                            f"related to {POWER_CLOCK}, expected one each")
        return Arcs(powers[0].child("rise_power").table(), powers[0].child("fall_power").table(),
                    timings[0].child("cell_rise").table(), timings[0].child("cell_fall").table(),
                    view.child("pin", POWER_CLOCK).number("capacitance"), library.number("nom_voltage"))
    except LibertyError as error:
        raise HandError(f"{cell}/{output}: {error}") from None


def library_path(folder: Path, corner: str) -> Path:
    if corner not in CORNERS:
        raise HandError(f"corner {corner} has no Liberty (known: {', '.join(CORNERS)})")
    return Path(folder) / f"{CORNERS[corner].library}.lib"


def compare(folder: Path, corner: str, transition: float, load: float = LOAD, waveform: str = "linear",
            resistance: float | None = None) -> Comparison:
    """adamp_x4's VA arc to Y at one grid point of a corner's Liberty against the hand figure."""
    try:
        library = liberty.read(library_path(folder, corner))
    except LibertyError as error:
        raise HandError(str(error)) from None
    found = arcs(library)
    if resistance is None:
        resistance = RESISTANCE[CELL, corner]
    return va_energy(found.rise_power, found.fall_power, transition, load, resistance, found.va_capacitance,
                     found.vdd, waveform)


# Table for the closing note

def rows(folder: Path) -> list[tuple]:
    found = []
    for corner in CORNERS:
        try:
            library = liberty.read(library_path(folder, corner))
        except LibertyError as error:
            raise HandError(str(error)) from None
        arcs_of = arcs(library)
        for transition in TRANSITIONS:
            comparison = va_energy(arcs_of.rise_power, arcs_of.fall_power, transition, LOAD,
                                   RESISTANCE[CELL, corner], arcs_of.va_capacitance, arcs_of.vdd)
            found.append((corner, transition, arcs_of.rise_delay.at(transition, LOAD),
                          arcs_of.fall_delay.at(transition, LOAD), comparison))
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m otadi.study.hand", description=__doc__)
    parser.add_argument("--lib", default="lib", help="folder of the Liberty files")
    arguments = parser.parse_args(argv)
    try:
        found = rows(Path(arguments.lib))
    except (HandError, ValueError) as error:
        print(f"otadi hand: {error}", file=sys.stderr)
        return 1
    print(f"{CELL} VA arc to {OUTPUT} at {LOAD:g} pF, linear ramps, limit {LIMIT:.0%}")
    print("| Corner | Transition | Rise delay | Fall delay | Rise + fall energy | Hand figure | Ratio | Within |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, transition, rise, fall, comparison in found:
        within = "yes" if comparison.within() else "no"
        print(f"| {corner} | {transition:g} ns | {rise:.3f} ns | {fall:.3f} ns "
              f"| {comparison.measured_pj * 1e3:.1f} fJ | {comparison.hand_pj * 1e3:.1f} fJ "
              f"| {comparison.ratio:.3f} | {within} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
