"""Power-clock sources of a block: the ideal generator's description, its check and its PWL sources."""

from __future__ import annotations

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..study import strip

NS = 1e-9
MARGIN = 0.1

# Limits are met within this many volts or nanoseconds, for rounding in sums.
TOLERANCE = 1e-6

SINE_POINTS = 50

HELD = "VP and VA held at 0 while VDD rises"
VALID = "VP starts only once VDD is valid"
RUNNING = "VA starts only once VP is running"
RISE = "VA rises only once VP has finished its rise"
FALL = "VP falls only once VA is back at 0"
STOP = "VA stops before VP"
SUPPLY = "VP and VA stop before VDD falls"
LOW = "low level within 0.1 V below VSS"
HIGH = "high level within 0.1 V above VDD"
GATE = "VA's high level within 0.1 V above VP's"
TRANSITION = "transition within the rated 10 to 200 ns"
PERIOD = "period at least the shortest period"
WINDOW = "VP low for the whole low window of each period"
RULES = (HELD, VALID, RUNNING, RISE, FALL, STOP, SUPPLY, LOW, HIGH, GATE, TRANSITION, PERIOD, WINDOW)

TABLES = {
    "ramp": ("shape", "transition_ns", "period_ns", "window_ns"),
    "vdd": ("level", "rise_start_ns", "rise_ns", "fall_start_ns", "fall_ns"),
    "vp": ("low", "high", "start_ns", "high_ns", "cycles"),
    "va": ("low", "high", "start_ns", "high_ns", "cycles"),
}


class SourcesError(ValueError):
    pass


@dataclass(frozen=True)
class Supply:
    level: float
    rise_start: float
    rise: float
    fall_start: float
    fall: float

    @property
    def valid(self):
        return self.rise_start + self.rise


@dataclass(frozen=True)
class Clock:
    name: str
    low: float
    high: float
    start: float
    high_time: float
    cycles: int


@dataclass(frozen=True)
class Sources:
    shape: str
    transition: float
    period: float
    window: float
    vdd: Supply
    vp: Clock
    va: Clock

    @property
    def full(self):
        """Full ramp in ns."""
        return strip.full_ramp(self.transition * NS, self.shape) / NS

    def edges(self, clock, cycle):
        """Start of the rise, end of the rise, start of the fall and end of the fall of one cycle."""
        rise = clock.start + cycle * self.period
        return rise, rise + self.full, rise + self.full + clock.high_time, rise + 2 * self.full + clock.high_time

    def stop(self, clock):
        return self.edges(clock, clock.cycles - 1)[3]


# reading

def read(path) -> Sources:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SourcesError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SourcesError(f"{path}: cannot be read ({error})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SourcesError(f"{path}: not TOML, {error}") from None
    return parse(table, str(path))


def parse(table: dict, origin: str = "sources") -> Sources:
    for name in table:
        if name not in TABLES:
            raise SourcesError(f"{origin}: unknown table [{name}]")
    values = {}
    for name, keys in TABLES.items():
        part = table.get(name)
        if part is None:
            raise SourcesError(f"{origin}: no table [{name}]")
        if not isinstance(part, dict):
            raise SourcesError(f"{origin}: {name} is not a table")
        for key in part:
            if key not in keys:
                raise SourcesError(f"{origin}: unknown key {key} in [{name}]")
        for key in keys:
            if key not in part:
                raise SourcesError(f"{origin}: [{name}] has no {key}")
            values[name, key] = part[key]

    def number(name, key, least=None, above=None):
        value = values[name, key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SourcesError(f"{origin}: [{name}] {key} = {value!r} is not a finite number")
        if least is not None and value < least:
            raise SourcesError(f"{origin}: [{name}] {key} = {value} is below {least}")
        if above is not None and value <= above:
            raise SourcesError(f"{origin}: [{name}] {key} = {value} must be above {above}")
        return float(value)

    shape = values["ramp", "shape"]
    if shape not in strip.WAVEFORMS:
        raise SourcesError(f"{origin}: [ramp] shape = {shape!r} is neither {' nor '.join(strip.WAVEFORMS)}")

    vdd = Supply(number("vdd", "level", above=0), number("vdd", "rise_start_ns", least=0),
                 number("vdd", "rise_ns", above=0), number("vdd", "fall_start_ns", least=0),
                 number("vdd", "fall_ns", above=0))
    if vdd.fall_start < vdd.valid:
        raise SourcesError(f"{origin}: [vdd] fall_start_ns = {vdd.fall_start:g} is before its rise ends "
                           f"at {vdd.valid:g} ns")

    clocks = []
    for name in ("vp", "va"):
        cycles = values[name, "cycles"]
        if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
            raise SourcesError(f"{origin}: [{name}] cycles = {cycles!r} is not a whole number of at least 1")
        clock = Clock(name.upper(), number(name, "low"), number(name, "high"),
                      number(name, "start_ns", least=0), number(name, "high_ns", least=0), cycles)
        if clock.high <= clock.low:
            raise SourcesError(f"{origin}: [{name}] high = {clock.high:g} is not above low = {clock.low:g}")
        clocks.append(clock)

    return Sources(shape, number("ramp", "transition_ns", above=0), number("ramp", "period_ns", above=0),
                   number("ramp", "window_ns", above=0), vdd, *clocks)


# rules

def check(sources: Sources) -> list[str]:
    """One line for each rule of the architecture's section Power-clock phases that the sources break."""
    faults = []
    vdd, vp, va = sources.vdd, sources.vp, sources.va

    # order with VDD
    for clock in (vp, va):
        if clock.start < vdd.valid - TOLERANCE:
            faults.append(f"{HELD}: {clock.name} starts at {clock.start:g} ns, before VDD's rise ends "
                          f"at {vdd.valid:g} ns")
    settled = vdd.valid + sources.window
    if vp.start < settled - TOLERANCE:
        faults.append(f"{VALID}: VP starts at {vp.start:g} ns, before VDD's rise end at {vdd.valid:g} ns "
                      f"and the {sources.window:g} ns window for the static logic to settle")
    for clock in (vp, va):
        if sources.stop(clock) > vdd.fall_start + TOLERANCE:
            faults.append(f"{SUPPLY}: {clock.name}'s last fall ends at {sources.stop(clock):g} ns, after VDD "
                          f"starts to fall at {vdd.fall_start:g} ns")

    # order of VP and VA
    first = sources.edges(vp, 0)[1]
    if va.start < first - TOLERANCE:
        faults.append(f"{RUNNING}: VA starts at {va.start:g} ns, before VP's first rise ends at {first:g} ns")
    cycles = _cycles(sources)
    faults += cycles
    last_va, last_vp = sources.stop(va), sources.edges(vp, vp.cycles - 1)[2]
    if last_va > last_vp + TOLERANCE and not any(line.startswith(STOP) for line in cycles):
        faults.append(f"{STOP}: VA's last fall ends at {last_va:g} ns, after VP's last fall starts "
                      f"at {last_vp:g} ns")

    # levels
    for clock in (vp, va):
        if clock.low < -MARGIN - TOLERANCE:
            faults.append(f"{LOW}: {clock.name} low is {clock.low:g} V, {-clock.low:.3g} V below VSS")
        if clock.high > vdd.level + MARGIN + TOLERANCE:
            faults.append(f"{HIGH}: {clock.name} high is {clock.high:g} V, {clock.high - vdd.level:.3g} V "
                          f"above VDD at {vdd.level:g} V")
    if va.high > vp.high + MARGIN + TOLERANCE:
        faults.append(f"{GATE}: VA high is {va.high:g} V, {va.high - vp.high:.3g} V above VP's "
                      f"{vp.high:g} V, which gates a VA stage fed from VP")

    # ramps and period
    low, high = (limit / NS for limit in strip.RATED)
    # 200 ns in seconds rounds above strip's rated end, so a transition within the tolerance is snapped.
    transition = sources.transition * NS
    if low - TOLERANCE <= sources.transition <= high + TOLERANCE:
        transition = min(max(transition, strip.RATED[0]), strip.RATED[1])
    else:
        faults.append(f"{TRANSITION}: the transition is {sources.transition:g} ns")
    try:
        shortest = strip.shortest_period(transition, sources.shape, sources.window * NS, 2) / NS
    except strip.StripError as error:
        faults.append(f"{PERIOD}: not checked, {error}")
    else:
        if sources.period < shortest - TOLERANCE:
            faults.append(f"{PERIOD}: the period is {sources.period:g} ns, below four full {sources.shape} "
                          f"ramps and the {sources.window:g} ns window, {shortest:g} ns")
    low_time = sources.period - 2 * sources.full - vp.high_time
    if low_time < sources.window - TOLERANCE:
        faults.append(f"{WINDOW}: VP is low for {low_time:g} ns of each period, less than the "
                      f"{sources.window:g} ns window")
    return faults


def _cycles(sources):
    """VA's rise and fall within the VP cycle that runs when it starts to rise, cycle by cycle."""
    vp, va = sources.vp, sources.va
    faults = {RISE: [], FALL: [], STOP: []}
    for cycle in range(va.cycles):
        rise_start, _, _, fall_end = sources.edges(va, cycle)
        running = math.floor((rise_start - vp.start + TOLERANCE) / sources.period)
        if running < 0:
            faults[RISE].append(f"VA's cycle {cycle + 1} starts to rise at {rise_start:g} ns, before VP runs")
            continue
        if running >= vp.cycles:
            faults[STOP].append(f"VA's cycle {cycle + 1} starts to rise at {rise_start:g} ns, after VP's "
                                f"{vp.cycles} cycles")
            continue
        _, vp_risen, vp_falls, _ = sources.edges(vp, running)
        if rise_start < vp_risen - TOLERANCE:
            faults[RISE].append(f"VA's cycle {cycle + 1} starts to rise at {rise_start:g} ns, before VP's "
                                f"rise ends at {vp_risen:g} ns")
        if fall_end > vp_falls + TOLERANCE:
            faults[FALL].append(f"VA's cycle {cycle + 1} is back at 0 at {fall_end:g} ns, after VP starts "
                                f"to fall at {vp_falls:g} ns")
    lines = []
    for rule, found in faults.items():
        if found:
            more = f" ({len(found)} of {va.cycles} cycles)" if len(found) > 1 else ""
            lines.append(f"{rule}: {found[0]}{more}")
    return lines


# ngspice sources

def points(sources: Sources, name: str) -> list[tuple[float, float]]:
    """Corners of the waveform in ns and V, times strictly rising."""
    if name == "vdd":
        vdd = sources.vdd
        corners = [(0.0, 0.0), (vdd.rise_start, 0.0), (vdd.valid, vdd.level),
                   (vdd.fall_start, vdd.level), (vdd.fall_start + vdd.fall, 0.0)]
    elif name in ("vp", "va"):
        clock = getattr(sources, name)
        steps = 1 if sources.shape == "linear" else SINE_POINTS
        profile = [step / steps for step in range(steps + 1)]
        if sources.shape == "sine":
            profile = [0.5 * (1 - math.cos(math.pi * share)) for share in profile]
        swing = clock.high - clock.low
        corners = [(0.0, clock.low)]
        for cycle in range(clock.cycles):
            rise, _, fall, _ = sources.edges(clock, cycle)
            corners += [(rise + sources.full * step / steps, clock.low + swing * share)
                        for step, share in enumerate(profile)]
            corners += [(fall + sources.full * step / steps, clock.high - swing * share)
                        for step, share in enumerate(profile)]
    else:
        raise SourcesError(f"no source {name!r}, expected vdd, vp or va")

    kept = [corners[0]]
    for time, volts in corners[1:]:
        if time < kept[-1][0] - TOLERANCE:
            raise SourcesError(f"{name} runs backwards from {kept[-1][0]:g} to {time:g} ns, "
                               f"its cycles overlap")
        if time > kept[-1][0] + TOLERANCE:
            kept.append((time, volts))
        elif volts != kept[-1][1]:
            raise SourcesError(f"{name} steps from {kept[-1][1]:g} to {volts:g} V at {time:g} ns")
    return kept


def pwl(sources: Sources, name: str, node: str | None = None, reference: str = "0") -> str:
    """An ngspice voltage source V<name> from node to reference that plays the description's waveform."""
    pairs = [f"{time:.6f}n {volts:.6f}" for time, volts in points(sources, name)]
    lines = [f"V{name} {node or name} {reference} PWL("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def end(sources: Sources) -> float:
    """End of VDD's fall in ns, where a bench of the whole sequence may stop."""
    return sources.vdd.fall_start + sources.vdd.fall


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m otadi.block.sources", description=__doc__)
    parser.add_argument("path", help="generator description (TOML)")
    parser.add_argument("--pwl", action="store_true", help="print the ngspice sources")
    arguments = parser.parse_args(argv)
    try:
        sources = read(arguments.path)
    except SourcesError as error:
        print(f"sources: {error}", file=sys.stderr)
        return 1
    faults = check(sources)
    for fault in faults:
        print(f"sources: {arguments.path}: {fault}", file=sys.stderr)
    if faults:
        return 1
    if arguments.pwl:
        print("\n".join(pwl(sources, name) for name in ("vdd", "vp", "va")))
    else:
        print(f"sources: {arguments.path} keeps the order and the margins of the power-clocks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
