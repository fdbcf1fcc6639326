"""Figures of the energy study and the supply-noise comparison that make study wrote, at signoff's corner."""

import csv
import math
import os
import sys
from pathlib import Path

# The study's cases, each at both waves, as otadi.study.energy runs them
SWEEPS = (("adamp_x1", 0.0), ("adamp_x4", 0.0), ("ao21_x1", 0.0), ("adamp_x4", 0.3))
WAVES = ("sine", "trapezoid")
DRIVERS = ("adamp_x1", "adamp_x4")
SLOPE_COLUMNS = ("cell", "corner", "wave", "coupling", "first_ns", "last_ns", "points", "measured", "expected")
NOISE_COLUMNS = ("driver", "corner", "peak_ratio", "didt_ratio")


class BenchError(Exception):
    pass


def rows(path: Path, needed: tuple) -> list[dict]:
    try:
        text = path.read_text()
    except OSError:
        raise BenchError(f"no {path}; make study writes it") from None
    table = list(csv.DictReader(text.splitlines()))
    if not table:
        raise BenchError(f"{path} holds no rows")
    missing = [column for column in needed if column not in table[0]]
    if missing:
        raise BenchError(f"{path} has no column {missing[0]}")
    return table


def figure(text: str, what: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text!r} is not finite")
    return value


def one(table: list[dict], what: str, **match) -> dict:
    found = [row for row in table if all(row[key] == value for key, value in match.items())]
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} rows, expected one")
    return found[0]


def slope_lines(folder: Path, corner: str) -> list[str]:
    table = rows(folder / "slopes.csv", SLOPE_COLUMNS)
    lines = []
    for cell, coupling in SWEEPS:
        for wave in WAVES:
            name = f"{cell}{'_coupled' if coupling else ''}_{wave}"
            row = one(table, name, cell=cell, corner=corner, wave=wave, coupling=f"{coupling:g}")
            count = int(figure(row["points"], f"{name} points"))
            if count >= 2:
                first = figure(row["first_ns"], f"{name} first_ns")
                last = figure(row["last_ns"], f"{name} last_ns")
                measured = figure(row["measured"], f"{name} measured")
                expected = figure(row["expected"], f"{name} expected")
                lines.append(f"{name}_decades = {math.log10(last / first):.4f}")
                lines.append(f"{name}_slope_miss = {measured - expected:.4f}")
            else:
                # No slope at all: the window row fails on its figure
                lines.append(f"{name}_decades = 0")
    return lines


def noise_lines(folder: Path, corner: str) -> list[str]:
    table = rows(folder / "noise.csv", NOISE_COLUMNS)
    lines = []
    for driver in DRIVERS:
        row = one(table, f"noise of {driver}", driver=driver, corner=corner)
        for column in ("peak_ratio", "didt_ratio"):
            lines.append(f"{driver}_{column} = {figure(row[column], f'{driver} {column}'):.5g}")
    return lines


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: study.py STUDY_FOLDER", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not corner:
        print("study: SIGNOFF_CORNER is not set", file=sys.stderr)
        return 1
    try:
        lines = slope_lines(Path(argv[0]), corner) + noise_lines(Path(argv[0]), corner)
    except BenchError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
