"""Liberty views of the extracted cells at one corner."""

import re
from dataclasses import dataclass, field

from ..liberty import CellView, Pin, Power, Table, Timing
from ..study.strip import rated_load
from . import (CHECK_POINTS, CONSTRAINED_TRANSITIONS, DATA_TRANSITIONS, STATIC_LOADS,
               STATIC_TRANSITIONS, VA_TRANSITIONS, CharError, Corner, loads)
from .arcs import (POWER_CLOCK, Setting, capacitance, charges, data_arc, data_edges, leakage, legal_states,
                   output_level, related_pin, sensitising, static_arc, va_arc, when)
from .constraints import HOLD, MOST_STEPS, SETUP, TOLERANCE_SHARE, check_searches, model, searches, table
from .decks import CAPACITANCE, DATA_ARCS, KINDS, LEAKAGE, SOLVERS, STATIC_ARCS, VA_ARCS
from .runner import single

SIZE = re.compile(r"^MACRO (\w+)\n(?:.*\n)*?  SIZE ([\d.]+) BY ([\d.]+) ;", re.M)


@dataclass
class Plan:
    """The tasks of one cell, each with its kind and key, and how to assemble their results.

    The setup searches are searched together with their partner hold searches."""

    tasks: list = field(default_factory=list)
    searches: list = field(default_factory=list)
    assemble: object = None

    def add(self, kind: str, task) -> int:
        self.tasks.append((kind, len(self.tasks), task))
        return len(self.tasks) - 1


def areas(lef_text: str) -> dict[str, float]:
    return {name: round(float(width) * float(height), 6) for name, width, height in SIZE.findall(lef_text)}


def grid(first, second, value) -> tuple[tuple[float, ...], ...]:
    return tuple(tuple(value(a, b) for b in second) for a in first)


def table_of(template, index_1, index_2, value) -> Table:
    return Table(template, tuple(index_1), tuple(index_2), grid(index_1, index_2, value))


def rated_pf(setting: Setting) -> float:
    return rated_load(setting.cell) * 1e12


# Single runs

def pin_charges(setting: Setting, pins, state, clock):
    return single(capacitance(setting, pins, state, clock),
                  lambda values: charges(values, pins, setting.corner.vdd))


def leakage_of(setting: Setting, state, clock):
    return single(leakage(setting, state, clock), lambda values: values["leakage_pw"])


# Power-clocked cells

def va_delays(result) -> tuple[float, float]:
    return result["rise_delay"], result["fall_delay"]


def data_delays(result) -> tuple[float, float]:
    return result[0]["delay"], result[1]["delay"]


def worst_of(ran, delays, edge):
    """The result with the largest delay on one edge, 0 rising and 1 falling."""
    return max(ran, key=lambda result: delays(result)[edge])


def slowest(states, load_index, delays, arc, convert=None):
    """Runs every state at the smallest and the largest load, then the other loads for the
    states that were slowest on either edge at either end.

    Returns, for each load, the results of every state run there. signoff's arcs check
    wants each table to hold the slowest side state's delay of its own edge, and on
    ao21_x1 the slowest state differed between the edges and between 1 fF and the
    largest load."""
    convert = convert or (lambda values, state, load: values)

    def task():
        if not states:
            raise CharError("no state to run an arc in")
        ends = (load_index[0], load_index[-1])
        keys = [(number, load) for load in ends for number in range(len(states))]
        answers = yield [arc(states[number], load) for number, load in keys]
        probes = {key: convert(values, *key) for key, values in zip(keys, answers)}
        chosen = sorted({max(range(len(states)), key=lambda number: delays(probes[number, load])[edge])
                         for load in ends for edge in (0, 1)})
        keys = [(number, load) for load in load_index[1:-1] for number in chosen]
        if keys:
            answers = yield [arc(states[number], load) for number, load in keys]
            probes.update({key: convert(values, *key) for key, values in zip(keys, answers)})
        return {load: [probes[number, load] for number in range(len(states)) if (number, load) in probes]
                for load in load_index}
    task.runs = 2 * len(states) + min(4, len(states)) * (len(load_index) - 2)
    return task


def clocked(setting: Setting, area: float) -> Plan:
    cell = setting.cell
    plan = Plan()
    load_index = setting.loads
    delay_template = f"delay_{cell.name}"
    data_template = f"delay_{cell.name}_data"
    power_template = f"power_{cell.name}"

    va_runs = {}
    for output in cell.outputs:
        driven = [state for state in legal_states(cell) if output_level(cell, output, state)]
        for transition in VA_TRANSITIONS:
            va_runs[output, transition] = plan.add(VA_ARCS, slowest(
                driven, load_index, va_delays,
                lambda state, load, output=output, transition=transition:
                va_arc(setting, output, state, transition, load)))

    data_runs = {}
    for pair in cell.pairs:
        for output in cell.outputs:
            sides = sensitising(cell, pair, output)
            for transition in DATA_TRANSITIONS:
                data_runs[pair, output, transition] = plan.add(DATA_ARCS, slowest(
                    sides, load_index, data_delays,
                    lambda state, load, pair=pair, output=output, transition=transition:
                    data_arc(setting, pair, output, state, transition, load)[0],
                    lambda values, number, load, pair=pair, output=output, sides=sides, transition=transition:
                    data_edges(values, data_arc(setting, pair, output, sides[number], transition, load)[1])))

    capacitance_runs = []
    for pair in cell.pairs:
        for state in legal_states(cell):
            if state[pair[0]]:
                continue
            for clock in (False, True):
                capacitance_runs.append(plan.add(CAPACITANCE, pin_charges(setting, pair, state, clock)))
    for state in legal_states(cell):
        capacitance_runs.append(plan.add(CAPACITANCE, pin_charges(setting, (POWER_CLOCK,), state, None)))

    leakage_runs = {}
    for state in legal_states(cell):
        for clock in (False, True):
            leakage_runs[when(state, clock)] = plan.add(LEAKAGE, leakage_of(setting, state, clock))

    plan.searches = searches(cell, SETUP) + check_searches(cell, SETUP)

    def assemble(results, found):
        pins = []
        measured = {}
        for position in capacitance_runs:
            for pin, values in results[position].items():
                measured.setdefault(pin, []).extend(values)
        for pin in list(cell.inputs) + [POWER_CLOCK]:
            pins.append(Pin(pin, "input", capacitance=sum(measured[pin]) / len(measured[pin]),
                            clock=pin == POWER_CLOCK,
                            max_transition=VA_TRANSITIONS[-1] if pin == POWER_CLOCK else DATA_TRANSITIONS[-1]))

        constraints = {}
        for pair in cell.pairs:
            for kind, timing_type in ((SETUP, "setup_rising"), (HOLD, "hold_falling")):
                rising = Table(f"constraint_{cell.name}", CONSTRAINED_TRANSITIONS, VA_TRANSITIONS,
                               table(found, kind, pair, True))
                falling = Table(f"constraint_{cell.name}", CONSTRAINED_TRANSITIONS, VA_TRANSITIONS,
                                table(found, kind, pair, False))
                # Against the power-clock pin of the stage that the pair feeds (finding C2)
                stage = cell.stages[pair[0]]
                constraints.setdefault(pair[0], []).append(Timing(
                    stage, timing_type, {"rise_constraint": rising, "fall_constraint": falling}))
                constraints.setdefault(pair[1], []).append(Timing(
                    stage, timing_type, {"rise_constraint": falling, "fall_constraint": rising}))
        for pin in pins:
            pin.timings = constraints.get(pin.name, [])

        for output in cell.outputs:
            def worst(figure, transition, load):
                ran = results[va_runs[output, transition]][load]
                edge = 0 if figure.startswith("rise") else 1
                return worst_of(ran, va_delays, edge)[figure]

            tables = {
                name: table_of(delay_template, VA_TRANSITIONS, load_index,
                               lambda transition, load, figure=figure: worst(figure, transition, load))
                for name, figure in (("cell_rise", "rise_delay"), ("rise_transition", "rise_slew"),
                                     ("cell_fall", "fall_delay"), ("fall_transition", "fall_slew"))}
            timings = [Timing(POWER_CLOCK, "combinational", tables, sense="positive_unate")]
            # Both energy tables from one state, the one that dissipates most, since each
            # alone carries about plus or minus C V^2 / 2 of that state's own nodes (review F4).
            def energy(figure, transition, load):
                ran = results[va_runs[output, transition]][load]
                return max(ran, key=lambda result: result["rise_energy"] + result["fall_energy"])[figure]

            power = Power(POWER_CLOCK,
                          table_of(power_template, VA_TRANSITIONS, load_index,
                                   lambda transition, load: energy("rise_energy", transition, load)),
                          table_of(power_template, VA_TRANSITIONS, load_index,
                                   lambda transition, load: energy("fall_energy", transition, load)))

            for pair in cell.pairs:
                related = related_pin(cell, pair, output)
                after = sensitising(cell, pair, output)[0]
                high = dict(after, **{related: True, pair[1] if related == pair[0] else pair[0]: False})
                sense = "positive_unate" if output_level(cell, output, high) else "negative_unate"

                def data_worst(edge, figure, transition, load):
                    ran = results[data_runs[pair, output, transition]][load]
                    return worst_of(ran, data_delays, edge)[edge][figure]

                tables = {
                    name: table_of(data_template, DATA_TRANSITIONS, load_index,
                                   lambda transition, load, edge=edge, figure=figure:
                                   data_worst(edge, figure, transition, load))
                    for name, edge, figure in (("cell_rise", 0, "delay"), ("rise_transition", 0, "slew"),
                                               ("cell_fall", 1, "delay"), ("fall_transition", 1, "slew"))}
                timings.append(Timing(related, "combinational", tables, sense=sense))

            function = cell.functions[output].replace("~", "!")
            pins.append(Pin(output, "output", function=function, max_capacitance=load_index[-1],
                            timings=timings, powers=[power]))

        leakages = [(state, results[position]) for state, position in leakage_runs.items()]
        return CellView(cell.name, area, pins, leakages)

    plan.assemble = assemble
    return plan


# Static cells

def static(setting: Setting, area: float) -> Plan:
    cell = setting.cell
    plan = Plan()
    vdd = setting.corner.vdd
    template = f"delay_{cell.name}"
    power_template = f"power_{cell.name}"
    runs = {}
    for transition in STATIC_TRANSITIONS:
        for load in STATIC_LOADS:
            runs[transition, load] = plan.add(STATIC_ARCS, single(static_arc(setting, transition, load)))
    capacitance_runs = []
    for state in legal_states(cell):
        if state[cell.inputs[0]]:
            continue
        capacitance_runs.append(plan.add(CAPACITANCE, pin_charges(setting, (cell.inputs[0],), state, None)))
    leakage_runs = {}
    for state in legal_states(cell):
        leakage_runs[when(state)] = plan.add(LEAKAGE, leakage_of(setting, state, None))

    def assemble(results, found):
        pin = cell.inputs[0]
        measured = [value for position in capacitance_runs for value in results[position][pin]]
        pins = [Pin(pin, "input", capacitance=sum(measured) / len(measured),
                    max_transition=STATIC_TRANSITIONS[-1])]
        for number, output in enumerate(cell.outputs):
            rises = output_level(cell, output, {pin: True}, clock=True)
            rise_edge, fall_edge = ("first", "second") if rises else ("second", "first")
            tables = {
                name: table_of(template, STATIC_TRANSITIONS, STATIC_LOADS,
                               lambda transition, load, edge=edge, figure=figure:
                               results[runs[transition, load]][f"{output}_{edge}_{figure}"])
                for name, edge, figure in (("cell_rise", rise_edge, "delay"), ("rise_transition", rise_edge, "slew"),
                                           ("cell_fall", fall_edge, "delay"), ("fall_transition", fall_edge, "slew"))}
            powers = []
            if number == 0:
                # Each edge of the input charges one output, so the whole internal
                # energy of both edges is booked on the first output only.
                powers.append(Power(pin,
                                    table_of(power_template, STATIC_TRANSITIONS, STATIC_LOADS,
                                             lambda transition, load, edge=rise_edge:
                                             results[runs[transition, load]][f"{edge}_energy"] - load * vdd ** 2),
                                    table_of(power_template, STATIC_TRANSITIONS, STATIC_LOADS,
                                             lambda transition, load, edge=fall_edge:
                                             results[runs[transition, load]][f"{edge}_energy"] - load * vdd ** 2)))
            sense = "positive_unate" if rises else "negative_unate"
            pins.append(Pin(output, "output", function=cell.functions[output].replace("~", "!"),
                            max_capacitance=STATIC_LOADS[-1],
                            timings=[Timing(pin, "combinational", tables, sense=sense)], powers=powers))
        leakages = [(state, results[position]) for state, position in leakage_runs.items()]
        return CellView(cell.name, area, pins, leakages)

    plan.assemble = assemble
    return plan


# Cells without logic

def tap(setting: Setting, area: float) -> Plan:
    plan = Plan()
    plan.add(CAPACITANCE, pin_charges(setting, (POWER_CLOCK,), {}, None))

    def assemble(results, found):
        measured = results[0][POWER_CLOCK]
        return CellView(setting.cell.name, area,
                        [Pin(POWER_CLOCK, "input", capacitance=sum(measured) / len(measured))])

    plan.assemble = assemble
    return plan


def plan_for(setting: Setting, area: float) -> Plan:
    cell = setting.cell
    if cell.power_clocks and cell.outputs:
        return clocked(setting, area)
    if cell.outputs:
        return static(setting, area)
    return tap(setting, area)


def setting_loads(cell) -> tuple[float, ...]:
    if not cell.outputs:
        return ()
    if not cell.power_clocks:
        return STATIC_LOADS
    return loads(rated_load(cell) * 1e12)


# Report

def report_lines(corner: Corner, found: dict, counts: dict) -> list[str]:
    """found maps (cell name, search) to its result, counts each kind of run to its Count."""
    lines = [
        f"Corner {corner.name}: {corner.models}, {corner.vdd:g} V, {corner.temperature:g} C",
        "Work by kind of run: ngspice processes, runs and accepted time points. The points of a run are "
        "ngspice's 'rusage accept' count after its transient less the count before it in the same process",
    ]
    total = [0, 0, 0]
    for kind in KINDS:
        if kind not in counts:
            continue
        count = counts[kind]
        lines.append(f"Work of {kind}: {count.processes} processes, {count.runs} runs, {count.points} points")
        total = [total[0] + count.processes, total[1] + count.runs, total[2] + count.points]
    lines.append(f"Work in all: {total[0]} processes, {total[1]} runs, {total[2]} points")
    for kind in KINDS:
        if kind in counts:
            lines.append(f"Solver of {kind}: {SOLVERS[kind].describe()}")
    if found:
        taken = [item.runs for item in found.values()]
        moved = sum(1 for item in found.values() if item.moved)
        lines.append(f"Setup and hold searches: {len(found)}, each with two bracket ends, at most {MOST_STEPS} "
                     "interpolating steps and one baseline run shared by a setup search and its hold search, "
                     f"{sum(taken) / len(taken):.2f} runs on average and {max(taken)} at most besides the "
                     f"baseline, {moved} searches with a bracket end moved once")
        (cell, search), widest = max(found.items(), key=lambda item: item[1].tolerance)
        lines.append(f"Search tolerance: at most {widest.tolerance:.3g} ns ({cell} {search.describe()}), "
                     f"at most {TOLERANCE_SHARE * 64:g}/64 of the analytic bracket, each value stored at the end "
                     "of its bracket where the energy rose 10% or less")
    for (cell, search), item in found.items():
        if (search.data_transition, search.va_transition) not in CHECK_POINTS:
            continue
        mine = {key: value for (name, key), value in found.items() if name == cell}
        value = model(mine, search.kind, search.pair, search.level, search.data_transition,
                      search.va_transition)
        lines.append(f"Model check {cell} {search.describe()}: searched {item.value:.3f} ns, "
                     f"one-slope model {value:.3f} ns, error {value - item.value:+.3f} ns, "
                     f"tolerance {item.tolerance:.3f} ns")
    return lines


MODEL_CHECK = re.compile(r"^Model check (\w+) (setup|hold) of (\w+) (rising|falling) at ([\d.]+) ns VA and "
                         r"([\d.]+) ns data: searched (-?[\d.]+) ns, one-slope model (-?[\d.]+) ns, "
                         r"error ([-+][\d.]+) ns, tolerance ([\d.]+) ns$")


def model_misses(text: str, least: int) -> list[str]:
    """Model checks of a report in which the model lies below its full search by more than
    the search's tolerance (finding C3). A report with fewer than least checks, or a check
    line that cannot be read, fails."""
    checks = [line for line in text.splitlines() if line.startswith("Model check")]
    if len(checks) < least:
        raise CharError(f"the report holds {len(checks)} model checks, expected at least {least}")
    misses = []
    for line in checks:
        match = MODEL_CHECK.match(line)
        if not match:
            raise CharError(f"unreadable model check: {line}")
        searched, modelled, tolerance = (float(match.group(number)) for number in (7, 8, 10))
        if modelled < searched - tolerance:
            misses.append(line)
    return misses
