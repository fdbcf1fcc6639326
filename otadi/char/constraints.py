"""Setup and hold against the power-clock, as the arrival where the cycle energy rises 10%."""

from dataclasses import dataclass

from . import (CHECK_POINTS, CONSTRAINED_TRANSITIONS, ENERGY_RISE, SEARCHED_DATA, SLOPE_DATA,
               VA_TRANSITIONS, CharError, full_ramp)
from .arcs import POWER_CLOCK, Setting, hold_time, levels, sensitising, swapped
from .decks import ENERGY_RELTOL, SEARCH_STEPS, SETTLE, Measures, pwl, ramp, transient

SETUP, HOLD = "setup", "hold"
BISECTIONS = 6
RUNS_PER_SEARCH = 3 + BISECTIONS
MOST_RUNS_PER_SEARCH = RUNS_PER_SEARCH + 1
MARGIN = 1.0


@dataclass(frozen=True)
class Search:
    """One search: the pair's true pin goes to level, against VA's rising (setup) or falling (hold) edge."""

    kind: str
    pair: tuple[str, str]
    level: bool
    va_transition: float
    data_transition: float

    def describe(self) -> str:
        edge = "rising" if self.level else "falling"
        return (f"{self.kind} of {self.pair[0]} {edge} at {self.va_transition:g} ns VA and "
                f"{self.data_transition:g} ns data")


@dataclass(frozen=True)
class Found:
    search: Search
    value: float
    tolerance: float
    runs: int
    baseline_pj: float


def bracket(search: Search) -> tuple[float, float]:
    """Offsets that should cost more and less than 10%, around data that settles just as VA
    leaves 0 (setup) or starts to move only once VA is back at 0 (hold)."""
    va_full = full_ramp(search.va_transition)
    data_full = full_ramp(search.data_transition)
    ideal = va_full / 2 + data_full / 2
    return ideal - data_full / 2 - 0.1 * va_full, ideal + 0.05 * va_full + MARGIN


def widening(search: Search) -> float:
    """How far a bracket end moves once when the ends do not bracket the limit."""
    return 0.4 * full_ramp(search.va_transition) + full_ramp(search.data_transition) / 2


def baseline_offset(search: Search) -> float:
    """Data far from the edge: beyond the safe end even once it has moved (review F2), so that
    every run of a search shares one window."""
    return bracket(search)[1] + widening(search) + full_ramp(search.data_transition) + 20.0


def timing(search: Search, offset: float, hold: float) -> tuple[float, float, float, float]:
    """VA's rise and fall start, the data's 50% point and the stop time of one energy cycle, in ns.

    Every offset that the search may run, from the unsafe end moved once to the
    baseline, shares one window (review F2)."""
    va_full = full_ramp(search.va_transition)
    data_full = full_ramp(search.data_transition)
    lowest = bracket(search)[0] - widening(search)
    highest = baseline_offset(search)
    if not lowest <= offset <= highest:
        raise ValueError(f"offset {offset:.4g} ns lies outside the cycle")
    if search.kind == SETUP:
        middle_rise = SETTLE + highest + data_full / 2
        rise = middle_rise - va_full / 2
        fall = rise + va_full + hold
        return rise, fall, middle_rise - offset, max(fall + va_full, middle_rise - lowest + data_full / 2) + hold
    rise = SETTLE + max(0.0, data_full / 2 - lowest - 1.5 * va_full - hold)
    fall = rise + va_full + hold
    return rise, fall, fall + va_full / 2 + offset, fall + va_full / 2 + highest + data_full / 2 + hold


def cycle(setting: Setting, search: Search, offset: float):
    """A VA cycle with the pair swapped offset ns before VA's rising or after its falling 50% point."""
    cell, vdd = setting.cell, setting.corner.vdd
    va_full = full_ramp(search.va_transition)
    data_full = full_ramp(search.data_transition)
    load = max(setting.loads)
    hold = hold_time(search.va_transition, load / 2)

    try:
        rise, fall, arrival, stop = timing(search, offset, hold)
    except ValueError as error:
        raise CharError(setting.label(f"{search.describe()}: {error}")) from None

    states = sensitising(cell, search.pair, cell.outputs[0])
    if not states:
        raise CharError(setting.label(f"{search.describe()}: no side state sensitises the pair"))
    before = swapped(states[0], search.pair, not search.level)
    waves = levels(setting, before)
    start = arrival - data_full / 2
    for pin in search.pair:
        final = search.level if pin == search.pair[0] else not search.level
        waves[pin] = pwl(ramp(start, search.data_transition, 0.0 if final else vdd, vdd if final else 0.0))
    waves[POWER_CLOCK] = pwl(ramp(rise, search.va_transition, 0.0, vdd)
                             + ramp(fall, search.va_transition, vdd, 0.0))
    measures = Measures(vdd)
    measures.power("psupply", ["VDD", POWER_CLOCK])
    measures.energy("supply_energy", "psupply", 0.0, stop)
    for pin in waves:
        if pin != POWER_CLOCK:
            measures.lines.append(f"let q_{pin} = -i(v{pin})")
            measures.energy(f"charge_{pin}", f"q_{pin}", 0.0, stop)
    capacitances = {pin: load / 2 for pin in cell.outputs}
    label = setting.label(f"{search.describe()} at {offset:.4g} ns")
    largest_step = max(va_full, data_full) / SEARCH_STEPS
    return transient(cell, setting.corner, label, f"{cell.name} {search.kind}", waves, capacitances,
                     measures, stop, largest_step, ENERGY_RELTOL)


def cycle_energy(values: dict[str, float], vdd: float) -> float:
    """VA and VDD energy, and for each data pin the energy that a static driver draws
    from its supply to charge it, vdd times the charge into a pin that rose.

    Ideal data sources take back the charge of the falling rail, so the energy
    through the data pins nets to nearly zero, and a whole cycle of ao21_x1 then
    came out at -0.2 fJ, which a 10% rise cannot be measured against."""
    charges = [value for name, value in values.items() if name.startswith("charge_")]
    return values["supply_energy"] + vdd * sum(max(charge, 0.0) for charge in charges)


def search_task(setting: Setting, search: Search):
    def task(workers):
        def energy(offset):
            return cycle_energy(workers.simulate(cycle(setting, search, offset), setting.netlist),
                                setting.corner.vdd)

        unsafe, safe = bracket(search)
        baseline = energy(baseline_offset(search))
        if not baseline > 0:
            raise CharError(setting.label(f"{search.describe()}: baseline cycle energy {baseline:g} pJ"))
        runs = 1

        def over(offset):
            nonlocal runs
            runs += 1
            return energy(offset) / baseline - 1 > ENERGY_RISE

        # One widening on either side: a cell with a light load stays under 10%
        # later into the ramp, a heavy one goes over earlier.
        step = widening(search)
        if over(safe):
            unsafe, safe = safe, safe + step
            if over(safe):
                raise CharError(setting.label(f"{search.describe()}: the energy rises more than 10% already "
                                              f"at {safe:.4g} ns, the search does not bracket its limit"))
        elif not over(unsafe):
            unsafe, safe = unsafe - step, unsafe
            if not over(unsafe):
                raise CharError(setting.label(f"{search.describe()}: the energy rises less than 10% still "
                                              f"at {unsafe:.4g} ns, the search does not bracket its limit"))
        for _ in range(BISECTIONS):
            middle = (safe + unsafe) / 2
            if over(middle):
                unsafe = middle
            else:
                safe = middle
        return Found(search, safe, safe - unsafe, runs, baseline)
    return task


# One-slope model of the data-transition index

def searches(cell, kind: str) -> list[Search]:
    found = []
    for pair in cell.pairs:
        for level in (True, False):
            for va in VA_TRANSITIONS:
                found.append(Search(kind, pair, level, va, SEARCHED_DATA))
            found.append(Search(kind, pair, level, VA_TRANSITIONS[0], SLOPE_DATA))
    return found


def check_searches(cell, kind: str) -> list[Search]:
    """Full searches of the first pair at the check points."""
    return [Search(kind, cell.pairs[0], level, va, data)
            for data, va in CHECK_POINTS for level in (True, False)]


def slope(results: dict[Search, Found], kind: str, pair, level: bool) -> float:
    short = results[Search(kind, pair, level, VA_TRANSITIONS[0], SEARCHED_DATA)].value
    long = results[Search(kind, pair, level, VA_TRANSITIONS[0], SLOPE_DATA)].value
    return (long - short) / (SLOPE_DATA - SEARCHED_DATA)


def model(results: dict[Search, Found], kind: str, pair, level: bool, data: float, va: float) -> float:
    """setup(d, v) = s(v) + k (d - 10 ns), held at s(v) below 10 ns: the slope taken between
    10 and 200 ns put the 1 ns row of adamp_x4 at 3 ns where 6.5 ns still cost 9% (review F1)."""
    searched = results[Search(kind, pair, level, va, SEARCHED_DATA)].value
    return searched + slope(results, kind, pair, level) * max(data - SEARCHED_DATA, 0.0)


def table(results: dict[Search, Found], kind: str, pair, level: bool) -> tuple[tuple[float, ...], ...]:
    """Rows by data transition, columns by VA transition, as Liberty's constraint template."""
    return tuple(tuple(model(results, kind, pair, level, data, va) for va in VA_TRANSITIONS)
                 for data in CONSTRAINED_TRANSITIONS)
