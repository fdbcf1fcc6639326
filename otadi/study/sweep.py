"""otadi sweep: energy per cycle against ramp time on an extracted cell."""

import csv
import io
import math
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells
from ..arguments import Parser, Refused, writable
from ..char import CORNERS, CharError
from ..char.arcs import Setting, levels, when
from ..char.decks import OPERATING, SOLVERS, SWEEP, Measures, Run, level, number
from ..char.main import extract, netlist
from ..char.runner import Group, Workers, single
from ..files import together
from . import fit

WAVES = ("sine", "trapezoid")
POWER_CLOCK = "VA"

# Ramps are the full ramp T from 0 to VDD, in ns. VA rises half a low window
# into the cycle, falls back to back with the rise, and the cycle ends one low
# window after the rise started plus the two ramps.
LOW_WINDOW = 8.0
SHORTEST = 0.1
LONGEST = 1000.0
FEWEST_POINTS = 3
SINE_SEGMENTS = 64

# The T-gate's resistance is the mean of its DC resistance at evenly spaced
# levels across the swing, each from two operating points 10 mV apart in
# opposite senses, so that leakage into the held rail cancels.
RESISTANCE_LEVELS = 12
OFFSET = 0.010

# The charge run holds VA high for many T-gate time constants
CHARGE_RAMP = 10.0
CHARGE_HOLD = 50.0
CHARGE_TIME_CONSTANTS = 30.0

# The energy sum is held against runs four and sixteen times finer at the
# longest and the middle ramp (finding H1)
FINER = (4.0, 16.0)
COARSE_LIMIT = 0.05
REFERENCE_LIMIT = 0.02

# A wave that misses that check runs again with every step halved, at most
# twice. A driver far larger than its load has a cycle energy of 1 fJ against
# arcs of C V^2 / 2, and on the sine's 64 corners the sum needs a finer step.
REFINEMENTS = 2

# Driven state per cell where the first legal state with Y high is not the one wanted
STATES = {"ao21_x1": {"A1": True, "A1_N": False, "A2": True, "A2_N": False, "B": False, "B_N": True}}

GROUP_RUNS = 6
FIT_HEADER = ("cell", "corner", "wave", "load_pf", "coupling", "resistance_ohm", "capacitance_ff", "tau_ns",
              "leakage_low_nw", "leakage_high_nw", "first_ns", "last_ns", "points", "measured", "expected",
              "paper", "model_ratio", "miss", "finer")


class SweepError(Exception):
    """One line naming the argument, cell or point."""


@dataclass(frozen=True)
class Plan:
    """One sweep: a cell at a corner with a load, a coupling, waves and ramps."""

    cell: object
    corner: object
    load: float
    coupling: float
    waves: tuple
    ramps: tuple
    netlist: str

    @property
    def name(self) -> str:
        coupled = f"_coupled{self.coupling:g}" if self.coupling else ""
        return f"{self.cell.name}_{self.corner.name}_{self.load:g}pF{coupled}"

    @property
    def setting(self) -> Setting:
        return Setting(self.cell, self.corner, self.netlist, (self.load,))

    def label(self, what: str) -> str:
        coupled = f", {self.coupling:g} coupled" if self.coupling else ""
        return f"{self.cell.name} at {self.corner.name}, {self.load:g} pF{coupled}, {what}"


@dataclass
class Result:
    plan: Plan
    points: dict = field(default_factory=dict)
    resistance: float = 0.0
    capacitance: float = 0.0
    leakage_low: float = 0.0
    leakage_high: float = 0.0
    va_leakage_high: float = 0.0
    references: list = field(default_factory=list)
    fits: dict = field(default_factory=dict)
    bases: dict = field(default_factory=dict)


# Arguments

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def quantity(text: str, unit: str, option: str) -> float:
    """A number with an engineering prefix and an optional unit letter, in SI."""
    match = re.fullmatch(rf"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([fpnu]?){unit}?\s*", text or "")
    if not match:
        raise Refused(f"{option} {text}: not a number with f, p, n or u")
    value = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    if not math.isfinite(value) or value <= 0:
        raise Refused(f"{option} {text}: not positive")
    return value


def ramp_range(text: str) -> tuple[float, float]:
    """The shortest and longest full ramp in ns from A:B."""
    parts = (text or "").split(":")
    if len(parts) != 2 or not all(part.strip() for part in parts):
        raise Refused(f"--ramp {text}: give the shortest and longest full ramp as A:B, for example 0.5n:200n")
    shortest, longest = (quantity(part, "s", "--ramp") * 1e9 for part in parts)
    if shortest >= longest:
        raise Refused(f"--ramp {text}: the first ramp must be shorter than the second")
    if shortest < SHORTEST * (1 - 1e-9) or longest > LONGEST * (1 + 1e-9):
        raise Refused(f"--ramp {text}: outside {SHORTEST:g} ns to {LONGEST / 1000:g} us")
    return shortest, longest


def spaced(shortest: float, longest: float, count: int) -> tuple[float, ...]:
    ratio = math.log(longest / shortest)
    return tuple(round(shortest * math.exp(ratio * step / (count - 1)), 9) for step in range(count))


def swept_cell(name: str):
    try:
        cell = cells.cell(name)
    except cells.UnknownCell as error:
        raise Refused(f"cell {name}: {error}") from None
    if POWER_CLOCK not in cell.power_clocks:
        raise Refused(f"cell {name}: no power-clock pin, so nothing to sweep")
    if not cell.outputs:
        raise Refused(f"cell {name}: no output to load")
    return cell


# Runs

def driven_state(cell) -> dict:
    """Inputs that drive Y while VA is high."""
    if cell.name in STATES:
        return dict(STATES[cell.name])
    state = {}
    for true, complement in cell.pairs:
        state[true], state[complement] = True, False
    return state


def sine(start: float, full: float, low: float, high: float) -> list[tuple[float, float]]:
    return [(start + full * step / SINE_SEGMENTS,
             low + (high - low) * (1 - math.cos(math.pi * step / SINE_SEGMENTS)) / 2)
            for step in range(SINE_SEGMENTS + 1)]


def clock(wave: str, full: float, vdd: float) -> list[tuple[float, float]]:
    start = LOW_WINDOW / 2
    if wave == "sine":
        return sine(start, full, 0.0, vdd) + sine(start + full, full, vdd, 0.0)[1:]
    return [(start, 0.0), (start + full, vdd), (start + 2 * full, 0.0)]


def loads(plan: Plan) -> tuple[dict, tuple]:
    share = plan.load * (1 - plan.coupling)
    couplings = ((plan.cell.outputs[0], plan.cell.outputs[1], plan.load * plan.coupling),) if plan.coupling else ()
    return {pin: share for pin in plan.cell.outputs}, couplings


def energy_run(plan: Plan, wave: str, full: float, finer: float = 1.0) -> Run:
    """One cycle: half a low window, the rise, the fall and the other half."""
    vdd = plan.corner.vdd
    state = driven_state(plan.cell)
    waves = {pin: [(0.0, value)] for pin, value in levels(plan.setting, state).items()}
    waves[POWER_CLOCK] = clock(wave, full, vdd)
    stop = 2 * full + LOW_WINDOW
    measures = Measures(vdd)
    measures.power("pva", [POWER_CLOCK])
    measures.power("pvdd", ["VDD"])
    measures.power("pinputs", list(state))
    for name, power in (("va", "pva"), ("vdd", "pvdd"), ("inputs", "pinputs")):
        measures.energy(f"{name}_energy", power, 0.0, stop)
    capacitances, couplings = loads(plan)
    finest = f", {finer:g} times finer" if finer != 1.0 else ""
    label = plan.label(f"{wave}, T = {full:g} ns{finest}")
    step = SOLVERS[SWEEP].largest_step(full) / finer
    return Run(label, SWEEP, waves, capacitances, stop, step, tuple(measures.lines), tuple(measures.names),
               finer, couplings)


def leakage_runs(plan: Plan) -> list[Run]:
    """Operating points with VA held low and high in the driven state."""
    vdd = plan.corner.vdd
    state = driven_state(plan.cell)
    runs = []
    for high in (False, True):
        waves = {pin: level(value) for pin, value in levels(plan.setting, state).items()}
        waves[POWER_CLOCK] = level(vdd if high else 0.0)
        measures = Measures(vdd)
        pins = ["VDD", *waves]
        terms = " + ".join(f"v({pin}) * i(v{pin})" for pin in pins)
        measures.result("leakage_nw", f"-({terms}) * 1e9")
        measures.result("va_current_na", f"-i(v{POWER_CLOCK}) * 1e9")
        label = plan.label(f"leakage at {when(state, high)}")
        runs.append(Run(label, OPERATING, waves, {}, 0.0, 0.0, tuple(measures.lines), tuple(measures.names)))
    return runs


def resistance_runs(plan: Plan) -> list[Run]:
    """Operating points across the swing with Y held 10 mV below and above VA."""
    vdd = plan.corner.vdd
    driven, other = plan.cell.outputs[0], plan.cell.outputs[1]
    state = driven_state(plan.cell)
    runs = []
    for step in range(RESISTANCE_LEVELS):
        middle = vdd * (step + 0.5) / RESISTANCE_LEVELS
        for sense in (1, -1):
            waves = {pin: level(value) for pin, value in levels(plan.setting, state).items()}
            waves[POWER_CLOCK] = level(middle + sense * OFFSET / 2)
            waves[driven] = level(middle - sense * OFFSET / 2)
            waves[other] = level(0.0)
            measures = Measures(vdd)
            measures.result("current_ua", f"i(v{driven}) * 1e6")
            label = plan.label(f"T-gate to {driven} at {middle:.4g} V, VA {'above' if sense > 0 else 'below'}")
            runs.append(Run(label, OPERATING, waves, {}, 0.0, 0.0, tuple(measures.lines), tuple(measures.names)))
    return runs


def charge_run(plan: Plan, resistance: float) -> Run:
    """VA rises and holds; the charge it delivers, less leakage, over VDD is the switched capacitance."""
    vdd = plan.corner.vdd
    hold = max(CHARGE_HOLD, CHARGE_TIME_CONSTANTS * resistance * plan.load * 1e-3)
    start = LOW_WINDOW / 2
    stop = start + CHARGE_RAMP + hold
    state = driven_state(plan.cell)
    waves = {pin: [(0.0, value)] for pin, value in levels(plan.setting, state).items()}
    waves[POWER_CLOCK] = [(start, 0.0), (start + CHARGE_RAMP, vdd)]
    measures = Measures(vdd)
    measures.lines.append(f"let qva = -i(v{POWER_CLOCK})")
    measures.energy("charge", "qva", 0.0, stop)
    measures.result("held_ns", number(hold))
    capacitances, couplings = loads(plan)
    label = plan.label(f"charge from VA over {CHARGE_RAMP:g} ns and {hold:g} ns held")
    step = SOLVERS[SWEEP].largest_step(CHARGE_RAMP)
    return Run(label, SWEEP, waves, capacitances, stop, step, tuple(measures.lines), tuple(measures.names),
               1.0, couplings)


def batches(plan: Plan, keyed: list, convert=None) -> list[Group]:
    """(key, run) pairs of one kind and step factor into groups of a few runs.

    convert(key, run) gives the function that each run's values pass through in
    the worker's thread, or None."""
    groups = []
    for start in range(0, len(keyed), GROUP_RUNS):
        chunk = keyed[start:start + GROUP_RUNS]
        tasks = [single(run, convert(key, run) if convert else None) for key, run in chunk]
        groups.append(Group(plan.setting, chunk[0][1].kind, tasks, chunk))
    return groups


# Reading

def value(values: dict, name: str, label: str) -> float:
    figure = values.get(name)
    if figure is None or not math.isfinite(figure):
        raise SweepError(f"{label}: ngspice printed no {name}")
    return figure


def energies(values: dict, label: str) -> tuple[float, float, float]:
    """VA, VDD and input energy of a cycle in fJ."""
    return tuple(1e3 * value(values, f"{name}_energy", label) for name in ("va", "vdd", "inputs"))


def mean_resistance(plan: Plan, answers: list[tuple[Run, dict]]) -> float:
    resistances = []
    for step in range(RESISTANCE_LEVELS):
        (above_run, above), (below_run, below) = answers[2 * step:2 * step + 2]
        difference = value(above, "current_ua", above_run.label) - value(below, "current_ua", below_run.label)
        # i(vY) is the current into Y's source, so VA above Y makes it positive
        if not difference > 0:
            raise SweepError(f"{above_run.label}: the T-gate carries {difference:g} uA for 20 mV, "
                             "so it is not on")
        resistances.append(2 * OFFSET / (difference * 1e-6))
    return sum(resistances) / len(resistances)


# The sweep

def sweep(plans: list[Plan], workers: Workers, log=print) -> list[Result]:
    """Operating points first, then the charge, the checked ramps with their references and the other ramps."""
    results = [Result(plan) for plan in plans]

    # Leakage and resistance
    groups = []
    for number, plan in enumerate(plans):
        groups += batches(plan, [((number, "leakage"), run) for run in leakage_runs(plan)])
        groups += batches(plan, [((number, "resistance"), run) for run in resistance_runs(plan)])
    answers = {}
    for group, values in zip(groups, workers.map(groups)):
        for (key, run), result in zip(group.keys, values):
            answers.setdefault(key, []).append((run, result))
    for number, result in enumerate(results):
        (low_run, low), (high_run, high) = answers[number, "leakage"]
        result.leakage_low = value(low, "leakage_nw", low_run.label) * 1e-9
        result.leakage_high = value(high, "leakage_nw", high_run.label) * 1e-9
        result.va_leakage_high = value(high, "va_current_na", high_run.label) * 1e-9
        result.resistance = mean_resistance(result.plan, answers[number, "resistance"])

    def progress(key, run):
        if key[1] != "energy":
            return None

        def logged(values):
            va, vdd, inputs = energies(values, run.label)
            log(f"sweep {run.label}: {va + vdd + inputs:.5g} fJ (VA {va:.5g}, VDD {vdd:.5g}, inputs {inputs:.3g})")
            return values
        return logged

    # Each wave runs its checked ramps and their references first. A wave that passes the
    # step check then runs its other ramps, and one that misses it starts again finer.
    pending = {(number, wave): ("check", 1.0) for number, plan in enumerate(plans) for wave in plan.waves}
    first = True
    while pending:
        groups = []
        for number, plan in enumerate(plans):
            keyed = [((number, "charge", None, None, 1.0), charge_run(plan, results[number].resistance))] \
                if first else []
            done = {(wave, full, factor) for wave, full, factor, _ in results[number].references}
            for (which, wave), (phase, base) in pending.items():
                if which != number:
                    continue
                ramps = checked(plan.ramps) if phase == "check" else rest(plan.ramps)
                keyed += [((number, "energy", wave, full, base), energy_run(plan, wave, full, base)) for full in ramps]
                if phase == "check":
                    keyed += [((number, "reference", wave, full, base * factor),
                               energy_run(plan, wave, full, base * factor))
                              for factor in FINER for full in ramps if (wave, full, base * factor) not in done]
            for factor in sorted({key[4] for key, _ in keyed}):
                groups += batches(plan, [(key, run) for key, run in keyed if key[4] == factor], progress)
        groups.sort(key=lambda group: -sum(run.stop / run.step for _, run in group.keys))

        for group, values in zip(groups, workers.map(groups)):
            for ((number, what, wave, full, factor), run), answer in zip(group.keys, values):
                result = results[number]
                if what == "charge":
                    charge = value(answer, "charge", run.label) * 1e-12
                    held = value(answer, "held_ns", run.label) * 1e-9
                    result.capacitance = (charge - result.va_leakage_high * held) / result.plan.corner.vdd
                elif what == "energy":
                    result.points[wave, full] = energies(answer, run.label)
                else:
                    result.references.append((wave, full, factor, sum(energies(answer, run.label))))

        # The other ramps, or the checked ones again finer
        following = {}
        for (number, wave), (phase, base) in pending.items():
            if phase == "rest":
                continue
            result = results[number]
            result.bases[wave] = base
            positive(result, wave, checked(result.plan.ramps))
            fault = reference_fault(result, wave)
            if not fault:
                if rest(result.plan.ramps):
                    following[number, wave] = ("rest", base)
                continue
            if base >= 2 ** REFINEMENTS:
                raise SweepError(fault)
            log(f"sweep {fault}, so the {wave} sweep runs again at {2 * base:g} times finer")
            following[number, wave] = ("check", 2 * base)
        pending, first = following, False

    for result in results:
        result.fits = fits(result)
        check_references(result)
    return results


def positive(result: Result, wave: str, ramps):
    """A point that is not positive stops before any step check, as it stops the fit."""
    for full in ramps:
        total = sum(result.points[wave, full])
        if not (math.isfinite(total) and total > 0):
            raise SweepError(f"{result.plan.label(wave)}, T = {full:g} ns: energy {total:g} fJ is not positive")


def checked(ramps: tuple) -> tuple:
    """The middle and the longest ramp."""
    return tuple(dict.fromkeys((ramps[len(ramps) // 2], ramps[-1])))


def rest(ramps: tuple) -> tuple:
    """The ramps that are not checked."""
    return tuple(full for full in ramps if full not in checked(ramps))


def check_references(result: Result):
    """The energy sum within 5% of a four times finer run that is within 2% of a sixteen times finer one."""
    for wave in result.plan.waves:
        fault = reference_fault(result, wave)
        if fault:
            raise SweepError(fault)


def reference_fault(result: Result, wave: str) -> str:
    """What the step check of one wave finds at the wave's base step, or nothing."""
    plan = result.plan
    base = result.bases.get(wave, 1.0)
    found = {(wave, full, factor): total for wave, full, factor, total in result.references}
    at_base = f" at {base:g} times finer" if base != 1.0 else ""
    for full in checked(plan.ramps):
        coarse = sum(result.points[wave, full])
        fine, finest = found[wave, full, base * FINER[0]], found[wave, full, base * FINER[1]]
        label = plan.label(f"{wave}, T = {full:g} ns")
        if not fine > 0 or abs(finest / fine - 1) > REFERENCE_LIMIT:
            return (f"{label}: the {base * FINER[0]:g} times finer energy {fine:.5g} fJ is not within "
                    f"{REFERENCE_LIMIT:.0%} of the {base * FINER[1]:g} times finer {finest:.5g} fJ")
        if abs(coarse / fine - 1) > COARSE_LIMIT:
            return (f"{label}: energy {coarse:.5g} fJ{at_base} is not within {COARSE_LIMIT:.0%} of "
                    f"{fine:.5g} fJ at a {base * FINER[0]:g} times finer step")
    return ""


def model(result: Result, wave: str) -> fit.Model:
    try:
        return fit.Model(wave=wave, resistance=result.resistance, capacitance=result.capacitance,
                         vdd=result.plan.corner.vdd, leakage_low=result.leakage_low,
                         leakage_high=result.leakage_high, low_window=LOW_WINDOW * 1e-9)
    except fit.FitError as error:
        raise SweepError(f"{result.plan.label(wave)}: {error}") from None


def fits(result: Result) -> dict:
    plan = result.plan
    found = {}
    for wave in plan.waves:
        points = [(full * 1e-9, sum(result.points[wave, full]) * 1e-15) for full in plan.ramps]
        try:
            found[wave] = fit.fit(points, model(result, wave), plan.label(wave))
        except fit.FitError as error:
            raise SweepError(str(error)) from None
    return found


def model_ratio(result: Result, wave: str) -> float | None:
    """Measured over modelled energy at the window's point farthest from 1, which a wrong R or C shows."""
    found = result.fits[wave]
    if not found.count:
        return None
    shape = model(result, wave)
    ratios = [sum(result.points[wave, full]) * 1e-15 / float(shape.energy(full * 1e-9))
              for full in result.plan.ramps if found.first <= full * 1e-9 <= found.last]
    return max(ratios, key=lambda ratio: abs(ratio - 1))


# Tables and plots

def table(result: Result) -> str:
    plan = result.plan
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(fit.HEADER)
    for wave in plan.waves:
        for full in plan.ramps:
            va, vdd, inputs = result.points[wave, full]
            writer.writerow([plan.cell.name, plan.corner.name, wave, f"{plan.load:g}", f"{plan.coupling:g}",
                             f"{full:.6g}", f"{va:.6g}", f"{vdd:.6g}", f"{inputs:.6g}",
                             f"{float(f'{va:.6g}') + float(f'{vdd:.6g}') + float(f'{inputs:.6g}'):.9g}"])
    return out.getvalue()


def fit_rows(result: Result) -> list[list[str]]:
    plan = result.plan
    rows = []
    for wave in plan.waves:
        found = result.fits[wave]
        ratio = model_ratio(result, wave)
        rows.append([plan.cell.name, plan.corner.name, wave, f"{plan.load:g}", f"{plan.coupling:g}",
                     f"{result.resistance:.5g}", f"{result.capacitance * 1e15:.5g}",
                     f"{result.resistance * result.capacitance * 1e9:.5g}", f"{result.leakage_low * 1e9:.5g}",
                     f"{result.leakage_high * 1e9:.5g}", optional(found.first, 1e9, ".5g"),
                     optional(found.last, 1e9, ".5g"), str(found.count), optional(found.measured, 1, ".4f"),
                     optional(found.expected, 1, ".4f"), f"{found.paper:g}", optional(ratio, 1, ".4f"),
                     found.miss, f"{result.bases.get(wave, 1.0):g}"])
    return rows


def optional(figure, scale: float, form: str) -> str:
    return "" if figure is None else format(figure * scale, form)


def fit_table(rows: list[list[str]]) -> str:
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(FIT_HEADER)
    writer.writerows(rows)
    return out.getvalue()


def plot(result: Result, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    plan = result.plan
    figure, axes = pyplot.subplots(figsize=(6.4, 4.4))
    tau = result.resistance * result.capacitance * 1e9
    for wave, colour in zip(plan.waves, ("tab:blue", "tab:orange")):
        ramps = list(plan.ramps)
        totals = [sum(result.points[wave, full]) for full in ramps]
        axes.loglog(ramps, totals, "o", color=colour, label=f"{wave}, extracted")
        shape = model(result, wave)
        axes.loglog(ramps, [shape.energy(full * 1e-9) * 1e15 for full in ramps], ":", color=colour,
                    label=f"{wave}, equations")
        found = result.fits[wave]
        if found.measured is not None:
            first, last = found.first * 1e9, found.last * 1e9
            at_first = sum(result.points[wave, min(ramps, key=lambda full: abs(full - first))])
            axes.loglog([first, last], [at_first, at_first * (last / first) ** found.measured], "-",
                        color=colour, label=f"{wave}, fit {found.measured:.3f}")
    axes.axvline(10 * tau, color="grey", linestyle="--", label=f"10 R*C = {10 * tau:.3g} ns")
    axes.set_xlabel("full ramp T (ns)")
    axes.set_ylabel("energy per cycle over VA, VDD and inputs (fJ)")
    axes.set_title(plan.label("extracted").replace(", extracted", ""))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=120, format="png")
    pyplot.close(figure)


def write(results: list[Result], out: Path) -> list[Path]:
    """Every table and plot, all or none."""
    files = []
    for result in results:
        stem = result.plan.name
        for suffix, body in ((".csv", table(result)), (".fit.csv", fit_table(fit_rows(result)))):
            files.append((f"{stem}{suffix}", lambda path, body=body: path.write_text(body)))
        files.append((f"{stem}.png", lambda path, result=result: plot(result, path)))
    try:
        out.mkdir(parents=True, exist_ok=True)
        return together(out, files)
    except OSError as error:
        raise SweepError(f"--out: cannot write {error.filename}: {error.strerror}") from None


def summary(result: Result) -> list[str]:
    plan = result.plan
    lines = [f"sweep {plan.label('cycle')}: VA rises over T and falls over T back to back, with "
             f"{LOW_WINDOW:g} ns of VA low in each cycle. Energy is over VA, VDD and the inputs, the losses of "
             "the power-clock generator excluded",
             f"sweep {plan.label('model')}: R {result.resistance:.4g} ohm, C {result.capacitance * 1e15:.4g} fF, "
             f"R*C {result.resistance * result.capacitance * 1e9:.4g} ns, leakage {result.leakage_low * 1e9:.4g} nW "
             f"with VA low and {result.leakage_high * 1e9:.4g} nW with VA high"]
    for wave, found in result.fits.items():
        if result.bases.get(wave, 1.0) != 1.0:
            lines.append(f"sweep {plan.label(wave)}: every point at a step {result.bases[wave]:g} times finer")
        if found.measured is not None:
            ratio = model_ratio(result, wave)
            lines.append(f"sweep {plan.label(wave)}: slope {found.measured:.3f} from {found.first * 1e9:.4g} ns "
                         f"to {found.last * 1e9:.4g} ns ({found.count} points), expected {found.expected:.3f}, "
                         f"paper {found.paper:g}, energy {ratio:.3f} of the equations' at worst")
        if found.miss:
            lines.append(f"sweep {plan.label(wave)}: miss, {found.miss}")
    return lines


def main(argv=None, command: str = "ngspice") -> int:
    parser = Parser(prog="otadi sweep", description=__doc__)
    parser.add_argument("cell", help="a power-clocked cell")
    parser.add_argument("--load", required=True, help="capacitance of each output rail, for example 2p or 500f")
    parser.add_argument("--ramp", required=True, help="shortest and longest full ramp, for example 0.5n:200n")
    parser.add_argument("--points", default="17", help="ramps, log-spaced (default 17, at least 3)")
    parser.add_argument("--wave", default="both", help="sine, trapezoid or both")
    parser.add_argument("--corner", default="typ", help="typ or slow")
    parser.add_argument("--coupling", default="0", help="share of the load between Y and Y_N (default 0)")
    parser.add_argument("--out", default="build/study", help="folder for the table and the plot")
    parser.add_argument("--build", default="build", help="folder with gds/ or extracted/")
    parser.add_argument("--no-extract", action="store_true", help="use the netlist already in BUILD/extracted")
    parser.add_argument("--jobs", default=str(len(os.sched_getaffinity(0))),
                        help="ngspice runs at once (default: the cores this process may use)")

    # Every argument before any run
    try:
        arguments = parser.parse_args(argv)
        cell = swept_cell(arguments.cell)
        load = quantity(arguments.load, "F", "--load") * 1e12
        shortest, longest = ramp_range(arguments.ramp)
        if not re.fullmatch(r"[0-9]+", arguments.points) or int(arguments.points) < FEWEST_POINTS:
            raise Refused(f"--points {arguments.points}: at least {FEWEST_POINTS}")
        if arguments.wave not in (*WAVES, "both"):
            raise Refused(f"--wave {arguments.wave}: sine, trapezoid or both")
        if arguments.corner not in CORNERS:
            raise Refused(f"--corner {arguments.corner}: not a corner (known: {', '.join(CORNERS)})")
        try:
            coupling = float(arguments.coupling)
        except ValueError:
            raise Refused(f"--coupling {arguments.coupling}: not a number") from None
        if not 0 <= coupling < 1:
            raise Refused(f"--coupling {arguments.coupling}: outside 0 to 1")
        if not re.fullmatch(r"[0-9]+", arguments.jobs) or int(arguments.jobs) < 1:
            raise Refused(f"--jobs {arguments.jobs}: at least 1")
        build = Path(arguments.build)
        part = "extracted" if arguments.no_extract else "gds"
        if not (build / part).is_dir():
            raise Refused(f"--build: no {part}/ in {arguments.build}")
        out = writable(arguments.out, "--out")
    except Refused as refusal:
        print(f"otadi sweep: {refusal}", file=sys.stderr)
        return 2

    started = time.monotonic()
    waves = WAVES if arguments.wave == "both" else (arguments.wave,)
    try:
        if not arguments.no_extract:
            if shutil.which("signoff") is None:
                raise CharError("signoff is not on PATH, so nothing can be extracted")
            extract([cell.name], build, lambda line: print(line, flush=True))
        corner = CORNERS[arguments.corner]
        plan = Plan(cell, corner, load, coupling, waves, spaced(shortest, longest, int(arguments.points)),
                    netlist(build / "extracted", cell.name, corner.name))
        workers = Workers(build / "sweep" / plan.name, int(arguments.jobs), command)
        (result,) = sweep([plan], workers, lambda line: print(line, flush=True))
        written = write([result], out)
    except (CharError, SweepError) as error:
        print(f"otadi sweep: {error}", file=sys.stderr)
        return 1
    for line in summary(result):
        print(line)
    for path in written:
        print(f"wrote {path}")
    print(f"sweep: {time.monotonic() - started:.0f} s with {arguments.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
