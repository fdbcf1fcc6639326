"""adamp_x2's A_N-to-Y_N rise at typ, 50 ns and 500 fF, at a step fine enough for its ramp."""
from pathlib import Path

import pytest

from otadi import liberty
from otadi.char.point import Point
from otadi.liberty import LibertyError
from otadi.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "adamp_x2.spice"
LIB = ROOT / "lib" / "otadi_typ_1p20V_25C.lib"
BENCH = ROOT / "benches" / "char" / "data_point.sp"
CASES = Path(__file__).parent / "cases"

CELL = "adamp_x2"
VDD = 1.2
TEMPERATURE = 25.0
TRANSITION = 50.0
LOAD = 0.5

# The ramp starts and the run stops where they do in signoff's deck for the point.
START = 42.745
STOP = 221.7
LIMIT = 0.05


POINT = Point(CELL, "Y_N", "A_N", "cell_rise", TRANSITION, LOAD, BENCH, START, STOP)
simulate = POINT.simulate
table_delay = POINT.table_delay


def within(measured: float, table: float) -> bool:
    return liberty.delay_within(measured, table, LIMIT)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return simulate(NETLIST, tmp_path_factory.mktemp("data_point"))


# The point against the committed Liberty

def test_point_within_liberty(measured):
    table = table_delay(LIB)
    assert within(measured, table), f"measured {measured * 1000:.2f} ps, table {table * 1000:.2f} ps"


def test_liberty_is_the_bench_corner_and_thresholds():
    library = liberty.read(LIB)
    assert library.number("nom_voltage") == VDD
    assert library.number("nom_temperature") == TEMPERATURE
    for name, value in liberty.THRESHOLDS:
        assert library.number(name) == value, name


@pytest.mark.parametrize("factor, inside", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_limit_edge(measured, factor, inside):
    assert measured < 0
    assert within(measured, measured * factor) is inside


@pytest.mark.parametrize("measured, table, inside", [
    (-0.0350, -0.03674, True), (-0.0350, -0.03676, False), (-0.0350, -0.03326, True), (-0.0350, -0.03324, False),
    (0.0350, 0.03674, True), (0.0350, 0.03676, False), (0.0350, 0.03326, True), (0.0350, 0.03324, False),
    (-0.0350, 0.0350, False), (0.0350, -0.0350, False),
])
def test_limit_on_either_sign(measured, table, inside):
    assert within(measured, table) is inside


# Runs that cannot be made

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NgspiceError, match="no extracted netlist"):
        simulate(tmp_path / "adamp_x2.spice", tmp_path / "run")


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(NgspiceError):
        simulate(CASES / "adamp_x2_other_cell.spice", tmp_path / "run")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="otadi_typ_1p20V_25C.lib"):
        table_delay(tmp_path / "otadi_typ_1p20V_25C.lib")


# The table entry on small cases

def test_entry_of_the_case():
    assert table_delay(CASES / "adamp_x2_typ.lib") == -0.0366


@pytest.mark.parametrize("name, words", [
    ("adamp_x2_typ_short_row.lib", "does not fit its index"),
    ("adamp_x2_typ_cut.lib", "is not closed"),
    ("adamp_x2_typ_off_grid.lib", "not a grid point"),
    ("adamp_x2_typ_no_arc.lib", "0 timing groups related to A_N"),
    ("adamp_x1_typ.lib", "0 groups cell (adamp_x2)"),
])
def test_garbled_or_missing_entry_fails(name, words):
    with pytest.raises(LibertyError, match=words.replace("(", r"\(").replace(")", r"\)")):
        table_delay(CASES / name)
