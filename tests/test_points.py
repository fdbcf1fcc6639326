"""Table points that signoff's arcs check runs at too coarse a step, each held against its own run at a fine step."""
from dataclasses import dataclass
from pathlib import Path

import pytest

from otadi import liberty
from otadi.char.point import Point
from otadi.liberty import LibertyError
from otadi.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "benches" / "char"
LIMIT = 0.05


@dataclass(frozen=True)
class Case:
    point: Point
    library: Path
    vdd: float
    temperature: float

    @property
    def netlist(self) -> Path:
        return ROOT / "build" / "extracted" / f"{self.point.cell}.spice"


# adamp_x1's VA-to-Y rise at slow, 100 ns and 125 fF, and adamp_x2's A_N-to-Y_N
# rise at typ, 50 ns and 500 fF, whose ramp starts and run stop are those of
# signoff's deck for it.
CASES_OF = {
    "va": Case(Point("adamp_x1", "Y", "VA", "cell_rise", 100.0, 0.125, BENCHES / "va_point.sp", 2.0,
                     2.0 + 100.0 / 0.6 + 10.0), ROOT / "lib" / "otadi_slow_1p08V_125C.lib", 1.08, 125.0),
    "data": Case(Point("adamp_x2", "Y_N", "A_N", "cell_rise", 50.0, 0.5, BENCHES / "data_point.sp", 42.745, 221.7),
                 ROOT / "lib" / "otadi_typ_1p20V_25C.lib", 1.2, 25.0),
}
NAMES = sorted(CASES_OF)


def within(measured: float, table: float) -> bool:
    return liberty.delay_within(measured, table, LIMIT)


@pytest.fixture(scope="module", params=NAMES)
def run(request, tmp_path_factory):
    case = CASES_OF[request.param]
    return case, case.point.simulate(case.netlist, tmp_path_factory.mktemp(request.param))


# Each point against the committed Liberty

def test_point_within_liberty(run):
    case, measured = run
    table = case.point.table_delay(case.library)
    assert within(measured, table), f"{case.point.cell}: measured {measured * 1000:.2f} ps, table {table * 1000:.2f} ps"


@pytest.mark.parametrize("name", NAMES)
def test_liberty_is_the_bench_corner_and_thresholds(name):
    case = CASES_OF[name]
    library = liberty.read(case.library)
    assert library.number("nom_voltage") == case.vdd
    assert library.number("nom_temperature") == case.temperature
    for key, value in liberty.THRESHOLDS:
        assert library.number(key) == value, key


@pytest.mark.parametrize("factor, inside", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_limit_edge(run, factor, inside):
    _, measured = run
    assert within(measured, measured * factor) is inside


@pytest.mark.parametrize("measured, table, inside", [
    (-0.0350, -0.03674, True), (-0.0350, -0.03676, False), (-0.0350, -0.03326, True), (-0.0350, -0.03324, False),
    (0.0350, 0.03674, True), (0.0350, 0.03676, False), (0.0350, 0.03326, True), (0.0350, 0.03324, False),
    (-0.0350, 0.0350, False), (0.0350, -0.0350, False),
])
def test_limit_on_either_sign(measured, table, inside):
    assert within(measured, table) is inside


# Runs that cannot be made

@pytest.mark.parametrize("name", NAMES)
def test_missing_netlist_fails(tmp_path, name):
    point = CASES_OF[name].point
    with pytest.raises(NgspiceError, match="no extracted netlist"):
        point.simulate(tmp_path / f"{point.cell}.spice", tmp_path / "run")


@pytest.mark.parametrize("name, netlist", [("va", None), ("data", CASES / "adamp_x2_other_cell.spice")])
def test_netlist_without_the_cell_fails(tmp_path, name, netlist):
    if netlist is None:
        netlist = tmp_path / "adamp_x1.spice"
        netlist.write_text(".subckt adamp_x4 A A_N Y Y_N VA VDD VSS\n.ends\n")
    with pytest.raises(NgspiceError):
        CASES_OF[name].point.simulate(netlist, tmp_path / "run")


@pytest.mark.parametrize("name", NAMES)
def test_missing_liberty_fails(tmp_path, name):
    case = CASES_OF[name]
    with pytest.raises(LibertyError, match=case.library.name):
        case.point.table_delay(tmp_path / case.library.name)


def test_garbled_table_fails(tmp_path):
    case = CASES_OF["va"]
    text = case.library.read_text()
    cell = text.index(f"cell ({case.point.cell})")
    row = text.index('values ( \\\n', text.index("cell_rise", cell))
    start = text.index('"', row)
    path = tmp_path / case.library.name
    path.write_text(text[:start] + '"0.05, ' + text[start + 1:])
    with pytest.raises(LibertyError, match="does not fit its index"):
        case.point.table_delay(path)


# The table entry on small cases

def test_entry_of_the_case():
    assert CASES_OF["data"].point.table_delay(CASES / "adamp_x2_typ.lib") == -0.0366


@pytest.mark.parametrize("name, words", [
    ("adamp_x2_typ_short_row.lib", "does not fit its index"),
    ("adamp_x2_typ_cut.lib", "is not closed"),
    ("adamp_x2_typ_off_grid.lib", "not a grid point"),
    ("adamp_x2_typ_no_arc.lib", "0 timing groups related to A_N"),
    ("adamp_x1_typ.lib", "0 groups cell (adamp_x2)"),
])
def test_garbled_or_missing_entry_fails(name, words):
    with pytest.raises(LibertyError, match=words.replace("(", r"\(").replace(")", r"\)")):
        CASES_OF["data"].point.table_delay(CASES / name)


# The grid-point reader on a small case

@pytest.fixture(scope="module")
def case():
    return liberty.read(CASES / "adamp_x1_typ.lib")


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
    original = (CASES / "adamp_x1_typ.lib").read_text()
    text = original.replace('index_2 ("0.001, 0.25, 0.5, 1");\n'
                            '          values ("1.11, 1.12, 1.13, 1.14", "1.21, 1.22, 1.23, 1.24", '
                            '"1.31, 1.32, 1.33, 1.34");', 'values ("1.11, 1.21, 1.31");')
    assert text != original
    with pytest.raises(LibertyError, match="not a grid point"):
        liberty.grid_entry(liberty.parse(text), "adamp_x1", "Y", "VA", "cell_rise", 10.0, 0.25)


def test_grid_entry_of_two_arcs_fails(case):
    with pytest.raises(LibertyError, match="2 timing groups related to VA"):
        liberty.grid_entry(case, "adamp_x1", "A", "VA", "rise_constraint", 10.0, 10.0)
