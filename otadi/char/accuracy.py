"""The characteriser's time step against four and sixteen times finer steps at one point (finding H1).

Run as `python -m otadi.char.accuracy`, it prints the figures of both points of the
design review's finding H1 for doc/characterisation.rst."""

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from ..cells import cell as described
from . import CORNERS, SEARCHED_DATA, CharError
from .arcs import Setting, capacitance, charges, data_arc, data_edges, sensitising, va_arc
from .constraints import Search, cycle_energy, pair_task, run_kind, shared_baseline
from .decks import CAPACITANCE, DATA_ARCS, VA_ARCS
from .library import setting_loads
from .runner import Group, Workers, single

FINER = 4
FINEST = 16

# The rise plus fall sum within 5% of the four times finer step, which agrees
# within 2% with the sixteen times finer one. Every other value within the arcs
# check's tolerance of the four times finer step, 5% or 2 ps.
SUM_SHARE = 0.05
REFERENCE_SHARE = 0.02
VALUE_SHARE = 0.05
VALUE_NS = 0.002


@dataclass(frozen=True)
class Point:
    """A VA arc with its data state, a data arc edge and a search pair at one corner.

    data_arc names one more data arc by its pair, output, side state, transition and load."""

    cell: str
    corner: str
    output: str
    state: tuple
    transition: float
    load: float
    data_transition: float
    pair: tuple
    data_arc: tuple = ()


POINTS = {
    "adamp_x4": Point("adamp_x4", "typ", "Y", (("A", True), ("A_N", False)), 100.0, 2.0, 0.02, ("A", "A_N")),
    "ao21_x1": Point("ao21_x1", "slow", "Y", (("A1", True), ("A1_N", False), ("A2", True), ("A2_N", False),
                                              ("B", False), ("B_N", True)), 10.0, 0.035, 0.02, ("A1", "A1_N"),
                     # The delay of -70 ps that signoff's arcs check found 3.5 ps off at trtol 0.3
                     (("B", "B_N"), "Y_N", (("A1", True), ("A1_N", False), ("A2", False), ("A2_N", True)),
                      5.0, 0.001)),
}

# At slow and 100 ns ao21_x1's rise plus fall is 0.17 fJ, a third of a percent of
# either arc, the smallest share of any point checked.
LONG_POINT = replace(POINTS["ao21_x1"], transition=100.0, data_arc=())


def refined(make, factor: float):
    """A task whose runs take a largest step and a trtol factor times finer.

    Where the local error sets the step, a finer largest step alone would leave
    the run as it was."""
    def task():
        walk = make()
        runs = walk.send(None)
        while True:
            answer = yield [replace(run, step=run.step / factor, finer=factor) for run in runs]
            try:
                runs = walk.send(answer)
            except StopIteration as stop:
                return stop.value
    task.runs = getattr(make, "runs", 1)
    return task


def energy_sum(values: dict) -> float:
    return values["rise_energy"] + values["fall_energy"]


def relative(value: float, reference: float) -> float:
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise CharError(f"cannot compare {value!r} with {reference!r}")
    return abs(value - reference) / abs(reference)


def sum_misses(product: float, finer: float, finest: float) -> list[str]:
    """The rise plus fall sums of the three steps against the rule of finding H1."""
    misses = []
    if relative(product, finer) > SUM_SHARE:
        misses.append(f"the sum {product:.6g} pJ lies {100 * relative(product, finer):.2f}% from "
                      f"{finer:.6g} pJ at a {FINER} times finer step, more than {100 * SUM_SHARE:g}%")
    if relative(finer, finest) > REFERENCE_SHARE:
        misses.append(f"the reference {finer:.6g} pJ lies {100 * relative(finer, finest):.2f}% from "
                      f"{finest:.6g} pJ at a {FINEST} times finer step, more than {100 * REFERENCE_SHARE:g}%")
    return misses


def close(value: float, reference: float) -> bool:
    """Within the arcs check's tolerance, 5% or 2 ps, of the reference."""
    relative(value, reference)
    return abs(value - reference) <= max(VALUE_SHARE * abs(reference), VALUE_NS)


def setting_of(point: Point, build: Path) -> Setting:
    cell = described(point.cell)
    path = build / "extracted" / f"{point.cell}.spice"
    try:
        netlist = path.read_text()
    except OSError:
        raise CharError(f"{point.cell} at {point.corner}, accuracy: no extracted netlist {path}") from None
    return Setting(cell, CORNERS[point.corner], netlist, setting_loads(cell))


def sums(point: Point, build: Path, work: Path) -> tuple[float, float, float]:
    """The VA arc's rise plus fall sum at the product's step and at the finer steps."""
    setting = setting_of(point, build)
    workers = Workers(work, 1)
    run = va_arc(setting, point.output, dict(point.state), point.transition, point.load)
    return tuple(energy_sum(workers.drive(Group(setting, VA_ARCS, [refined(single(run), factor)]))[0])
                 for factor in (1, FINER, FINEST))


def figures(point: Point, build: Path, work: Path) -> dict:
    """Each figure at the product's step, and the energy sum also at the finer steps.

    Returns {"sum": (product, finer, finest), "values": [(name, product, finer)]}."""
    setting = setting_of(point, build)
    state = dict(point.state)
    workers = Workers(work, 1)

    def ran(kind, make, factor):
        return workers.drive(Group(setting, kind, [refined(make, factor)]))[0]

    arcs = {factor: ran(VA_ARCS, single(va_arc(setting, point.output, state, point.transition, point.load)),
                        factor) for factor in (1, FINER, FINEST)}

    side = sensitising(setting.cell, point.pair, point.output)[0]
    run, rises = data_arc(setting, point.pair, point.output, side, point.data_transition, point.load)
    edges = {factor: ran(DATA_ARCS, single(run, lambda values: data_edges(values, rises)), factor)
             for factor in (1, FINER)}
    extra = {}
    if point.data_arc:
        pair, output, held, transition, load = point.data_arc
        other = dict(held, **{pair[0]: False, pair[1]: True})
        run, more = data_arc(setting, pair, output, other, transition, load)
        extra = {factor: ran(DATA_ARCS, single(run, lambda values: data_edges(values, more)), factor)
                 for factor in (1, FINER)}

    pins = point.pair
    pin_run = capacitance(setting, pins, side, True)
    measured = {factor: ran(CAPACITANCE, single(pin_run, lambda values: charges(values, pins,
                                                                               setting.corner.vdd)), factor)
                for factor in (1, FINER)}

    setup = Search("setup", point.pair, True, point.transition, SEARCHED_DATA)
    found = {factor: ran(run_kind(setup), pair_task(setting, setup), factor) for factor in (1, FINER)}
    baseline = {factor: ran(run_kind(setup), single(shared_baseline(setting, setup)), factor)
                for factor in (1, FINER, FINEST)}
    cycles = {window: tuple(cycle_energy(baseline[factor], setting.corner.vdd, f"{window}_")
                            for factor in (1, FINER, FINEST)) for window in ("setup", "hold")}

    values = []
    for name in ("rise_delay", "fall_delay", "rise_slew", "fall_slew"):
        values.append((f"VA arc {name}", arcs[1][name], arcs[FINER][name]))
    for edge, title in ((0, "rising"), (1, "falling")):
        for name in ("delay", "slew"):
            values.append((f"data arc {title} {name}", edges[1][edge][name], edges[FINER][edge][name]))
    for edge, title in ((0, "rising"), (1, "falling")) if extra else ():
        for name in ("delay", "slew"):
            values.append((f"data arc {point.data_arc[0][0]} to {point.data_arc[1]} {title} {name}",
                           extra[1][edge][name], extra[FINER][edge][name]))
    for pin in pins:
        for number, edge in enumerate(("first", "second")):
            values.append((f"capacitance of {pin}, {edge} edge", measured[1][pin][number],
                           measured[FINER][pin][number]))
    for number, kind in enumerate(("setup", "hold")):
        values.append((f"{kind} at {point.transition:g} ns VA", found[1][number].value,
                       found[FINER][number].value))
    return {"sum": tuple(energy_sum(arcs[factor]) for factor in (1, FINER, FINEST)), "values": values,
            "cycles": cycles}


def lines(point: Point, result: dict) -> list[str]:
    product, finer, finest = result["sum"]
    text = [f"{point.cell} at {point.corner}, VA to {point.output} at {point.transition:g} ns and "
            f"{point.load:g} pF: rise plus fall {1e3 * product:.3f} fJ, {1e3 * finer:.3f} fJ at a {FINER} "
            f"times finer step ({100 * relative(product, finer):.2f}%), {1e3 * finest:.3f} fJ at {FINEST} "
            f"times ({100 * relative(finer, finest):.2f}% from the {FINER} times finer)"]
    for window, (first, second, third) in result["cycles"].items():
        text.append(f"{point.cell} at {point.corner}, {window} window of the search baseline at "
                     f"{point.transition:g} ns VA: cycle {1e3 * first:.3f} fJ, {1e3 * second:.3f} fJ at {FINER} times "
                     f"({100 * relative(first, second):.2f}%), {1e3 * third:.3f} fJ at {FINEST} times "
                     f"({100 * relative(second, third):.2f}%)")
    worst = max(result["values"], key=lambda item: abs(item[1] - item[2]) / max(abs(item[2]), 1e-30))
    text.append(f"{point.cell} at {point.corner}, largest difference of another value: {worst[0]} "
                f"{worst[1]:.6g} against {worst[2]:.6g} ({100 * relative(worst[1], worst[2]):.2f}%)")
    for name, value, reference in result["values"]:
        if not close(value, reference):
            text.append(f"{point.cell} at {point.corner}, {name}: {value:.6g} against {reference:.6g}, "
                        "beyond 5% and 2 ps")
    return text


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m otadi.char.accuracy", description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build", help="folder with extracted/")
    parser.add_argument("--work", default="build/accuracy", help="run folder")
    arguments = parser.parse_args(argv)
    try:
        for name, point in POINTS.items():
            result = figures(point, Path(arguments.build), Path(arguments.work) / name)
            misses = sum_misses(*result["sum"])
            for cycle in result["cycles"].values():
                misses += sum_misses(*cycle)
            for line in lines(point, result) + misses:
                print(line, flush=True)
        found = sums(LONG_POINT, Path(arguments.build), Path(arguments.work) / "long")
        print(f"{LONG_POINT.cell} at {LONG_POINT.corner}, VA to {LONG_POINT.output} at "
              f"{LONG_POINT.transition:g} ns and {LONG_POINT.load:g} pF: rise plus fall "
              + ", ".join(f"{1e3 * value:.4f} fJ" for value in found) + f" at 1, {FINER} and {FINEST} times finer")
        for line in sum_misses(*found):
            print(line, flush=True)
    except CharError as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
