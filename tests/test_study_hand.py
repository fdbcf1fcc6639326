"""Energy per bit of the noise bench against a hand sum of the sweep's VA energy and split_x1's VDD energy."""
import csv
import math
from pathlib import Path

import pytest

from otadi import liberty
from otadi.cells import cell as describe
from otadi.char import CORNERS
from otadi.char.arcs import Setting
from otadi.char.decks import SOLVERS, SWEEP, Measures, Run
from otadi.char.runner import Group, Workers, single
from otadi.study import fit, sweep
from otadi.study.quiet import METAL2_F_PER_UM, WIRE_LENGTH

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "build" / "study"
DRIVER = "adamp_x4"
CORNER = "typ"
RAMP = 100.0
LIMIT = 0.10


def needed(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"no {path}; make study writes it")
    return path


def interpolated(points, full: float) -> float:
    """Energy in fJ at full ns, straight between the two nearest sweep points on log-log axes."""
    ramps = [ramp * 1e9 for ramp, _ in points]
    energies = [energy * 1e15 for _, energy in points]
    upper = next(index for index, ramp in enumerate(ramps) if ramp >= full)
    lower = upper - 1
    share = math.log(full / ramps[lower]) / math.log(ramps[upper] / ramps[lower])
    return math.exp(math.log(energies[lower]) + share * math.log(energies[upper] / energies[lower]))


def splitter_toggle(tmp_path) -> float:
    """split_x1's VDD energy per toggle of A into the Liberty's input capacitance of adamp_x4 and 20 um of wire."""
    netlist = needed(ROOT / "build" / "extracted" / "split_x1.spice")
    corner = CORNERS[CORNER]
    library = liberty.read(ROOT / "lib" / f"{corner.library}.lib")
    cell = library.child("cell", DRIVER)
    pins = {name: cell.child("pin", name).number("capacitance") for name in ("A", "A_N")}
    wire = WIRE_LENGTH * METAL2_F_PER_UM * 1e12
    loads = {"Y": pins["A"] + wire, "Y_N": pins["A_N"] + wire}
    setting = Setting(describe("split_x1"), corner, netlist.read_text(), tuple(loads.values()))
    measures = Measures(corner.vdd)
    measures.power("pvdd", ["VDD"])
    measures.energy("vdd_energy", "pvdd", 0.0, 100.0)
    waves = {"A": [(1.0, 0.0), (1.05, corner.vdd), (51.0, corner.vdd), (51.05, 0.0)]}
    run = Run("split_x1 at typ, two toggles", SWEEP, waves, loads, 100.0, SOLVERS[SWEEP].largest_step(0.05),
              tuple(measures.lines), tuple(measures.names))
    ((values,),) = Workers(tmp_path, 1).map([Group(setting, SWEEP, [single(run)], [None])])
    return values["vdd_energy"] * 1e3 / 2


def test_energy_per_bit_against_hand_sum(tmp_path):
    table = needed(STUDY / f"{DRIVER}_{CORNER}_2pF.csv")
    va = interpolated(fit.read_points(table, DRIVER, CORNER, "trapezoid", 0.0), RAMP)
    splitter = splitter_toggle(tmp_path)
    rows = list(csv.DictReader(needed(STUDY / "noise.csv").read_text().splitlines()))
    (row,) = [row for row in rows if row["driver"] == DRIVER and row["corner"] == CORNER]
    bench = float(row["otadi_vdd_energy_bit_fj_activity_1"]) + float(row["otadi_va_energy_bit_fj_activity_1"])
    hand = va + splitter
    print(f"{DRIVER} at {CORNER}, activity 1: bench {bench:.4g} fJ a bit, hand {hand:.4g} fJ "
          f"(sweep VA {va:.4g} fJ at {RAMP:g} ns, split_x1 {splitter:.4g} fJ a toggle)")
    assert abs(bench / hand - 1) <= LIMIT


@pytest.mark.parametrize("full, expected", [(10.0, 100.0), (20.0, 50.0), (14.142135623730951, 70.71067811865476)])
def test_interpolation_on_log_axes(full, expected):
    points = [(ramp * 1e-9, 1000.0 / ramp * 1e-15) for ramp in (10.0, 20.0, 40.0)]
    assert interpolated(points, full) == pytest.approx(expected, rel=1e-9)
