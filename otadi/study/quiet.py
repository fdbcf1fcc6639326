"""Quiet sizing of split_x1 at schematic level against sg13g2_buf_8 from one input edge."""

from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import getpass
import itertools
import sys
import tempfile
import time
from pathlib import Path

from .. import cells, ngspice
from ..circuit import Cell
from ..schematic import spice
from .sizing import CORNERS, Corner, table

BENCH = Path(__file__).resolve().parents[2] / "benches" / "sizing" / "split_quiet.cir"
STDCELLS = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
NETLIST = "cell.spice"
JOBS_MAX = 2

SPLIT = "split_x1"
LOAD_CELL = "adamp_x4"

# Stages in signal order: Y_N from A, the inner node from A, Y from the inner node.
# The nFET and pFET of a stage share one width and one length.
STAGES = (("MN1", "MP1"), ("MN2", "MP2"), ("MN3", "MP3"))

# The narrowest finger that c4m-flexcell's ActiveColumnsCell draws in the row
# template; a narrower one needs a source/drain contact wider than its channel.
DRAWN_WIDTH_MIN = 0.40
SWEPT_WIDTHS = (0.40,)
SWEPT_LENGTHS = (0.13, 0.2, 0.3, 0.5, 0.7, 1.0)
# Uniform narrower fingers, run to state what the drawn minimum costs.
REFERENCE_WIDTHS = (0.15, 0.30)

SWEEP_CORNER = "slow"
REPORT_CORNERS = ("typ", "slow")

SETTLE_LIMIT = 8e-9
# The best candidates lie within a few percent of each other, which is less
# than the spread between the corners, so such scores count as equal.
SCORE_SPREAD = 0.05
RAIL_SHARE = 0.10
GRID = 10e-12
INPUT_RAMP = 50e-12
T_RISE = 1e-9
WINDOW = 20e-9
BUFFER_LOAD = 2e-12

# Metal2 per um from the kit's LibreLane configuration (LAYERS_RC, the OpenROAD
# fit): 2.53519e-3 kohm and 1.69121e-4 pF.
WIRE_LENGTH = 20.0
METAL2_OHM_PER_UM = 2.53519
METAL2_F_PER_UM = 1.69121e-16

# Known current ramp that each run passes through the same dI/dt lines.
RAMP_START = 0.3e-9
RAMP_TIME = 100e-12
RAMP_CURRENT = 100e-6
RAMP_TOLERANCE = 0.02

SETTLES = ("settle_y_rise", "settle_y_n_fall", "settle_y_fall", "settle_y_n_rise")
OUTPUTS = ("edge_rise", "edge_fall", *SETTLES, "out_of_band", "split_peak", "split_didt",
           "buffer_peak", "buffer_didt", "ramp_peak", "ramp_didt")


class QuietError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Stage:
    width: float
    length: float

    def __str__(self) -> str:
        return f"{self.width:g}/{self.length:g}"


@dataclasses.dataclass(frozen=True)
class Candidate:
    stages: tuple[Stage, Stage, Stage]

    @property
    def drawn(self) -> bool:
        return all(stage.width >= DRAWN_WIDTH_MIN - 1e-9 for stage in self.stages)

    @property
    def gate_area(self) -> float:
        return sum(2 * stage.width * stage.length for stage in self.stages)

    @property
    def tag(self) -> str:
        return "-".join(f"w{stage.width:g}l{stage.length:g}" for stage in self.stages)

    def __str__(self) -> str:
        return "  ".join(str(stage) for stage in self.stages)


# Circuit description

def description() -> Cell:
    return cells.cell(SPLIT)


def design(cell: Cell) -> Candidate:
    """The candidate that the circuit description holds."""
    stages = []
    for names in STAGES:
        try:
            devices = [cell.device(name) for name in names]
        except KeyError as error:
            raise QuietError(error.args[0]) from None
        sizes = {(device.width, device.length, device.fingers) for device in devices}
        if len(sizes) != 1:
            raise QuietError(f"{cell.name}: {' and '.join(names)} differ in size")
        width, length, fingers = sizes.pop()
        if fingers != 1:
            raise QuietError(f"{cell.name}: {names[0]} has {fingers} fingers, the sweep takes one")
        stages.append(Stage(width, length))
    return Candidate(tuple(stages))


def with_candidate(cell: Cell, candidate: Candidate) -> Cell:
    sizes = {name: stage for names, stage in zip(STAGES, candidate.stages) for name in names}
    missing = sorted(set(sizes) - {device.name for device in cell.devices})
    if missing:
        raise QuietError(f"{cell.name} has no device {missing[0]}")
    devices = tuple(
        dataclasses.replace(device, width=sizes[device.name].width, length=sizes[device.name].length)
        if device.name in sizes else device
        for device in cell.devices
    )
    return dataclasses.replace(cell, devices=devices)


def candidates() -> list[Candidate]:
    swept = [
        Candidate(tuple(Stage(width, length) for length in lengths))
        for width in SWEPT_WIDTHS
        for lengths in itertools.product(SWEPT_LENGTHS, repeat=len(STAGES))
    ]
    reference = [
        Candidate((Stage(width, length),) * len(STAGES))
        for width in REFERENCE_WIDTHS for length in SWEPT_LENGTHS
    ]
    designed = design(description())
    return swept + reference + ([designed] if designed not in swept + reference else [])


# Runs

@dataclasses.dataclass(frozen=True)
class Run:
    candidate: Candidate
    corner: Corner

    @property
    def name(self) -> str:
        return f"split_quiet-{self.corner.name}-{self.candidate.tag}"

    def netlist(self) -> str:
        return spice(with_candidate(description(), self.candidate)) + spice(cells.cell(LOAD_CELL))

    def values(self, kit: Path) -> dict[str, str]:
        corner = self.corner
        t_fall = T_RISE + WINDOW
        values = {
            "section": corner.section,
            "temp": corner.temp,
            "vdd": corner.vdd,
            "subckt": SPLIT,
            "stdcells": str(kit / STDCELLS),
            "t_rise": T_RISE,
            "t_rise_end": T_RISE + INPUT_RAMP,
            "t_fall": t_fall,
            "t_fall_end": t_fall + INPUT_RAMP,
            "t_stop": t_fall + WINDOW,
            "wire_half_r": METAL2_OHM_PER_UM * WIRE_LENGTH / 2,
            "wire_c": METAL2_F_PER_UM * WIRE_LENGTH,
            "rated_load": cells.cell(LOAD_CELL).rated_load_pf * 1e-12,
            "buffer_load": BUFFER_LOAD,
            "grid": GRID,
            "rail_share": RAIL_SHARE,
            "t_ramp": RAMP_START,
            "t_ramp_end": RAMP_START + RAMP_TIME,
            "i_ramp": RAMP_CURRENT,
        }
        return {key: value if isinstance(value, str) else f"{value:.6g}" for key, value in values.items()}


def run_deck(run: Run, out: Path, command: str = "ngspice") -> dict[str, float]:
    kit = ngspice.kit()
    try:
        netlist, values = run.netlist(), run.values(kit)
    except (QuietError, cells.DescriptionError) as error:
        raise QuietError(f"{run.name}: {error}") from None
    return ngspice.run(out / run.name, BENCH, values, OUTPUTS, {NETLIST: netlist}, command)


def run_all(runs: list[Run], out: Path, jobs: int) -> tuple[dict[Run, dict[str, float]], list[str]]:
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_deck, run, out): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            run = futures[future]
            try:
                results[run] = future.result()
            except (QuietError, ngspice.NgspiceError) as error:
                failures.append(str(error))
                print(f"FAILED {error}", file=sys.stderr, flush=True)
    return results, failures


# Checks

def settle(values: dict[str, float]) -> float:
    """Worst settling time of both rails on both edges; infinite when a rail ends outside its band."""
    if values["out_of_band"] != 0:
        return float("inf")
    return max(values[name] for name in SETTLES)


def settles(values: dict[str, float], limit: float = SETTLE_LIMIT) -> bool:
    return settle(values) <= limit


def ratios(values: dict[str, float]) -> tuple[float, float]:
    """Peak current and peak dI/dt of the splitter over those of the buffer."""
    for name in ("buffer_peak", "buffer_didt"):
        if not values[name] > 0:
            raise QuietError(f"{name} is {values[name]:g}, the buffer did not switch")
    return values["split_peak"] / values["buffer_peak"], values["split_didt"] / values["buffer_didt"]


def score(values: dict[str, float]) -> float:
    return max(ratios(values))


def ramp_error(values: dict[str, float]) -> float:
    """Largest relative error of the known ramp's peak and slope."""
    return max(abs(values["ramp_peak"] / RAMP_CURRENT - 1),
               abs(values["ramp_didt"] / (RAMP_CURRENT / RAMP_TIME) - 1))


def choose(results: dict[Candidate, dict[str, float]], limit: float = SETTLE_LIMIT) -> Candidate | None:
    """The drawn candidate that settles with the smallest larger ratio to the buffer.

    Scores within SCORE_SPREAD of the best count as equal, and of those the
    smallest gate area is taken.
    """
    eligible = [candidate for candidate, values in results.items() if candidate.drawn and settles(values, limit)]
    if not eligible:
        return None
    best = min(score(results[candidate]) for candidate in eligible)
    equal = [candidate for candidate in eligible if score(results[candidate]) <= best * (1 + SCORE_SPREAD)]
    return min(equal, key=lambda candidate: (candidate.gate_area, score(results[candidate]), candidate.tag))


# Report

def row(candidate: Candidate, corner: str, values: dict[str, float]) -> list[str]:
    peak_ratio, didt_ratio = ratios(values)
    worst = settle(values)
    return [str(candidate), corner, "out of band" if worst == float("inf") else f"{worst * 1e9:.2f}",
            f"{values['split_peak'] * 1e6:.1f}", f"{values['split_didt']:.3g}",
            f"{values['buffer_peak'] * 1e3:.2f}", f"{values['buffer_didt']:.3g}",
            f"{peak_ratio:.4f}", f"{didt_ratio:.4f}"]


HEADER = ["stages W/L um (Y_N, inner, Y)", "corner", "settle ns", "peak uA", "dI/dt A/s",
          "buf_8 peak mA", "buf_8 dI/dt A/s", "peak ratio", "dI/dt ratio"]


def report(results: dict[Run, dict[str, float]]) -> tuple[str, list[str]]:
    text, failures = [], []
    for run, values in results.items():
        if ramp_error(values) > RAMP_TOLERANCE:
            failures.append(f"{run.name}: the known ramp reads {ramp_error(values):.1%} off")

    sweep = {run.candidate: values for run, values in results.items() if run.corner.name == SWEEP_CORNER}
    ranked = sorted((c for c in sweep if c.drawn and settles(sweep[c])), key=lambda c: score(sweep[c]))
    text.append(table(f"Best drawn candidates at {SWEEP_CORNER} (fingers of {DRAWN_WIDTH_MIN:g} um and wider); scores "
                      f"within {SCORE_SPREAD:.0%} of the best count as equal and the smallest gate is chosen",
                      HEADER, [row(c, SWEEP_CORNER, sweep[c]) for c in ranked[:8]]))
    reference = sorted((c for c in sweep if not c.drawn), key=lambda c: (c.stages[0].width, c.stages[0].length))
    if reference:
        text.append(table(f"Uniform narrower fingers at {SWEEP_CORNER}, not drawn",
                          HEADER, [row(c, SWEEP_CORNER, sweep[c]) for c in reference]))
    failing = sum(1 for values in sweep.values() if not settles(values))
    text.append(f"{len(sweep)} candidates at {SWEEP_CORNER}, {failing} miss the {SETTLE_LIMIT * 1e9:g} ns settle limit\n")

    chosen = choose(sweep)
    designed = design(description())
    if chosen is None:
        failures.append(f"no drawn candidate settles within {SETTLE_LIMIT * 1e9:g} ns at {SWEEP_CORNER}")
    elif chosen != designed:
        failures.append(f"the sweep chose {chosen}, the design has {designed}")
    text.append(f"chosen: {chosen}; design in otadi/cells/split.py: {designed}\n")

    rows = []
    for corner in REPORT_CORNERS:
        values = results.get(Run(designed, CORNERS[corner]))
        if values is None:
            failures.append(f"the design has no run at {corner}")
            continue
        rows.append(row(designed, corner, values))
        if not settles(values):
            failures.append(f"the design does not settle within {SETTLE_LIMIT * 1e9:g} ns at {corner}")
    text.append(table("The design against sg13g2_buf_8 at 2 pF", HEADER, rows))
    edges = [f"{corner} {values['edge_rise'] * 1e12:.0f} / {values['edge_fall'] * 1e12:.0f} ps"
             for corner in REPORT_CORNERS if (values := results.get(Run(designed, CORNERS[corner])))]
    text.append("Input edge at A (20 to 80%, rise / fall): " + ", ".join(edges) + "\n")
    return "\n".join(text), failures


def plan() -> list[Run]:
    runs = [Run(candidate, CORNERS[SWEEP_CORNER]) for candidate in candidates()]
    designed = design(description())
    runs += [Run(designed, CORNERS[corner]) for corner in REPORT_CORNERS if corner != SWEEP_CORNER]
    return runs


def main(argv: list[str] | None = None) -> int:
    default_out = Path(tempfile.gettempdir()) / f"otadi-quiet-{getpass.getuser()}"
    parser = argparse.ArgumentParser(prog="python -m otadi.study.quiet", description=__doc__)
    parser.add_argument("--out", type=Path, default=default_out, help=f"run folder (default {default_out})")
    parser.add_argument("--jobs", type=int, default=JOBS_MAX, choices=range(1, JOBS_MAX + 1),
                        help=f"ngspice processes at once (default {JOBS_MAX})")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        ngspice.kit()
        runs = plan()
    except (QuietError, ngspice.NgspiceError, cells.DescriptionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    results, failures = run_all(runs, args.out, args.jobs)
    try:
        text, check_failures = report(results)
    except QuietError as error:
        text, check_failures = "", [str(error)]
    print(text)
    print(f"{len(results)} of {len(runs)} runs parsed in {time.monotonic() - start:.1f} s, folders under {args.out}")
    for failure in failures + check_failures:
        print(f"FAIL {failure}")
    return 1 if failures or check_failures else 0


if __name__ == "__main__":
    sys.exit(main())
