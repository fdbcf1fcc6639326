"""The Liberty writer and reader: a round trip, the kit's file and garbled input."""
import math
import os
from pathlib import Path

import pytest

from otadi import liberty
from otadi.liberty import CellView, Library, LibertyError, Pin, Power, Table, Timing

KIT_TYPICAL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

VA = (10.0, 50.0, 200.0)
LOADS = (0.001, 0.25, 0.5, 1.0)
DATA = (1.0, 10.0)
DELAY = Table("delay_small", VA, LOADS, ((1.5, 1.75, 2.0, 2.5), (3.0, 3.25, 3.5, 4.0), (9.0, 9.5, 10.0, 11.0)))
SLEW = Table("delay_small", VA, LOADS, ((5.0, 5.5, 6.0, 7.0), (25.0, 25.5, 26.0, 27.0), (100.0, 100.5, 101.0, 102.0)))
ENERGY = Table("power_small", VA, LOADS, ((0.125, 0.25, 0.5, 1.0), (0.0625, 0.125, 0.25, 0.5), (0.03125, 0.0625, 0.125, 0.25)))
PASSIVE = Table("passive_small", VA, (), ((0.01,), (0.02,), (-0.04,)))
SETUP = Table("constraint_small", DATA, VA, ((4.0, 12.0, 40.0), (6.0, 14.0, 42.0)))
HOLD = Table("constraint_small", DATA, VA, ((-1.0, -2.0, -3.0), (0.5, 1.5, 2.5)))


def small() -> Library:
    output = Pin("Y", "output", function="VA & A", max_capacitance=1.0,
                 timings=[Timing("VA", "combinational", {"cell_rise": DELAY, "rise_transition": SLEW},
                                 sense="positive_unate")],
                 powers=[Power("VA", ENERGY, ENERGY.scaled(-1.0))])
    data = Pin("A", "input", capacitance=0.0025, max_transition=200.0,
               timings=[Timing("VA", "setup_rising", {"rise_constraint": SETUP, "fall_constraint": HOLD})],
               powers=[Power("A", PASSIVE, PASSIVE.scaled(2.0), when="!VA")])
    clock = Pin("VA", "input", capacitance=0.03, clock=True)
    cell = CellView("small_x1", 21.7728, [data, clock, output], leakage=[("A&VA", 10.0), ("!A&VA", 30.0)])
    return Library("small_typ", 1.2, 25.0, [cell], comment="a small library for the round trip")


# Round trip

@pytest.fixture(scope="module")
def read_back():
    return liberty.parse(liberty.text(small()))


def test_round_trip_header(read_back):
    assert read_back.name == "small_typ"
    assert read_back.number("nom_voltage") == 1.2
    assert read_back.number("nom_temperature") == 25.0
    assert read_back.single("capacitive_load_unit") == ["1", "pf"]
    assert read_back.attributes["time_unit"] == '"1ns"'
    conditions = read_back.child("operating_conditions", "small_typ")
    assert conditions.number("voltage") == 1.2


def test_round_trip_templates(read_back):
    delay = read_back.child("lu_table_template", "delay_small")
    assert delay.attributes["variable_1"] == "input_net_transition"
    assert delay.attributes["variable_2"] == "total_output_net_capacitance"
    constraint = read_back.child("lu_table_template", "constraint_small")
    assert constraint.attributes["variable_1"] == "constrained_pin_transition"
    assert constraint.attributes["variable_2"] == "related_pin_transition"
    passive = read_back.child("power_lut_template", "passive_small")
    assert passive.attributes["variable_1"] == "input_transition_time"
    assert "variable_2" not in passive.attributes
    assert "index_2" not in passive.complex
    assert len(read_back.children("lu_table_template")) == 2
    assert len(read_back.children("power_lut_template")) == 2


def test_round_trip_cell(read_back):
    cell = read_back.child("cell", "small_x1")
    assert cell.number("area") == 21.7728
    assert cell.number("cell_leakage_power") == 20.0
    leakages = {group.attributes["when"]: group.number("value") for group in cell.children("leakage_power")}
    assert leakages == {'"A&VA"': 10.0, '"!A&VA"': 30.0}
    assert [pin.name for pin in cell.children("pin")] == ["A", "VA", "Y"]
    assert cell.child("pin", "VA").attributes["clock"] == "true"
    assert cell.child("pin", "A").number("capacitance") == 0.0025
    assert cell.child("pin", "Y").attributes["function"] == '"VA & A"'
    assert cell.child("pin", "Y").number("max_capacitance") == 1.0


def test_round_trip_two_dimensional(read_back):
    timing = read_back.child("cell", "small_x1").child("pin", "Y").child("timing")
    assert timing.attributes["related_pin"] == '"VA"'
    assert timing.attributes["timing_sense"] == "positive_unate"
    assert timing.child("cell_rise").table() == DELAY
    assert timing.child("rise_transition").table() == SLEW
    assert timing.child("cell_rise").table().at(50.0, 0.5) == 3.5
    power = read_back.child("cell", "small_x1").child("pin", "Y").child("internal_power")
    assert power.child("rise_power").table() == ENERGY
    assert power.child("fall_power").table() == ENERGY.scaled(-1.0)


def test_round_trip_one_dimensional(read_back):
    power = read_back.child("cell", "small_x1").child("pin", "A").child("internal_power")
    assert power.attributes["when"] == '"!VA"'
    assert power.child("rise_power").table() == PASSIVE
    assert power.child("fall_power").table() == PASSIVE.scaled(2.0)
    assert power.child("fall_power").table().at(200.0) == -0.08


def test_round_trip_constraint(read_back):
    timing = read_back.child("cell", "small_x1").child("pin", "A").child("timing")
    assert timing.attributes["timing_type"] == "setup_rising"
    assert timing.child("rise_constraint").table() == SETUP
    assert timing.child("fall_constraint").table() == HOLD
    # Rows by constrained (data) transition, columns by related (VA) transition.
    assert timing.child("rise_constraint").table().at(1.0, 200.0) == 40.0
    assert timing.child("rise_constraint").table().at(10.0, 10.0) == 6.0


def test_written_twice_is_equal():
    assert liberty.text(small()) == liberty.text(small())


# The kit's typical Liberty

@pytest.fixture(scope="module")
def kit():
    return liberty.read(Path(os.environ["PDK_ROOT"]) / KIT_TYPICAL)


def test_kit_typical(kit):
    assert kit.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert kit.number("nom_voltage") == 1.2
    buffer = kit.child("cell", "sg13g2_buf_8")
    assert buffer.child("pin", "X").number("max_capacitance") == 2.4
    rise = buffer.child("pin", "X").child("timing").child("cell_rise").table()
    assert rise.index_1[0] == 0.0186
    assert rise.index_2[-1] == 2.4
    assert len(rise.values) == len(rise.index_1)
    assert all(len(row) == len(rise.index_2) for row in rise.values)
    assert all(value > 0 for row in rise.values for value in row)


def test_kit_missing_group(kit):
    with pytest.raises(LibertyError, match=r"0 groups cell \(sg13g2_buf_3\), expected one"):
        kit.child("cell", "sg13g2_buf_3")


# Garbled input

GOOD = """\
library (tiny) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (tiny_x1) {
    area : 4.5;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_tiny) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 2, 3", \\
                  "4, 5, 6");
        }
      }
    }
  }
}
"""


def tiny_table(text):
    return liberty.parse(text).child("cell", "tiny_x1").child("pin", "Y").child("timing").child("cell_rise").table()


def test_tiny_reads():
    table = tiny_table(GOOD)
    assert table.values == ((1.0, 2.0, 3.0), (4.0, 5.0, 6.0))
    assert table.at(0.2, 0.001) == 4.0
    assert liberty.parse(GOOD).child("cell", "tiny_x1").number("area") == 4.5


@pytest.mark.parametrize("change, message", [
    (lambda text: text.rstrip()[:-1], r"library \(tiny\) is not closed"),
    (lambda text: text.replace("    }\n  }\n}\n", "    }\n}\n"), "is not closed"),
    (lambda text: text.replace('values ("1, 2, 3"', 'values ("1, 2, 3'), "unreadable text"),
    (lambda text: text + "cell (extra) {\n}\n", "text after the library group"),
    (lambda text: text + "}\n", "text after the library group"),
    (lambda text: text.replace("library (tiny)", "cell (tiny)"), "holds a cell group, not a library"),
    (lambda text: text[:text.index('"0.001')], "index_2: unclosed argument list"),
    (lambda text: text.replace('index_1 ("0.1, 0.2");', 'index_1 ("0.1, 0.2";'), "index_1"),
    (lambda text: "", "library"),
    (lambda text: "/* a comment only */\n", "library"),
], ids=["library unclosed", "cell unclosed", "string unclosed", "second group", "brace after",
        "no library", "arguments cut", "argument list unclosed", "empty", "comment only"])
def test_garbled_file(change, message):
    with pytest.raises(LibertyError, match=message):
        liberty.parse(change(GOOD))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('"4, 5, 6"', '"4, 5x, 6"'), r"values: ' ?5x' is not a number"),
    (lambda text: text.replace('"4, 5, 6"', '"4, , 6"'), "is not a number"),
    (lambda text: text.replace('"4, 5, 6"', '"4, nan, 6"'), "is not finite"),
    (lambda text: text.replace('"0.001, 0.01, 0.1"', '"0.001, 1e, 0.1"'), "index_2: ' ?1e' is not a number"),
    (lambda text: text.replace('"4, 5, 6"', '"4, 5"'), "a row of 2 values does not fit its index"),
    (lambda text: text.replace('"1, 2, 3"', '"1, 2, 3, 4"'), "a row of 4 values does not fit its index"),
    (lambda text: text.replace('"1, 2, 3", \\\n                  ', ""), "1 rows for 2 index_1 values"),
    (lambda text: text.replace('          values ("1, 2, 3", \\\n                  "4, 5, 6");\n', ""),
     "no single values"),
], ids=["letter", "empty", "nan", "index", "short row", "long row", "missing row", "no values"])
def test_garbled_table(change, message):
    with pytest.raises(LibertyError, match=message):
        tiny_table(change(GOOD))


@pytest.mark.parametrize("area, message", [("4.5x", r"area: '4.5x' is not a number"), ("inf", "is not finite")])
def test_garbled_number(area, message):
    cell = liberty.parse(GOOD.replace("area : 4.5;", f"area : {area};")).child("cell", "tiny_x1")
    with pytest.raises(LibertyError, match=message):
        cell.number("area")


def test_missing_attribute():
    with pytest.raises(LibertyError, match=r"cell \(tiny_x1\): no leakage"):
        liberty.parse(GOOD).child("cell", "tiny_x1").number("leakage")


def test_unreadable_file(tmp_path):
    with pytest.raises(LibertyError, match="absent.lib"):
        liberty.read(tmp_path / "absent.lib")


def test_garbled_file_is_named(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(GOOD + "}\n")
    with pytest.raises(LibertyError, match="garbled.lib: text after the library group"):
        liberty.read(path)


# The writer's refusals

@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_table_not_finite(value):
    with pytest.raises(LibertyError, match="delay_small: a value is not finite"):
        Table("delay_small", VA, LOADS, DELAY.values[:2] + ((9.0, 9.5, value, 11.0),))


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_scaled_not_finite(value):
    with pytest.raises(LibertyError, match="not finite"):
        DELAY.scaled(value)


@pytest.mark.parametrize("change", [
    lambda library: setattr(library.cells[0], "area", math.inf),
    lambda library: setattr(library.cells[0].pins[0], "capacitance", math.nan),
    lambda library: setattr(library.cells[0].pins[2], "max_capacitance", -math.inf),
    lambda library: setattr(library.cells[0], "leakage", [("A&VA", math.nan)]),
    lambda library: setattr(library, "voltage", math.nan),
], ids=["area", "capacitance", "max_capacitance", "leakage", "voltage"])
def test_writer_not_finite(change):
    library = small()
    change(library)
    with pytest.raises(LibertyError, match="is not finite"):
        liberty.text(library)


@pytest.mark.parametrize("table", [
    Table("delay_small", (10.0, 50.0, 100.0), LOADS, DELAY.values),
    Table("delay_small", VA, (0.001, 0.25, 0.5, 2.0), DELAY.values),
    Table("delay_small", VA, (), ((1.0,), (2.0,), (3.0,))),
], ids=["index_1", "index_2", "one dimension"])
def test_template_with_two_indices(table):
    library = small()
    library.cells[0].pins[2].timings[0].tables["cell_fall"] = table
    with pytest.raises(LibertyError, match="template delay_small is used with two different indices"):
        liberty.text(library)


def test_template_kind_unknown():
    library = small()
    library.cells[0].pins[2].timings[0].tables["cell_fall"] = Table("slope_small", VA, LOADS, DELAY.values)
    with pytest.raises(LibertyError, match="small_x1/Y: unknown template kind slope_small"):
        liberty.text(library)


@pytest.mark.parametrize("index_1, values, message", [
    (VA, DELAY.values[:2], "2 rows for 3 index values"),
    (VA, DELAY.values[:2] + ((1.0, 2.0, 3.0),), "a row does not fit index_2"),
])
def test_table_shape(index_1, values, message):
    with pytest.raises(LibertyError, match=message):
        Table("delay_small", index_1, LOADS, values)
