"""Verilog models of the amplifiers, simulated with Icarus Verilog."""
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from otadi import verilog
from otadi.cells import cell as describe

BENCH = Path(__file__).parent / "cases" / "adamp_model_tb.v"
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
