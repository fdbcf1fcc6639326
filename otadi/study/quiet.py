"""Quiet sizing of split_x1 at schematic level against sg13g2_buf_8 from one input edge."""

from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import functools
import getpass
import itertools
import sys
import tempfile
import time
from pathlib import Path

from .. import cells, ngspice
from ..circuit import Cell
from ..layout import LayoutError, static
from ..schematic import spice
from ..template import KitError, template
from .sizing import CORNERS, Corner, table

BENCH = Path(__file__).resolve().parents[2] / "benches" / "sizing" / "split_quiet.cir"
STDCELLS = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
NETLIST = "cell.spice"
JOBS_MAX = 2

SPLIT = "split_x1"
# The largest input load that split_x1 is rated for, read from its description at
# run time. Settling is held again with every gate of the load this many times as
# wide, the margin for taller T-gate fingers in the drive family.
LOAD_CELL = "adamp_x8"
LOAD_MARGIN = 1.3

# Stages in signal order: Y_N from A, the inner node from A, Y from the inner node.
# The nFET and pFET of a stage share one width and one length.
STAGES = (("MN1", "MP1"), ("MN2", "MP2"), ("MN3", "MP3"))

# Every stage takes the kit's minimum width (read from the kit) with the fine
# lengths, or one of the wider widths with the coarse ones.
FINE_LENGTHS = (0.13, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.8, 1.0)
WIDER = (0.2, 0.3, 0.4)
COARSE_LENGTHS = (0.13, 0.2, 0.3, 0.5, 0.7, 1.0, 1.4)
# The sizing that c4m-flexcell drew before the generator drew narrower fingers
PREVIOUS = ((0.40, 0.30), (0.40, 0.20), (0.40, 0.20))

SWEEP_CORNER = "slow"
REPORT_CORNERS = ("typ", "slow")

SETTLE_LIMIT = 8e-9
# The best candidates lie within a few percent of each other, which is less
# than the spread between the corners, so such scores count as equal.
SCORE_SPREAD = 0.05
# Margin-load runs a batch, for each ngspice process
MARGIN_BATCH = 4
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
OUTPUTS = ("edge_rise", "edge_fall", *SETTLES, "out_of_band", "charge_y", "charge_y_n", "split_peak", "split_didt",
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
        return sites(self) is not None

    @property
    def sites(self) -> int:
        found = sites(self)
        if found is None:
            raise QuietError(f"the layout generator cannot draw {self}")
        return found

    @property
    def gate_area(self) -> float:
        return sum(2 * stage.width * stage.length for stage in self.stages)

    @property
    def tag(self) -> str:
        return "-".join(f"w{stage.width:g}l{stage.length:g}" for stage in self.stages)

    def __str__(self) -> str:
        return "  ".join(str(stage) for stage in self.stages)


@functools.lru_cache(maxsize=None)
def sites(candidate: Candidate) -> int | None:
    """Sites of the cell that the layout generator draws for a candidate, None where it refuses one."""
    try:
        return static.sites(with_candidate(description(), candidate), template())
    except LayoutError:
        return None


def minimum_width() -> float:
    """The kit's smallest finger, the larger of the nFET's and the pFET's."""
    try:
        return max(template().minimum(kind) for kind in ("nmos", "pmos"))
    except KitError as error:
        raise QuietError(str(error)) from None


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


def uniform(width: float, lengths) -> Candidate:
    return Candidate(tuple(Stage(width, length) for length in lengths))


def candidates() -> list[Candidate]:
    least = minimum_width()
    found = [uniform(least, lengths) for lengths in itertools.product(FINE_LENGTHS, repeat=len(STAGES))]
    found += [uniform(width, lengths) for width in WIDER if width > least
              for lengths in itertools.product(COARSE_LENGTHS, repeat=len(STAGES))]
    extra = [design(description()), previous()]
    return found + [candidate for candidate in dict.fromkeys(extra) if candidate not in found]


def previous() -> Candidate:
    return Candidate(tuple(Stage(width, length) for width, length in PREVIOUS))


def load_cell(margin: float = 1.0) -> Cell:
    """The load's description, every gate widened by margin."""
    cell = cells.cell(LOAD_CELL)
    if margin == 1.0:
        return cell
    devices = tuple(dataclasses.replace(device, width=round(device.width * margin, 4)) for device in cell.devices)
    return dataclasses.replace(cell, devices=devices)


# Runs

@dataclasses.dataclass(frozen=True)
class Run:
    candidate: Candidate
    corner: Corner
    margin: float = 1.0

    @property
    def name(self) -> str:
        return f"split_quiet-{self.corner.name}-{self.candidate.tag}" + ("-margin" if self.margin != 1.0 else "")

    def netlist(self) -> str:
        return spice(with_candidate(description(), self.candidate)) + spice(load_cell(self.margin))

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
            "load_cell": LOAD_CELL,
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


def input_capacitance(values: dict[str, float], vdd: float) -> float:
    """The larger charge into a load rail over its swing, in F."""
    charge = max(values["charge_y"], values["charge_y_n"])
    if not charge > 0:
        raise QuietError(f"the load's inputs took a charge of {charge:g} C")
    return charge / vdd


def eligible(results: dict[Candidate, dict[str, float]], margins: dict[Candidate, dict[str, float]],
             limit: float = SETTLE_LIMIT) -> list[Candidate]:
    """Drawn candidates that settle with the rated load and with the margin load."""
    return [candidate for candidate, values in results.items()
            if candidate.drawn and settles(values, limit) and candidate in margins
            and settles(margins[candidate], limit)]


def choose(results: dict[Candidate, dict[str, float]], margins: dict[Candidate, dict[str, float]],
           limit: float = SETTLE_LIMIT) -> Candidate | None:
    """The eligible candidate with the smallest larger ratio to the buffer at the rated load.

    Scores within SCORE_SPREAD of the best count as equal, and of those the
    fewest sites, then the smallest gate area, are taken.
    """
    found = eligible(results, margins, limit)
    if not found:
        return None
    best = min(score(results[candidate]) for candidate in found)
    equal = [candidate for candidate in found if score(results[candidate]) <= best * (1 + SCORE_SPREAD)]
    return min(equal, key=lambda candidate: (candidate.sites, candidate.gate_area, score(results[candidate]),
                                             candidate.tag))


# Report

def row(candidate: Candidate, corner: str, values: dict[str, float], margin: dict[str, float] | None) -> list[str]:
    peak_ratio, didt_ratio = ratios(values)

    def shown(found):
        if found is None:
            return "not run"
        worst = settle(found)
        return "out of band" if worst == float("inf") else f"{worst * 1e9:.2f}"

    return [str(candidate), corner, shown(values), shown(margin),
            f"{values['split_peak'] * 1e6:.1f}", f"{values['split_didt']:.3g}",
            f"{values['buffer_peak'] * 1e3:.2f}", f"{values['buffer_didt']:.3g}",
            f"{peak_ratio:.4f}", f"{didt_ratio:.4f}", str(sites(candidate) or "no")]


HEADER = ["stages W/L um (Y_N, inner, Y)", "corner", "settle ns", f"at {LOAD_MARGIN:g}x ns", "peak uA",
          "dI/dt A/s", "buf_8 peak mA", "buf_8 dI/dt A/s", "peak ratio", "dI/dt ratio", "sites"]


def split(results: dict[Run, dict[str, float]], corner: str, margin: float) -> dict[Candidate, dict[str, float]]:
    return {run.candidate: values for run, values in results.items()
            if run.corner.name == corner and run.margin == margin}


def report(results: dict[Run, dict[str, float]]) -> tuple[str, list[str]]:
    text, failures = [], []
    for run, values in results.items():
        if ramp_error(values) > RAMP_TOLERANCE:
            failures.append(f"{run.name}: the known ramp reads {ramp_error(values):.1%} off")

    sweep, margins = split(results, SWEEP_CORNER, 1.0), split(results, SWEEP_CORNER, LOAD_MARGIN)
    ranked = sorted(eligible(sweep, margins), key=lambda c: score(sweep[c]))
    text.append(table(f"Best candidates at {SWEEP_CORNER} that settle with the rated load and with every gate of "
                      f"{LOAD_CELL} {LOAD_MARGIN:g} times as wide; scores within {SCORE_SPREAD:.0%} of the best count "
                      f"as equal, and the fewest sites, then the smallest gate, are chosen",
                      HEADER, [row(c, SWEEP_CORNER, sweep[c], margins.get(c)) for c in ranked[:10]]))
    missed = sum(1 for values in sweep.values() if not settles(values))
    missed_margin = sum(1 for values in margins.values() if not settles(values))
    text.append(f"{len(sweep)} candidates at {SWEEP_CORNER}: {missed} miss the {SETTLE_LIMIT * 1e9:g} ns settle limit "
                f"with the rated load. The {LOAD_MARGIN:g}x load ran on the {len(margins)} best of the others, "
                f"down to {SCORE_SPREAD:.0%} over the best that settles with it, and {missed_margin} of them miss "
                f"the limit there\n")

    chosen = choose(sweep, margins)
    designed = design(description())
    if chosen is None:
        failures.append(f"no drawn candidate settles within {SETTLE_LIMIT * 1e9:g} ns at {SWEEP_CORNER}")
    elif chosen != designed:
        failures.append(f"the sweep chose {chosen}, the design has {designed}")
    text.append(f"chosen: {chosen}; design in otadi/cells/split.py: {designed}\n")

    rows, loads = [], []
    for candidate, name in {designed: "design", previous(): "previous"}.items():
        for corner in REPORT_CORNERS:
            values = results.get(Run(candidate, CORNERS[corner]))
            margin = results.get(Run(candidate, CORNERS[corner], LOAD_MARGIN))
            if values is None or (name == "design" and margin is None):
                failures.append(f"the {name} sizing has no run at {corner}")
                continue
            rows.append(row(candidate, corner, values, margin))
            if name == "design" and not (settles(values) and settles(margin)):
                failures.append(f"the design does not settle within {SETTLE_LIMIT * 1e9:g} ns at {corner}")
            if name == "design":
                vdd = CORNERS[corner].vdd
                loads.append(f"{corner} {input_capacitance(values, vdd) * 1e15:.1f} fF, "
                             f"{LOAD_MARGIN:g}x {input_capacitance(margin, vdd) * 1e15:.1f} fF")
    text.append(table(f"The design and the previous 0.40 um sizing with {LOAD_CELL}, against sg13g2_buf_8 at 2 pF",
                      HEADER, rows))
    text.append(f"Input capacitance of {LOAD_CELL}, the larger charge into an input rail over its swing over VDD, "
                f"with the design: " + ", ".join(loads))
    edges = [f"{corner} {values['edge_rise'] * 1e12:.0f} / {values['edge_fall'] * 1e12:.0f} ps"
             for corner in REPORT_CORNERS if (values := results.get(Run(designed, CORNERS[corner])))]
    text.append("Input edge at A (20 to 80%, rise / fall): " + ", ".join(edges) + "\n")
    return "\n".join(text), failures


def plan() -> list[Run]:
    """Every candidate at the sweep corner with the rated load, and the design and the previous sizing at the others."""
    runs = [Run(candidate, CORNERS[SWEEP_CORNER]) for candidate in candidates()]
    runs += [Run(candidate, CORNERS[corner]) for candidate in (design(description()), previous())
             for corner in REPORT_CORNERS if corner != SWEEP_CORNER]
    return list(dict.fromkeys(runs))


def margin_needed(sweep: dict[Candidate, dict[str, float]], tried: set[Candidate],
                  margins: dict[Candidate, dict[str, float]]) -> list[Candidate]:
    """Candidates still to run with the margin load, best score first.

    Every drawn candidate that settles with the rated load needs that run while
    none has settled with the margin load, and afterwards those that score
    within SCORE_SPREAD of the best one that has. A candidate that misses the
    limit with the rated load misses it with a larger one too."""
    ranked = sorted((c for c, values in sweep.items() if c.drawn and settles(values)),
                    key=lambda c: (score(sweep[c]), c.tag))
    best = next((score(sweep[c]) for c in ranked if c in margins and settles(margins[c])), None)
    return [c for c in ranked if c not in tried and (best is None or score(sweep[c]) <= best * (1 + SCORE_SPREAD))]


def margin_runs(results: dict[Run, dict[str, float]], out: Path, jobs: int) -> tuple[dict, list[str], int]:
    """Margin-load runs at the sweep corner in batches, best candidates first, and the design's at every corner."""
    corner = CORNERS[SWEEP_CORNER]
    sweep, tried, found, failures = split(results, SWEEP_CORNER, 1.0), set(), {}, []
    while batch := margin_needed(sweep, tried, split(found, SWEEP_CORNER, LOAD_MARGIN))[:MARGIN_BATCH * jobs]:
        tried.update(batch)
        more, missed = run_all([Run(candidate, corner, LOAD_MARGIN) for candidate in batch], out, jobs)
        found.update(more)
        failures += missed
    designed = [run for run in (Run(design(description()), CORNERS[name], LOAD_MARGIN) for name in REPORT_CORNERS)
                if run not in found]
    more, missed = run_all(designed, out, jobs)
    found.update(more)
    return found, failures + missed, len(tried) + len(designed)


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
        found, more_failures, more = margin_runs(results, args.out, args.jobs)
    except QuietError as error:
        found, more_failures, more = {}, [str(error)], 0
    results.update(found)
    failures += more_failures
    try:
        text, check_failures = report(results)
    except QuietError as error:
        text, check_failures = "", [str(error)]
    print(text)
    print(f"{len(results)} of {len(runs) + more} runs parsed in {time.monotonic() - start:.1f} s, "
          f"folders under {args.out}")
    for failure in failures + check_failures:
        print(f"FAIL {failure}")
    return 1 if failures or check_failures else 0


if __name__ == "__main__":
    sys.exit(main())
