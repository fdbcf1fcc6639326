"""What the central cells give of the conventional row: adamp_x4's cycle energy plus split_x1's VDD energy per bit."""

import argparse
import csv
import io
import math
import os
import sys
from pathlib import Path

from . import fit
from .energy import SLOPES

DRIVER = "adamp_x4"
LOAD = 2.0
CORNERS = ("typ", "slow")
ACTIVITY_COLUMN = "otadi_vdd_energy_bit_fj_activity_0.5"
PAPER_SLOPE = -0.5
TABLE = "conventional.csv"
HEADER = ("corner", "wave", "ramp_ns", "driver_fj", "splitter_fj", "total_fj")


class ConventionalError(Exception):
    pass


def splitter_energy(noise: Path, corner: str) -> float:
    """split_x1's VDD energy per bit at activity 0.5 beside adamp_x4, in fJ."""
    try:
        rows = list(csv.DictReader(noise.read_text().splitlines()))
    except OSError:
        raise ConventionalError(f"no {noise}; python -m otadi.study.noise writes it") from None
    found = [row for row in rows if row.get("driver") == DRIVER and row.get("corner") == corner]
    if len(found) != 1:
        raise ConventionalError(f"{noise}: {len(found)} rows of {DRIVER} at {corner}, expected one")
    try:
        energy = float(found[0][ACTIVITY_COLUMN])
    except (KeyError, TypeError, ValueError):
        raise ConventionalError(f"{noise}: {DRIVER} at {corner} has no number in {ACTIVITY_COLUMN}") from None
    if not math.isfinite(energy) or energy <= 0:
        raise ConventionalError(f"{noise}: {DRIVER} at {corner}: splitter energy {energy:g} fJ is not positive")
    return energy


def window(slopes: Path, corner: str, wave: str) -> tuple[float, float] | None:
    """The ideal row's fitted window in s, or None where it has none."""
    try:
        rows = list(csv.DictReader(slopes.read_text().splitlines()))
    except OSError:
        raise ConventionalError(f"no {slopes}; python -m otadi.study.energy writes it") from None
    found = [row for row in rows if row.get("cell") == DRIVER and row.get("corner") == corner
             and row.get("wave") == wave and row.get("coupling") == "0"]
    if len(found) != 1:
        raise ConventionalError(f"{slopes}: {len(found)} rows of {DRIVER} at {corner}, {wave}, expected one")
    if not found[0].get("first_ns"):
        return None
    return float(found[0]["first_ns"]) * 1e-9, float(found[0]["last_ns"]) * 1e-9


def rows(folder: Path) -> tuple[list, list[str]]:
    table, lines = [], []
    for corner in CORNERS:
        splitter = splitter_energy(folder / "noise.csv", corner)
        for wave in fit.WAVES:
            try:
                points = fit.read_points(folder / f"{DRIVER}_{corner}_{LOAD:g}pF.csv", DRIVER, corner, wave, 0.0)
            except fit.FitError as error:
                raise ConventionalError(str(error)) from None
            totals = []
            for full, energy in points:
                driver = energy * 1e15
                table.append((corner, wave, full * 1e9, driver, splitter, driver + splitter))
                totals.append((full, (driver + splitter) * 1e-15))
            span = window(folder / SLOPES, corner, wave)
            if span is None:
                lines.append(f"conventional {DRIVER} at {corner}, {wave}: no window in the ideal row")
                continue
            inside = [(full, total) for full, total in totals if span[0] * (1 - 1e-6) <= full <= span[1] * (1 + 1e-6)]
            slope = fit.log_slope([full for full, _ in inside], [total for _, total in inside])
            lines.append(f"conventional {DRIVER} at {corner}, {wave}: slope {slope:.3f} from {span[0] * 1e9:.4g} ns "
                         f"to {span[1] * 1e9:.4g} ns with split_x1's {splitter:.4g} fJ a bit, paper {PAPER_SLOPE:g} "
                         "over the drive family, not fitted")
    return table, lines


def text(table: list) -> str:
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(HEADER)
    for corner, wave, full, driver, splitter, total in table:
        writer.writerow([corner, wave, f"{full:.6g}", f"{driver:.6g}", f"{splitter:.6g}", f"{total:.6g}"])
    return out.getvalue()


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m otadi.study.conventional", description=__doc__)
    parser.add_argument("--out", default="build/study", help="folder of make study")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out)
    try:
        table, lines = rows(folder)
        temporary = folder / f".{TABLE}.part"
        temporary.write_text(text(table))
        os.replace(temporary, folder / TABLE)
    except (ConventionalError, OSError) as error:
        print(f"conventional: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("conventional: the losses of the power-clock generator are excluded")
    print(f"wrote {folder / TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
