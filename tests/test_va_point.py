"""adamp_x1's VA-to-Y rise at slow, 100 ns and 125 fF, at a step fine enough for its ramp."""
from pathlib import Path

import pytest

from otadi import liberty
from otadi.char.point import Point
from otadi.liberty import LibertyError
from otadi.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "adamp_x1.spice"
LIB = ROOT / "lib" / "otadi_slow_1p08V_125C.lib"
BENCH = ROOT / "benches" / "char" / "va_point.sp"
CASE = Path(__file__).parent / "cases" / "adamp_x1_typ.lib"

CELL = "adamp_x1"
VDD = 1.08
TEMPERATURE = 125.0
TRANSITION = 100.0
LOAD = 0.125
START = 2.0
STOP = START + TRANSITION / (0.8 - 0.2) + 10.0
LIMIT = 0.05


POINT = Point(CELL, "Y", "VA", "cell_rise", TRANSITION, LOAD, BENCH, START, STOP)
simulate = POINT.simulate
table_delay = POINT.table_delay


def within(measured: float, table: float) -> bool:
    return liberty.delay_within(measured, table, LIMIT)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return simulate(NETLIST, tmp_path_factory.mktemp("va_point"))


# The point against the committed Liberty

def test_point_within_liberty(measured):
    table = table_delay(LIB)
    assert within(measured, table), f"measured {measured * 1000:.1f} ps, table {table * 1000:.1f} ps"


def test_liberty_is_the_bench_corner_and_thresholds():
    library = liberty.read(LIB)
    assert library.number("nom_voltage") == VDD
    assert library.number("nom_temperature") == TEMPERATURE
    for name, value in liberty.THRESHOLDS:
        assert library.number(name) == value, name


@pytest.mark.parametrize("factor, inside", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_limit_edge(measured, factor, inside):
    assert within(measured, measured * factor) is inside


# Runs that cannot be made

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NgspiceError, match="no extracted netlist"):
        simulate(tmp_path / "adamp_x1.spice", tmp_path / "run")


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "adamp_x1.spice"
    netlist.write_text(".subckt adamp_x4 A A_N Y Y_N VA VDD VSS\n.ends\n")
    with pytest.raises(NgspiceError):
        simulate(netlist, tmp_path / "run")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="otadi_slow_1p08V_125C.lib"):
        table_delay(tmp_path / "otadi_slow_1p08V_125C.lib")


def test_garbled_table_fails(tmp_path):
    text = LIB.read_text()
    cell = text.index(f"cell ({CELL})")
    row = text.index('values ( \\\n', text.index("cell_rise", cell))
    start = text.index('"', row)
    garbled = text[:start] + '"0.05, ' + text[start + 1:]
    path = tmp_path / LIB.name
    path.write_text(garbled)
    with pytest.raises(LibertyError, match="does not fit its index"):
        table_delay(path)


# The grid-point reader on a small case

@pytest.fixture(scope="module")
def case():
    return liberty.read(CASE)


def test_grid_entry_of_the_case(case):
    assert liberty.grid_entry(case, "adamp_x1", "Y", "VA", "cell_rise", 10.0, 0.25) == 1.22
    assert liberty.grid_entry(case, "adamp_x1", "Y_N", "A_N", "cell_fall", 200.0, 1.0) == 8.34


@pytest.mark.parametrize("cell, pin, related, table, words", [
    ("adamp_x4", "Y", "VA", "cell_rise", "cell (adamp_x4)"),
    ("adamp_x1", "Z", "VA", "cell_rise", "pin (Z)"),
    ("adamp_x1", "Y", "VP", "cell_rise", "0 timing groups related to VP"),
    ("adamp_x1", "Y", "A", "rise_transition", "rise_transition"),
])
def test_grid_entry_missing_part_fails(case, cell, pin, related, table, words):
    with pytest.raises(LibertyError, match=words.replace("(", r"\(").replace(")", r"\)")):
        liberty.grid_entry(case, cell, pin, related, table, 10.0, 0.25)


@pytest.mark.parametrize("first, second", [(20.0, 0.25), (10.0, 0.3), (10.0, 0.125)])
def test_grid_entry_between_points_fails(case, first, second):
    with pytest.raises(LibertyError, match="not a grid point"):
        liberty.grid_entry(case, "adamp_x1", "Y", "VA", "cell_rise", first, second)


def test_grid_entry_of_a_one_index_table_fails():
    text = CASE.read_text().replace('index_2 ("0.001, 0.25, 0.5, 1");\n'
                                    '          values ("1.11, 1.12, 1.13, 1.14", "1.21, 1.22, 1.23, 1.24", '
                                    '"1.31, 1.32, 1.33, 1.34");', 'values ("1.11, 1.21, 1.31");')
    assert text != CASE.read_text()
    with pytest.raises(LibertyError, match="not a grid point"):
        liberty.grid_entry(liberty.parse(text), "adamp_x1", "Y", "VA", "cell_rise", 10.0, 0.25)


def test_grid_entry_of_two_arcs_fails(case):
    with pytest.raises(LibertyError, match="2 timing groups related to VA"):
        liberty.grid_entry(case, "adamp_x1", "A", "VA", "rise_constraint", 10.0, 10.0)
