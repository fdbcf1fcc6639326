"""The energy study's sweeps on the extracted cells at typ and slow: the ideal row and the drive family."""

import argparse
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import cells
from ..char import CORNERS, CharError
from ..char.main import netlist
from ..char.runner import Workers
from . import sweep
from .strip import rated_load

# Cells at their rated loads, and adamp_x4 with 30% of its load between the rails (finding R2)
CASES = (("adamp_x1", 0.0), ("adamp_x4", 0.0), ("ao21_x1", 0.0), ("adamp_x4", 0.3))
RAMPS = (0.5, 1000.0)
POINTS = 17
SLOPES = "slopes.csv"

# The drive family for the conventional row at 0.5 pF, and at 2 pF for the envelope that is
# reported and not fitted. Both take the ramps of the ideal row's grid but the longest, at 0.5 pF
# every other one below 10 ns, where no point of the row is fitted, and at 2 pF every third one.
# The longest ramp adds no point to the row, and its finer references of oversized drivers with
# the sine wave cost more than the rest of their sweep.
FAMILY = ("adamp_x1", "adamp_x2", "adamp_x4", "adamp_x8")
FAMILY_LOADS = (0.5, 2.0)
THINNED_BELOW = 10.0


@dataclass(frozen=True)
class Case:
    """One sweep of the study at each corner, the load in pF and the ramps in ns."""

    cell: str
    load: float
    coupling: float
    ramps: tuple


def family_ramps(load: float) -> tuple:
    grid = sweep.spaced(*RAMPS, POINTS)[:-1]
    if load == FAMILY_LOADS[0]:
        return tuple(full for index, full in enumerate(grid) if full >= THINNED_BELOW or index % 2 == 0)
    return grid[::3]


def cases() -> tuple[Case, ...]:
    """The ideal row's cases, then the family's sweeps that the ideal row does not already make."""
    found = {}
    for name, coupling in CASES:
        load = round(rated_load(cells.cell(name)) * 1e12, 6)
        found.setdefault((name, load, coupling), Case(name, load, coupling, sweep.spaced(*RAMPS, POINTS)))
    for load in FAMILY_LOADS:
        for name in FAMILY:
            found.setdefault((name, load, 0.0), Case(name, load, 0.0, family_ramps(load)))
    return tuple(found.values())


def plans(extracted: Path, corner_names) -> list:
    found = []
    for corner_name in corner_names:
        corner = CORNERS[corner_name]
        for case in cases():
            found.append(sweep.Plan(cells.cell(case.cell), corner, case.load, case.coupling, sweep.WAVES,
                                    case.ramps, netlist(extracted, case.cell, corner_name)))
    return found


def counts_lines(workers: Workers) -> list[str]:
    lines = []
    for (corner, kind), count in sorted(workers.counts.items()):
        lines.append(f"study {corner} {kind}: {count.processes} ngspice processes, {count.runs} runs, "
                     f"{count.points} accepted time points, {count.seconds:.0f} s of ngspice")
    return lines


def main(argv=None, command: str = "ngspice") -> int:
    parser = argparse.ArgumentParser(prog="python -m otadi.study.energy", description=__doc__)
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract")
    parser.add_argument("--out", default="build/study", help="folder for the tables and plots")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default typ and slow")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error(f"--jobs {arguments.jobs} must be at least 1")

    started = time.monotonic()
    out = Path(arguments.out)
    slopes = out / SLOPES
    # A table left from an earlier run must not stand for this one
    if slopes.is_file():
        slopes.unlink()
    try:
        chosen = plans(Path(arguments.extracted), arguments.corner or ["typ", "slow"])
        workers = Workers(out / "work", arguments.jobs, command)
        results = sweep.sweep(chosen, workers, lambda line: print(line, flush=True))
        written = sweep.write(results, out)
        rows = [row for result in results for row in sweep.fit_rows(result)]
        temporary = out / f".{SLOPES}.part"
        temporary.write_text(sweep.fit_table(rows))
        os.replace(temporary, slopes)
    except (CharError, sweep.SweepError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    for result in results:
        for line in sweep.summary(result):
            print(line)
    for line in counts_lines(workers):
        print(line)
    print(f"wrote {len(written)} tables and plots and {slopes}")
    print(f"study: {time.monotonic() - started:.0f} s with {arguments.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
