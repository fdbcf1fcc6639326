"""Runs of the characterisation: sources, loads, measurements and solver settings."""

import re
from dataclasses import dataclass

from ..circuit import Cell
from . import FULL_PER_TRANSITION, HIGH, LOW, MIDDLE, CharError, Corner

SETTLE = 2.0

# Kinds of run, in the order of the report. The runs of one cell, corner and
# kind share ngspice processes.
VA_ARCS = "VA arcs"
DATA_ARCS = "data arcs"
STATIC_ARCS = "static arcs"
CAPACITANCE = "capacitance"
LEAKAGE = "leakage"
SEARCHES = "setup and hold searches"
MODEL_CHECKS = "model checks"
KINDS = (VA_ARCS, DATA_ARCS, STATIC_ARCS, CAPACITANCE, LEAKAGE, SEARCHES, MODEL_CHECKS)

# Kinds of run of the energy sweep (otadi.study.sweep)
SWEEP = "energy sweep"
OPERATING = "operating points"


@dataclass(frozen=True)
class Solver:
    """Integration method, tolerances and the largest step as a share of the longer ramp.

    Ramps shorter than shortest take the step of a ramp that long, so that fast
    edges are left to the breakpoints and the error control."""

    method: str
    reltol: float
    trtol: float
    steps: int
    shortest: float = 0.0

    def largest_step(self, full: float) -> float:
        return max(full, self.shortest) / self.steps

    def describe(self) -> str:
        shortest = f" or of {self.shortest:g} ns" if self.shortest else ""
        return (f"{self.method}, reltol {self.reltol:g}, trtol {self.trtol:g}, largest step "
                f"1/{self.steps} of the longer ramp{shortest}")


# Runs that integrate energy are set by the sum of the rise and fall VA arcs,
# which is 40 fJ against 1.48 pJ for each arc of adamp_x4 at 2 pF (finding H1).
# Gear at 1/200 of the ramp put that sum 9% low. The trapezoidal rule with a
# tight local error is within 1% of a run at 1/3200 (doc/characterisation.rst).
ENERGY = Solver("trap", 1e-5, 0.1, 48, 5.0)

# Searches run windows many ramps long. Their ramps shorter than 50 ns take the
# step of a 50 ns ramp, which otadi.char.accuracy holds by the cycle energy of
# the shared baseline run at 10 ns, where that step is coarsest.
SEARCH = Solver("trap", 1e-5, 0.1, 48, 50.0)

# Data arcs only time edges. A ten times looser local error put adamp_x2's
# A_N-to-Y_N rise at a 50 ns slew and 500 fF 7.5% from a run at a 20 ps step,
# and a pin's charge 11% off on adamp_x4's A_N, so every kind takes 1e-5.
TIMING = Solver("trap", 1e-5, 0.1, 48, 50.0)

SOLVERS = {VA_ARCS: ENERGY, STATIC_ARCS: ENERGY, CAPACITANCE: ENERGY, SEARCHES: SEARCH,
           MODEL_CHECKS: SEARCH, DATA_ARCS: TIMING, LEAKAGE: TIMING, SWEEP: ENERGY, OPERATING: TIMING}


@dataclass(frozen=True)
class Run:
    """One transient (or, with stop 0, one operating point) of a batch.

    sources maps each driven pin to its PWL points in (ns, V), loads each output
    to its capacitance in pF to ground, couplings a pair of outputs to the
    capacitance between them in pF. The measures end in one printed 'name = value' for
    each of names. A run finer than 1 takes its solver's trtol divided by that
    factor, as the accuracy checks' references do."""

    label: str
    kind: str
    sources: dict
    loads: dict
    stop: float
    step: float
    measures: tuple
    names: tuple
    finer: float = 1.0
    couplings: tuple = ()


def number(value: float) -> str:
    return f"{value:.6g}"


def ramp(start: float, transition: float, low: float, high: float) -> list[tuple[float, float]]:
    return [(start, low), (start + transition * FULL_PER_TRANSITION, high)]


def level(value: float) -> list[tuple[float, float]]:
    return [(0.0, value)]


def evaluate(expression: str, levels: dict[str, bool]) -> bool:
    text = re.sub(r"[A-Za-z_]\w*", lambda match: f"levels[{match.group(0)!r}]", expression)
    text = text.replace("&", " and ").replace("|", " or ").replace("!", " not ").replace("~", " not ")
    try:
        return bool(eval(text, {"__builtins__": {}}, {"levels": levels}))
    except (KeyError, SyntaxError) as error:
        raise CharError(f"cannot evaluate {expression!r}: {error}") from None


def node(pin: str) -> str:
    return "0" if pin == "VSS" else pin


class Measures:
    """meas lines that end in one printed 'name = value' each."""

    def __init__(self, vdd: float):
        self.vdd = vdd
        self.lines = []
        self.names = []

    def crossing(self, name: str, pin: str, share: float, rising: bool, after: float = 0.0):
        edge = "RISE" if rising else "FALL"
        self.lines.append(f"meas tran {name} WHEN v({pin})={number(share * self.vdd)} {edge}=1 "
                          f"FROM={number(after)}n")

    def delay_and_slew(self, prefix: str, source: str, source_rising: bool, output: str,
                       output_rising: bool, after: float):
        self.crossing(f"{prefix}_in", source, MIDDLE, source_rising, after)
        self.crossing(f"{prefix}_out", output, MIDDLE, output_rising, after)
        first, last = (LOW, HIGH) if output_rising else (HIGH, LOW)
        self.crossing(f"{prefix}_a", output, first, output_rising, after)
        self.crossing(f"{prefix}_b", output, last, output_rising, after)
        self.result(f"{prefix}_delay", f"({prefix}_out - {prefix}_in) * 1e9")
        self.result(f"{prefix}_slew", f"({prefix}_b - {prefix}_a) * 1e9")

    def power(self, name: str, pins: list[str]):
        terms = " + ".join(f"v({node(pin)}) * i(v{pin})" for pin in pins)
        self.lines.append(f"let {name} = -({terms})")

    def energy(self, name: str, power: str, start: float, stop: float):
        self.lines.append(f"meas tran {name}_j INTEG {power} FROM={number(start)}n TO={number(stop)}n")
        self.result(name, f"{name}_j * 1e12")

    def result(self, name: str, expression: str):
        self.lines.append(f"let {name} = {expression}")
        self.lines.append(f'echo "{name} = $&{name}"')
        self.names.append(name)


def transient(label: str, kind: str, waves: dict, capacitances: dict, measures: Measures, stop: float,
              full: float) -> Run:
    sources = {pin: wave if isinstance(wave, list) else level(wave) for pin, wave in waves.items()}
    return Run(label, kind, sources, dict(capacitances), stop, SOLVERS[kind].largest_step(full),
               tuple(measures.lines), tuple(measures.names))


def operating_point(label: str, kind: str, waves: dict, measures: Measures) -> Run:
    sources = {pin: level(value) for pin, value in waves.items()}
    return Run(label, kind, sources, {}, 0.0, 0.0, tuple(measures.lines), tuple(measures.names))


def ports(cell: Cell) -> str:
    return " ".join(node(pin) for pin in cell.ports)


def corner_line(corner: Corner) -> str:
    return f"{corner.models}, {corner.vdd:g} V, {corner.temperature:g} C"
