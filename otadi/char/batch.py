"""One ngspice process for many runs of one cell, corner and kind, with alter between them."""

import re

from .. import ngspice
from ..circuit import Cell
from . import CharError, Corner
from .decks import SOLVERS, Run, number, ports

NETLIST = "cell.spice"
START = "otadi run {}"
END = "otadi end {}"
FINISHED = "otadi batch finished"

# ngspice's statistics count the accepted time points of every transient since
# the process started, so the count of one run is the difference from the one before.
ACCEPTED = re.compile(r"^Accepted timepoints = (\d+)\s*$")
MARKER = re.compile(r"^otadi (run|end) (\d+)\s*$")


def source_name(pin: str) -> str:
    return f"v{pin}".lower()


def capacitor_name(pin: str) -> str:
    return f"c{pin}".lower()


def coupling_name(first: str, second: str) -> str:
    return f"ck{first}_{second}".lower()


def vector(points, scale: float) -> str:
    """A PWL vector in seconds for alter; a level is held from 0 to 1 s."""
    if len(points) == 1:
        points = [points[0], (1e9, points[0][1])]
    return " ".join(f"{number(time * scale)} {number(value)}" for time, value in points)


def deck(cell: Cell, corner: Corner, kind: str, runs: list[Run]) -> str:
    """Every run of the batch in one control block, the sources and loads altered before each."""
    if not runs:
        raise CharError(f"{cell.name} at {corner.name}, {kind}: a batch without runs")
    pins = sorted(runs[0].sources)
    outputs = sorted({pin for run in runs for pin in run.loads})
    pairs = sorted({(first, second) for run in runs for first, second, _ in run.couplings})
    for run in runs:
        if run.kind != kind:
            raise CharError(f"{run.label}: a {run.kind} run in a batch of {kind}")
        if sorted(run.sources) != pins:
            raise CharError(f"{run.label}: drives {', '.join(run.sources)}, the batch {', '.join(pins)}")
        if run.finer != runs[0].finer:
            raise CharError(f"{run.label}: a run {run.finer:g} times finer in a batch {runs[0].finer:g} times finer")
        if run.stop > 0 and sorted(run.loads) != outputs:
            raise CharError(f"{run.label}: loads {', '.join(sorted(run.loads))}, the batch {', '.join(outputs)}")
        if run.stop > 0 and sorted((first, second) for first, second, _ in run.couplings) != pairs:
            raise CharError(f"{run.label}: couples other outputs than the rest of the batch")

    solver = SOLVERS[kind]
    lines = [
        f"* otadi batch: {cell.name} at {corner.name}, {kind}, {len(runs)} runs",
        f".lib cornerMOSlv.lib {corner.models}",
        f".include {NETLIST}",
        f".temp {number(corner.temperature)}",
        f".option method={solver.method} reltol={solver.reltol:g} trtol={solver.trtol / runs[0].finer:g}",
        "",
        f"X1 {ports(cell)} {cell.name}",
        f"VVDD VDD 0 {number(corner.vdd)}",
    ]
    lines += [f"V{pin} {pin} 0 PWL(0 0 1 0)" for pin in pins]
    lines += [f"C{pin} {pin} 0 1f" for pin in outputs]
    lines += [f"{coupling_name(first, second).upper()} {first} {second} 1f" for first, second in pairs]
    lines += ["", ".control", "set num_threads=1", "option noinit"]
    for number_, run in enumerate(runs):
        lines.append(f'echo "{START.format(number_)}"')
        lines.append(f"* run {number_}: {run.label}")
        for pin in pins:
            points = run.sources[pin]
            lines.append(f"alter @{source_name(pin)}[pwl] = [ {vector(points, 1e-9)} ]")
        if run.stop > 0:
            for pin in outputs:
                lines.append(f"alter @{capacitor_name(pin)}[capacitance] = {number(run.loads[pin] * 1e-12)}")
            for first, second, value in run.couplings:
                lines.append(f"alter @{coupling_name(first, second)}[capacitance] = {number(value * 1e-12)}")
            lines.append(f"tran {number(run.step / 10)}n {number(run.stop)}n 0 {number(run.step)}n")
            lines.append("rusage accept")
        else:
            lines.append("op")
        lines += list(run.measures)
        lines.append("destroy all")
        lines.append(f'echo "{END.format(number_)}"')
    lines += [f'echo "{FINISHED}"', ".endc", ".end", ""]
    return "\n".join(lines)


def sections(text: str, runs: list[Run]) -> list[list[str]]:
    """The printed lines of each run, between its markers."""
    found = [None] * len(runs)
    current, lines = None, []
    for line in text.splitlines():
        marker = MARKER.match(line.strip())
        if marker:
            which, position = marker.group(1), int(marker.group(2))
            if position >= len(runs):
                raise CharError(f"{runs[-1].label}: the batch printed a marker for run {position} of {len(runs)}")
            if which == "run":
                current, lines = position, []
            elif current == position:
                found[position] = lines
                current = None
            continue
        if current is not None:
            lines.append(line.rstrip())
        elif ngspice.FAILURE_LINE.search(line):
            raise CharError(f"{runs[0].label}: ngspice reported outside a run: {line.strip()}")
    return found


def read(text: str, runs: list[Run], status: int) -> list[tuple[dict, int]]:
    """Values and accepted time points of each run, in order.

    A run whose markers are missing, whose values cannot be read, or a transient
    that prints no accepted-point count, stops the batch with its label."""
    found = sections(text, runs)
    results = []
    accepted = 0
    for run, lines in zip(runs, found):
        if lines is None:
            ended = f"ngspice exited with status {status}" if status else "ngspice ended"
            raise CharError(f"{run.label}: the batched process ended before this run ({ended})")
        try:
            values = ngspice.parse("\n".join(lines), run.names)
        except ngspice.NgspiceError as error:
            raise CharError(f"{run.label}: {error}") from None
        counts = [int(match.group(1)) for match in map(ACCEPTED.match, lines) if match]
        if run.stop > 0:
            if len(counts) != 1:
                raise CharError(f"{run.label}: the run printed {len(counts)} accepted-point counts, expected one")
            if counts[0] <= accepted:
                raise CharError(f"{run.label}: the accepted-point count fell from {accepted} to {counts[0]}")
            points, accepted = counts[0] - accepted, counts[0]
        else:
            if counts:
                raise CharError(f"{run.label}: an operating point printed an accepted-point count")
            points = 0
        results.append((values, points))
    if status != 0:
        raise CharError(f"{runs[-1].label}: ngspice exited with status {status} after the last run")
    if FINISHED not in text:
        raise CharError(f"{runs[-1].label}: the batched process ended before its end marker")
    return results
