"""Verilog models of the amplifiers, simulated with Icarus Verilog, and their specify blocks."""
import math
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from otadi import liberty, verilog
from otadi.cells import CORE
from otadi.cells import cell as describe
from otadi.char import CONSTRAINED_TRANSITIONS, DATA_TRANSITIONS, VA_TRANSITIONS, loads

ROOT = Path(__file__).parent.parent
BENCH = Path(__file__).parent / "cases" / "adamp_model_tb.v"
TYPICAL_CASE = Path(__file__).parent / "cases" / "adamp_x1_typ.lib"
COMMITTED_LIBERTY = ROOT / "lib" / "otadi_typ_1p20V_25C.lib"
COMMITTED_VERILOG = ROOT / "verilog" / "otadi.v"
CELLS = ("adamp_x1", "adamp_x4")
LINE = re.compile(r"(adamp_x\d+) A=([01]) A_N=([01]) VA=([01]) Y=([01xz]) Y_N=([01xz])")
VECTORS = [(a, a_n, va) for va in "01" for a in "01" for a_n in "01"]


def simulate(library: str, folder: Path) -> str:
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise RuntimeError("iverilog and vvp must be on PATH")
    model = folder / "otadi.v"
    model.write_text(library)
    program = folder / "adamp_model_tb.vvp"
    compiled = subprocess.run(
        [iverilog, "-Wall", "-o", str(program), str(BENCH), str(model)],
        capture_output=True, text=True, timeout=60,
    )
    if compiled.returncode != 0 or compiled.stderr:
        raise RuntimeError(f"iverilog: {compiled.stderr.strip()}")
    run = subprocess.run([vvp, "-n", str(program)], capture_output=True, text=True, timeout=60)
    if run.returncode != 0 or run.stderr:
        raise RuntimeError(f"vvp: {run.stderr.strip()}")
    return run.stdout


def parse(output: str) -> dict:
    """(cell, A, A_N, VA) -> (Y, Y_N) for every vector of every cell, or ValueError."""
    table, count = {}, None
    for line in output.splitlines():
        found = LINE.fullmatch(line.strip())
        total = re.fullmatch(r"vectors (\d+)", line.strip())
        if found:
            key, outputs = found.groups()[:4], found.groups()[4:]
            if key in table:
                raise ValueError(f"vector twice: {line}")
            table[key] = outputs
        elif total and count is None:
            count = int(total.group(1))
        else:
            raise ValueError(f"unparsed line: {line!r}")
    wanted = {(name, *vector) for name in CELLS for vector in VECTORS}
    if count != len(VECTORS) or set(table) != wanted:
        raise ValueError(f"vectors missing or extra: {sorted(wanted ^ set(table))}, count {count}")
    return table


def expected(a: str, a_n: str, va: str) -> tuple[str, str]:
    if va == "0":
        return "0", "0"
    if a == a_n:
        return "x", "x"
    return a, a_n


def mismatches(table: dict) -> list[str]:
    return [
        f"{name} A={a} A_N={a_n} VA={va}: Y, Y_N = {table[(name, a, a_n, va)]}, want {expected(a, a_n, va)}"
        for name, a, a_n, va in sorted(table)
        if table[(name, a, a_n, va)] != expected(a, a_n, va)
    ]


def test_models_follow_truth_table(tmp_path):
    library = verilog.library([describe(name) for name in CELLS])
    assert mismatches(parse(simulate(library, tmp_path))) == []


# The check itself

def test_swapped_outputs_are_caught(tmp_path):
    cells = [describe(name) for name in CELLS]
    swapped = replace(cells[1], functions={"Y": "VA & A_N", "Y_N": "VA & A"})
    found = mismatches(parse(simulate(verilog.library([cells[0], swapped]), tmp_path)))
    assert len(found) == 2
    assert all(line.startswith("adamp_x4 ") and "VA=1" in line for line in found)


def test_missing_illegal_state_is_caught(tmp_path):
    library = verilog.library([describe(name) for name in CELLS]).replace("illegal ? 1'bx : ", "")
    found = mismatches(parse(simulate(library, tmp_path)))
    assert len(found) == 4
    assert all("want ('x', 'x')" in line for line in found)


def test_missing_model_fails(tmp_path):
    with pytest.raises(RuntimeError, match="iverilog"):
        simulate(verilog.library([describe("adamp_x1")]), tmp_path)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="on PATH"):
        simulate(verilog.library([describe(name) for name in CELLS]), tmp_path)


@pytest.mark.parametrize(
    "change",
    [
        lambda text: text + "VCD info: dumpfile\n",
        lambda text: text.replace("Y_N=1", "Y_N=?", 1),
        lambda text: text.replace("vectors 8", "vectors 7"),
        lambda text: "\n".join(line for line in text.splitlines() if "A=1 A_N=1 VA=1" not in line),
        lambda text: text + text.splitlines()[0] + "\n",
        lambda text: "",
    ],
    ids=["extra line", "garbled value", "wrong count", "missing vector", "vector twice", "empty"],
)
def test_bad_output_fails(change):
    good = "".join(
        f"{name} A={a} A_N={a_n} VA={va} Y={expected(a, a_n, va)[0]} Y_N={expected(a, a_n, va)[1]}\n"
        for a, a_n, va in VECTORS
        for name in CELLS
    ) + "vectors 8\n"
    assert mismatches(parse(good)) == []
    with pytest.raises(ValueError):
        parse(change(good))


# Specify blocks from the typ Liberty
#
# The entries that a specify block carries: a VA arc at 10 ns VA transition and a data arc
# at 0.5 ns data transition, both at the rated load, half of max_capacitance; setup and hold
# at 10 ns data transition and the first VA transition, the larger of rise and fall. A static
# cell's arcs take the middle entry of each index.

VA_ENTRY = 10.0
DATA_ENTRY = 0.5
CONSTRAINED_ENTRY = 10.0

MODULE = re.compile(r"^module (\w+) \(.*?^endmodule$", re.M | re.S)
ARC = re.compile(r"\((\w+) => (\w+)\) = \((\S+), (\S+)\);")
SETUP = re.compile(r"\$setup\((\w+), posedge (\w+), (\S+)\);")
HOLD = re.compile(r"\$hold\(negedge (\w+), (\w+), (\S+)\);")

ADAMP_X1_SPECIFY = """\
  specify
    (VA => Y) = (1.23, 2.23);
    (A => Y) = (5.23, 6.23);
    (VA => Y_N) = (3.23, 4.23);
    (A_N => Y_N) = (7.23, 8.23);
    $setup(A, posedge VA, 1.4);
    $hold(negedge VA, A, 0.6);
    $setup(A_N, posedge VA, 1.1);
    $hold(negedge VA, A_N, 0.45);
  endspecify
"""


def specify_blocks(text: str) -> dict[str, list[str] | None]:
    """Module name -> the lines of its specify block, None where it has none."""
    found = {}
    for match in MODULE.finditer(text):
        body = match.group(0).splitlines()
        starts = [number for number, line in enumerate(body) if line.strip() == "specify"]
        ends = [number for number, line in enumerate(body) if line.strip() == "endspecify"]
        if not starts and not ends:
            found[match.group(1)] = None
        elif len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0]:
            found[match.group(1)] = [line.strip() for line in body[starts[0] + 1:ends[0]]]
        else:
            found[match.group(1)] = ["unbalanced specify block"]
    return found


def entry(table: liberty.Table, first: float, second: float | None) -> float:
    if first not in table.index_1 or (second is not None and second not in table.index_2):
        raise liberty.LibertyError(f"{table.template}: no entry at {first:g}, {second}")
    return table.at(first, second)


def named_entries(cell, group: liberty.Group) -> dict[tuple, list[tuple[float, liberty.Table]]]:
    """Each specify entry that the Liberty gives the cell: key -> (value, table) per delay."""
    wanted = {}
    for output in cell.outputs:
        pin = group.child("pin", output)
        rated = pin.number("max_capacitance") / 2
        for timing in pin.children("timing"):
            related = timing.attributes["related_pin"].strip('"')
            tables = [timing.child(name).table() for name in ("cell_rise", "cell_fall")]
            if related in cell.power_clocks:
                first, second = VA_ENTRY, rated
            elif cell.pairs:
                first, second = DATA_ENTRY, rated
            else:
                first, second = tables[0].index_1[len(tables[0].index_1) // 2], \
                    tables[0].index_2[len(tables[0].index_2) // 2]
            wanted["arc", related, output] = [(entry(table, first, second), table) for table in tables]
    for name in cell.inputs:
        for timing in group.child("pin", name).children("timing"):
            kind = {"setup_rising": "setup", "hold_falling": "hold"}[timing.attributes["timing_type"]]
            tables = [timing.child(table).table() for table in ("rise_constraint", "fall_constraint")]
            values = [(entry(table, CONSTRAINED_ENTRY, table.index_2[0]), table) for table in tables]
            wanted[kind, name, timing.attributes["related_pin"].strip('"')] = [max(values, key=lambda item: item[0])]
    return wanted


def read_specify(lines: list[str]) -> tuple[dict[tuple, list[float]], list[str]]:
    got, problems = {}, []
    for line in lines:
        if match := ARC.fullmatch(line):
            key, values = ("arc", match.group(1), match.group(2)), [match.group(3), match.group(4)]
        elif match := SETUP.fullmatch(line):
            key, values = ("setup", match.group(1), match.group(2)), [match.group(3)]
        elif match := HOLD.fullmatch(line):
            key, values = ("hold", match.group(2), match.group(1)), [match.group(3)]
        else:
            problems.append(f"unparsed specify line {line!r}")
            continue
        if key in got:
            problems.append(f"{key} twice")
        try:
            got[key] = [float(value) for value in values]
        except ValueError:
            problems.append(f"{line!r}: not a number")
    return got, problems


def specify_mismatches(text: str, typical: liberty.Group) -> list[str]:
    """Each specify delay, setup and hold against the typ Liberty entry it stands for."""
    blocks = specify_blocks(text)
    held = {group.name: group for group in typical.children("cell")}
    found = []
    for name, lines in blocks.items():
        if name not in held:
            if lines is not None:
                found.append(f"{name}: a specify block, but no Liberty cell")
            continue
        wanted = named_entries(describe(name), held[name])
        got, problems = read_specify(lines or [])
        found += [f"{name}: {problem}" for problem in problems]
        for key in sorted(set(wanted) | set(got)):
            if key not in got or key not in wanted:
                found.append(f"{name}: {key} {'missing' if key not in got else 'not in the Liberty'}")
                continue
            if len(got[key]) != len(wanted[key]):
                found.append(f"{name}: {key} has {len(got[key])} values")
                continue
            for value, (table_value, table) in zip(got[key], wanted[key]):
                values = [number for row in table.values for number in row]
                if not math.isclose(value, table_value, rel_tol=1e-5, abs_tol=1e-9):
                    found.append(f"{name}: {key} is {value:g}, the table entry {table_value:g}")
                if not min(values) <= value <= max(values):
                    found.append(f"{name}: {key} {value:g} outside {min(values):g} to {max(values):g}")
    found += [f"{name}: no module" for name in held if name not in blocks]
    return found


@pytest.fixture
def typical():
    return liberty.read(TYPICAL_CASE)


def test_entries_are_grid_points():
    assert VA_ENTRY == VA_TRANSITIONS[0]
    assert DATA_ENTRY in DATA_TRANSITIONS
    assert CONSTRAINED_ENTRY in CONSTRAINED_TRANSITIONS
    assert 0.5 in loads(0.5) and max(loads(0.5)) == 1.0


def test_specify_block_of_adamp_x1(typical):
    text = verilog.module(describe("adamp_x1"), typical.child("cell", "adamp_x1"))
    assert ADAMP_X1_SPECIFY in text
    assert text.endswith("  endspecify\nendmodule\n")


def test_cell_not_in_the_liberty_has_no_specify_block(typical):
    names = ("adamp_x1", "adamp_x4", "split_x1", "vatap")
    blocks = specify_blocks(verilog.library([describe(name) for name in names], typical))
    assert blocks["adamp_x1"] is not None
    assert [name for name in names if blocks[name] is not None] == ["adamp_x1"]


def test_without_liberty_no_specify_block():
    assert "specify" not in verilog.library([describe(name) for name in CELLS])


@pytest.mark.parametrize("old, new, message", [
    ('"5, 10, 200"', '"5, 20, 200"', "delay_adamp_x1: no index_1 entry 10"),
    ('"0.02, 0.5, 200"', '"0.02, 1, 200"', "delay_adamp_x1_data: no index_1 entry 0.5"),
    ("max_capacitance : 1;", "max_capacitance : 0.8;", "no index_2 entry 0.4"),
    ('"1, 10, 200"', '"1, 20, 200"', "constraint_adamp_x1: no index_1 entry 10"),
], ids=["VA transition", "data transition", "rated load", "constrained transition"])
def test_liberty_missing_the_entry_fails(old, new, message):
    text = TYPICAL_CASE.read_text()
    assert old in text
    with pytest.raises(liberty.LibertyError, match=message):
        verilog.library([describe("adamp_x1")], liberty.parse(text.replace(old, new)))


def test_liberty_missing_a_pin_fails():
    text = TYPICAL_CASE.read_text().replace("pin (A_N)", "pin (B_N)")
    with pytest.raises(liberty.LibertyError, match=r"0 groups pin \(A_N\)"):
        verilog.library([describe("adamp_x1")], liberty.parse(text))


def test_models_with_specify_blocks_compile(typical, tmp_path):
    library = verilog.library([describe(name) for name in CELLS], typical)
    assert mismatches(parse(simulate(library, tmp_path))) == []


# The check of the specify blocks itself

def test_specify_check_passes(typical):
    library = verilog.library([describe(name) for name in ("adamp_x1", "adamp_x4", "split_x1")], typical)
    assert specify_mismatches(library, typical) == []


@pytest.mark.parametrize("change", [
    lambda text: text.replace("(VA => Y) = (1.23, 2.23)", "(VA => Y) = (2.23, 1.23)"),
    lambda text: text.replace("(VA => Y) = (1.23, 2.23)", "(VA => Y) = (1.22, 2.22)"),
    lambda text: text.replace("(A => Y) = (5.23, 6.23)", "(A => Y) = (5.13, 6.13)"),
    lambda text: text.replace("$setup(A, posedge VA, 1.4)", "$setup(A, posedge VA, 0.9)"),
    lambda text: text.replace("$hold(negedge VA, A_N, 0.45)", "$hold(negedge VA, A_N, 8)"),
    lambda text: text.replace("$hold(negedge VA, A, 0.6)", "$hold(negedge VA, A, 99)"),
    lambda text: text.replace("    (VA => Y_N) = (3.23, 4.23);\n", ""),
    lambda text: text.replace("    (VA => Y_N) = (3.23, 4.23);\n", "    (VA => Y_N) = (3.23, 4.23);\n" * 2),
    lambda text: text.replace("(A_N => Y_N)", "(A => Y_N)"),
    lambda text: text.replace("(VA => Y) = (1.23, 2.23)", "(VA => Y) = (1.23)"),
    lambda text: text.replace("(VA => Y) = (1.23, 2.23)", "(VA => Y) = (1.23, 2.2x)"),
    lambda text: text.replace("  endspecify\n", ""),
    lambda text: text.replace(ADAMP_X1_SPECIFY, ""),
    lambda text: text.replace("module adamp_x1 ", "module adamp_x2 "),
    lambda text: text.replace("(VA & A_N);\nendmodule", "(VA & A_N);\n" + ADAMP_X1_SPECIFY + "endmodule"),
], ids=["rise and fall swapped", "wrong load", "wrong data transition", "smaller constraint",
        "wrong VA column", "out of range", "line missing", "line twice", "wrong related pin", "one value",
        "garbled value", "unbalanced", "block missing", "module missing", "block in a cell not held"])
def test_specify_check_catches(typical, change):
    library = verilog.library([describe(name) for name in ("adamp_x1", "adamp_x4", "split_x1")], typical)
    changed = change(library)
    assert changed != library
    assert specify_mismatches(changed, typical) != []


def test_committed_verilog_delays_are_table_entries():
    if not COMMITTED_LIBERTY.is_file():
        pytest.fail(f"{COMMITTED_LIBERTY.relative_to(ROOT)} is not there, so the committed delays cannot be checked")
    typical = liberty.read(COMMITTED_LIBERTY)
    assert sorted(group.name for group in typical.children("cell")) == sorted(CORE)
    text = COMMITTED_VERILOG.read_text()
    blocks = specify_blocks(text)
    assert all(blocks[name] for name in CORE if describe(name).outputs)
    assert specify_mismatches(text, typical) == []
