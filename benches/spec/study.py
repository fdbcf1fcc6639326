"""Figures of the energy study and the supply-noise comparison that make study wrote, for one cell at signoff's corner.

One point of each of the cell's sweeps is run again on signoff's netlist, so that
the tables are shown to be of this circuit."""

import math
import os
import sys
from pathlib import Path

# signoff starts commands from the project's root with the script's own folder on the path.
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from otadi import files  # noqa: E402
from otadi.cells import cell as described  # noqa: E402
from otadi.char import CORNERS, CharError  # noqa: E402
from otadi.char.runner import Group, Workers, single  # noqa: E402
from otadi.study import energy, sweep  # noqa: E402
from otadi.study.noise import DRIVERS  # noqa: E402

# The ideal row's cases with slope rows, each at both waves
SWEEPS = {"adamp_x1": ((0.5, 0.0),), "adamp_x4": ((2.0, 0.0), (2.0, 0.3)), "ao21_x1": ((0.035, 0.0),)}
WAVES = ("sine", "trapezoid")
RECHECKED = "trapezoid"
SLOPE_COLUMNS = ("cell", "corner", "wave", "load_pf", "coupling", "first_ns", "last_ns", "points", "measured",
                 "expected")
NOISE_COLUMNS = ("driver", "corner", "peak_ratio", "didt_ratio")


def rechecked() -> dict:
    """Every sweep of otadi.study.energy by cell, as (load, coupling)."""
    found = {}
    for case in energy.cases():
        found.setdefault(case.cell, []).append((case.load, case.coupling))
    return {cell: tuple(sweeps) for cell, sweeps in found.items()}


RECHECKS = rechecked()


class BenchError(Exception):
    pass


def environment(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def rows(path: Path, needed: tuple) -> list[dict]:
    try:
        return files.table(path, needed, "make study")
    except files.TableError as error:
        raise BenchError(str(error)) from None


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


def name_of(cell: str, coupling: float, wave: str) -> str:
    return f"{cell}{'_coupled' if coupling else ''}_{wave}"


def stem(cell: str, corner: str, load: float, coupling: float) -> str:
    return f"{cell}_{corner}_{load:g}pF{f'_coupled{coupling:g}' if coupling else ''}"


def slope_lines(folder: Path, cell: str, corner: str) -> list[str]:
    table = rows(folder / "slopes.csv", SLOPE_COLUMNS)
    lines = []
    for load, coupling in SWEEPS.get(cell, ()):
        for wave in WAVES:
            name = name_of(cell, coupling, wave)
            row = one(table, name, cell=cell, corner=corner, wave=wave, load_pf=f"{load:g}",
                      coupling=f"{coupling:g}")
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


def noise_lines(folder: Path, cell: str, corner: str) -> list[str]:
    if cell not in DRIVERS:
        return []
    table = rows(folder / "noise.csv", NOISE_COLUMNS)
    row = one(table, f"noise of {cell}", driver=cell, corner=corner)
    return [f"{column} = {figure(row[column], f'{cell} {column}'):.5g}" for column in ("peak_ratio", "didt_ratio")]


def tabled(folder: Path, cell: str, corner: str, load: float, coupling: float) -> tuple[float, float]:
    """The middle ramp of the trapezoid sweep in ns and its energy in fJ."""
    path = folder / f"{stem(cell, corner, load, coupling)}.csv"
    table = [row for row in rows(path, ("wave", "ramp_ns", "energy_fj")) if row["wave"] == RECHECKED]
    if not table:
        raise BenchError(f"{path} has no {RECHECKED} rows")
    middle = table[len(table) // 2]
    return figure(middle["ramp_ns"], f"{path} ramp_ns"), figure(middle["energy_fj"], f"{path} energy_fj")


def refinement(folder: Path, cell: str, corner: str, load: float, coupling: float) -> float:
    """How much finer than the characteriser's the step of the sweep's trapezoid wave was."""
    table = rows(folder / "slopes.csv", ("cell", "corner", "wave", "load_pf", "coupling", "finer"))
    name = f"{stem(cell, corner, load, coupling)} {RECHECKED}"
    row = one(table, name, cell=cell, corner=corner, wave=RECHECKED, load_pf=f"{load:g}", coupling=f"{coupling:g}")
    finer = figure(row["finer"], f"{name} finer")
    if finer < 1:
        raise BenchError(f"{name}: finer {finer:g} is below 1")
    return finer


def rerun(cell: str, corner_name: str, load: float, coupling: float, full: float, finer: float, netlist: str,
          folder: Path) -> float:
    """The cycle energy in fJ of one trapezoid point on the given netlist at the sweep's step."""
    plan = sweep.Plan(described(cell), CORNERS[corner_name], load, coupling, (RECHECKED,), (full,), netlist)
    run = sweep.energy_run(plan, RECHECKED, full, finer)
    workers = Workers(folder, 1)
    ((values,),) = workers.map([Group(plan.setting, run.kind, [single(run)], [None])])
    return sum(sweep.energies(values, run.label))


def recheck_lines(folder: Path, cell: str, corner: str, netlist: str, work: Path) -> list[str]:
    worst = 0.0
    for load, coupling in RECHECKS[cell]:
        full, tabled_energy = tabled(folder, cell, corner, load, coupling)
        finer = refinement(folder, cell, corner, load, coupling)
        again = rerun(cell, corner, load, coupling, full, finer, netlist, work / stem(cell, corner, load, coupling))
        if not tabled_energy > 0:
            raise BenchError(f"{cell} at {corner}: the table's energy {tabled_energy:g} fJ is not positive")
        worst = max(worst, 100 * abs(again / tabled_energy - 1))
    return [f"recheck_pct = {worst:.4f}"]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in RECHECKS:
        print(f"usage: study.py {{{','.join(RECHECKS)}}} STUDY_FOLDER", file=sys.stderr)
        return 2
    cell, folder = argv[0], Path(argv[1])
    try:
        corner = environment("SIGNOFF_CORNER")
        if corner not in CORNERS:
            raise BenchError(f"corner {corner} is not one the study runs ({', '.join(CORNERS)})")
        if abs(float(environment("SIGNOFF_VDD")) - CORNERS[corner].vdd) > 1e-6:
            raise BenchError(f"SIGNOFF_VDD {environment('SIGNOFF_VDD')} is not the study's {CORNERS[corner].vdd:g} V")
        try:
            netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
        except OSError as error:
            raise BenchError(f"{error.filename}: {error.strerror}") from None
        if f".subckt {cell} " not in netlist:
            raise BenchError(f"signoff's netlist holds no subcircuit {cell}")
        lines = slope_lines(folder, cell, corner) + noise_lines(folder, cell, corner)
        lines += recheck_lines(folder, cell, corner, netlist, Path(environment("SIGNOFF_DIR")))
    except (BenchError, CharError, sweep.SweepError, ValueError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
