"""Sources, loads and measurements of the characterisation decks."""

import re

from ..circuit import Cell
from . import FULL_PER_TRANSITION, HIGH, LOW, MIDDLE, CharError, Corner
from .runner import NETLIST, Run

# Solver settings. Runs that integrate energy take reltol 1e-4. Runs that only
# time edges take signoff's reltol 1e-3 and trtol 0.15: the default trtol of 7
# left slews of 20 to 40 ps at 1 fF up to 20% slow against signoff's runs.
ENERGY_RELTOL = 1e-4
TIMING_RELTOL = 1e-3
TIMING_TRTOL = 0.15
DEFAULT_TRTOL = 7.0
VA_ARC_STEPS = 200
TIMING_STEPS = 200
SEARCH_STEPS = 200
SETTLE = 2.0


def number(value: float) -> str:
    return f"{value:.6g}"


def pwl(points: list[tuple[float, float]]) -> str:
    """A PWL source from (ns, V) points."""
    return "PWL(" + " ".join(f"{number(time)}n {number(level)}" for time, level in points) + ")"


def ramp(start: float, transition: float, low: float, high: float) -> list[tuple[float, float]]:
    return [(start, low), (start + transition * FULL_PER_TRANSITION, high)]


def evaluate(expression: str, levels: dict[str, bool]) -> bool:
    text = re.sub(r"[A-Za-z_]\w*", lambda match: f"levels[{match.group(0)!r}]", expression)
    text = text.replace("&", " and ").replace("|", " or ").replace("!", " not ").replace("~", " not ")
    try:
        return bool(eval(text, {"__builtins__": {}}, {"levels": levels}))
    except (KeyError, SyntaxError) as error:
        raise CharError(f"cannot evaluate {expression!r}: {error}") from None


def node(pin: str) -> str:
    return "0" if pin == "VSS" else pin


def base(cell: Cell, corner: Corner, title: str) -> dict:
    return {
        "TITLE": title,
        "LIB": corner.models,
        "NETLIST": NETLIST,
        "TEMP": corner.temperature,
        "PINS": " ".join(node(pin) for pin in cell.ports),
        "CELL": cell.name,
        "VDD": corner.vdd,
    }


def sources(waves: dict[str, str | float]) -> str:
    lines = []
    for pin, wave in waves.items():
        lines.append(f"V{pin} {pin} 0 {wave if isinstance(wave, str) else number(wave)}")
    return "\n".join(lines)


def loads(capacitances: dict[str, float]) -> str:
    return "\n".join(f"C{pin} {pin} 0 {number(value)}p" for pin, value in capacitances.items())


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

    def text(self) -> str:
        return "\n".join(self.lines)


def transient(cell: Cell, corner: Corner, label: str, title: str, waves: dict, capacitances: dict,
              measures: Measures, stop: float, largest_step: float, reltol: float,
              trtol: float = DEFAULT_TRTOL) -> Run:
    values = base(cell, corner, title)
    values.update({
        "RELTOL": reltol,
        "TRTOL": trtol,
        "SOURCES": sources(waves),
        "LOADS": loads(capacitances),
        "STEP": f"{number(largest_step / 10)}n",
        "TSTOP": f"{number(stop)}n",
        "TMAX": f"{number(largest_step)}n",
        "MEASURES": measures.text(),
    })
    return Run(label, "transient.cir", values, tuple(measures.names))


def operating_point(cell: Cell, corner: Corner, label: str, title: str, waves: dict,
                    measures: Measures) -> Run:
    values = base(cell, corner, title)
    values.update({"SOURCES": sources(waves), "MEASURES": measures.text()})
    return Run(label, "op.cir", values, tuple(measures.names))
