"""Gate-level simulation of bus8 with Icarus Verilog through two power-clock cycles."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = CASES / "bus8_tb.v"
DESIGN = CASES / "bus8.v"
SWAPPED_RAILS = CASES / "bus8_swapped_rails.patch"
MODELS = ROOT / "verilog" / "otadi.v"
KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
VERSION = "Icarus Verilog version 13."

# Levels of VP and VA in each window of a cycle, in the order of the architecture
PHASES = {"low": "00", "vp": "10", "va": "11", "va_fallen": "10", "vp_fallen": "00"}
CYCLES = 2
PAIRS = 8
CHECKS = CYCLES * len(PHASES) * PAIRS

CHECK = re.compile(
    r"check cycle=(\d+) phase=(\w+) t=(\d+\.\d{3}) vp=([01xz]) va=([01xz]) d=([01xz]{8}) en=([01xz]) "
    r"tst=([01xz]) pair=(\d) y=([01xz]) y_n=([01xz]) want=([01xz]{2})"
)
CHANGE = re.compile(r"change cycle=(\d+) phase=(\w+) t=(\d+\.\d{3}) y=([01xz]{8}) y_n=([01xz]{8})")
SUMMARY = re.compile(r"summary checks=(\d+) mismatches=(\d+) changes=(\d+)")

# Diagnostics that Icarus Verilog 13 prints with -Wall -gspecify for these sources. Icarus
# does not evaluate timing checks, so the $setup and $hold of the otadi models and the kit's
# $setuphold are not held by this bench. bus8.v has no timescale of its own and no delays.
# An ifnone path is passed over only in a kit cell that the design does not use.
EXPECTED_DIAGNOSTICS = {
    "sg13g2_stdcell.v": {
        "sorry: ifnone with an edge-sensitive path is not supported.",
        "warning: Timing checks are not supported.",
        "warning: Timing checks are not supported. Delayed reference and data signals become copies "
        "of the original reference and data signals.",
        "warning: implicit definition of wire 'n1'.",
    },
    "otadi.v": {"warning: Timing checks are not supported."},
    "bus8.v": {"warning: timescale for bus8 inherited from another file."},
    "bus8_tb.v": {"...: The inherited timescale is here."},
}
DIAGNOSTIC = re.compile(r"(?P<file>[^:]+):(?P<line>\d+): (?P<message>.*)")


def kit_models() -> list[Path]:
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / name for name in KIT_MODELS]
    for model in models:
        if not model.is_file():
            raise RuntimeError(f"{model} is not there")
    return models


def enclosing_module(path: Path, number: int) -> str | None:
    for line in reversed(path.read_text().splitlines()[:number]):
        if match := re.match(r"module (\w+)", line):
            return match.group(1)
    return None


def unexpected_diagnostics(text: str, design: Path) -> list[str]:
    used = set(re.findall(r"^\s*(?:\(\*.*?\*\)\s*)?(?!module\b)(\w+)\s+\w+\s*\(", design.read_text(), re.M))
    found = []
    for line in text.splitlines():
        match = DIAGNOSTIC.fullmatch(line)
        if not match or match["message"] not in EXPECTED_DIAGNOSTICS.get(Path(match["file"]).name, ()):
            found.append(line)
        elif match["message"].startswith("sorry") and \
                enclosing_module(Path(match["file"]), int(match["line"])) in used:
            found.append(line)
    return found


def simulate(design: Path, folder: Path, bench: Path = BENCH) -> str:
    """Compile the bench, the design and the cell models with iverilog, run vvp and return its output."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise RuntimeError("iverilog and vvp must be on PATH")
    version = subprocess.run([iverilog, "-V"], capture_output=True, text=True, timeout=60).stdout
    if not version.startswith(VERSION):
        raise RuntimeError(f"iverilog is {version.splitlines()[0] if version else 'silent'}, not {VERSION}x")
    program = folder / "bus8_tb.vvp"
    compiled = subprocess.run(
        [iverilog, "-Wall", "-gspecify", "-s", "bus8_tb", "-o", str(program),
         str(bench), str(design), str(MODELS), *map(str, kit_models())],
        capture_output=True, text=True, timeout=60,
    )
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed: {compiled.stderr.strip()}")
    if unexpected := unexpected_diagnostics(compiled.stderr, design):
        raise RuntimeError("iverilog: " + "\n".join(unexpected))
    run = subprocess.run([vvp, "-n", str(program)], capture_output=True, text=True, timeout=60)
    if run.returncode != 0 or run.stderr:
        raise RuntimeError(f"vvp failed: {run.stdout.strip()[-2000:]} {run.stderr.strip()}")
    return run.stdout


def parse(output: str) -> tuple[list[dict], list[dict]]:
    """The check and change lines of a bench run, or ValueError for a run that is not complete."""
    checks, changes, summary = [], [], None
    for line in output.splitlines():
        if match := CHECK.fullmatch(line):
            keys = ("cycle", "phase", "time", "vp", "va", "data", "enable", "test", "pair", "y", "y_n", "want")
            checks.append(dict(zip(keys, match.groups())))
        elif match := CHANGE.fullmatch(line):
            changes.append(dict(zip(("cycle", "phase", "time", "y", "y_n"), match.groups())))
        elif (match := SUMMARY.fullmatch(line)) and summary is None:
            summary = tuple(int(value) for value in match.groups())
        else:
            raise ValueError(f"unparsed line: {line!r}")
    if summary is None:
        raise ValueError("no summary line")

    order = [(str(cycle), phase, str(pair))
             for cycle in range(1, CYCLES + 1) for phase in PHASES for pair in range(PAIRS)]
    if [(check["cycle"], check["phase"], check["pair"]) for check in checks] != order:
        raise ValueError(f"{len(checks)} check lines, not the {CHECKS} of the cycles, phases and pairs in order")
    times = [float(check["time"]) for check in checks]
    if times != sorted(times):
        raise ValueError("check times run backwards")
    for cycle in range(1, CYCLES + 1):
        registered = {(check["data"], check["enable"], check["test"])
                      for check in checks if check["cycle"] == str(cycle)}
        if len(registered) != 1:
            raise ValueError(f"cycle {cycle}: the registered data change within the cycle")
    counted = sum(check["want"] != check["y"] + check["y_n"] for check in checks)
    if summary != (len(checks), counted, len(changes)):
        raise ValueError(f"summary {summary} against {len(checks)} checks, {counted} mismatches, "
                         f"{len(changes)} changes")
    return checks, changes


def expected(check: dict) -> str:
    """y and y_n of the checked pair: the registered value while VA is high, else both 0."""
    if check["va"] != "1":
        return "00"
    bit = {index: check["data"][PAIRS - 1 - index] for index in range(PAIRS)}
    pair = int(check["pair"])
    enabled = bit[pair] == "1" and check["enable"] == "1"
    tested = check["test"] == "1" and bit[(pair + 1) % PAIRS] == "1"
    return "10" if enabled or tested else "01"


def mismatches(output: str) -> list[str]:
    checks, changes = parse(output)
    found = []
    for check in checks:
        where = f"cycle {check['cycle']} {check['phase']} at {check['time']} ns pair {check['pair']}"
        levels = check["vp"] + check["va"]
        if levels != PHASES[check["phase"]]:
            found.append(f"{where}: VP, VA = {levels}, want {PHASES[check['phase']]}")
        elif check["y"] + check["y_n"] != expected(check):
            found.append(f"{where}: y, y_n = {check['y']}{check['y_n']}, want {expected(check)}")
        elif check["want"] != expected(check):
            found.append(f"{where}: the bench wanted {check['want']}, the registered data give {expected(check)}")
    found += [f"cycle {change['cycle']} {change['phase']} at {change['time']} ns: outputs changed in a settled "
              f"window to y={change['y']} y_n={change['y_n']}" for change in changes]
    return found


def patched(folder: Path, patch: Path) -> Path:
    """A copy of bus8.v in folder with the patch applied."""
    if shutil.which("patch") is None:
        raise RuntimeError("patch must be on PATH")
    copy = folder / DESIGN.name
    shutil.copy(DESIGN, copy)
    applied = subprocess.run(
        ["patch", "--batch", "--forward", "--silent", "-p3", "-d", str(folder), "-i", str(patch.resolve())],
        capture_output=True, text=True, timeout=60,
    )
    if applied.returncode != 0:
        raise RuntimeError(f"patch {patch.name}: {applied.stdout.strip()} {applied.stderr.strip()}")
    return copy


@pytest.fixture(scope="module")
def good_output(tmp_path_factory):
    return simulate(DESIGN, tmp_path_factory.mktemp("bus8"))


def test_outputs_follow_registered_data(good_output):
    print(good_output)
    assert mismatches(good_output) == []


def test_cycles_differ_in_data_enable_and_test(good_output):
    checks, _ = parse(good_output)
    first, second = ([check for check in checks if check["cycle"] == cycle] for cycle in ("1", "2"))
    for name in ("data", "enable", "test"):
        assert first[0][name] != second[0][name]
    carried = [[expected(check) for check in cycle if check["phase"] == "va"] for cycle in (first, second)]
    assert all(one != other for one, other in zip(*carried))


def test_swapped_rails_are_caught(tmp_path):
    assert SWAPPED_RAILS.read_text().startswith("Deliberate test bug")
    design = patched(tmp_path, SWAPPED_RAILS)
    assert design.read_text() != DESIGN.read_text()
    found = mismatches(simulate(design, tmp_path))
    assert len(found) == CYCLES
    assert all(" va at " in line and "pair 6:" in line for line in found)


# Runs that cannot complete

def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="on PATH"):
        simulate(DESIGN, tmp_path)


def test_missing_patch_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="patch must be on PATH"):
        patched(tmp_path, SWAPPED_RAILS)


def test_other_iverilog_version_fails(tmp_path, monkeypatch):
    for name in ("iverilog", "vvp"):
        tool = tmp_path / name
        tool.write_text("#!/bin/sh\necho 'Icarus Verilog version 12.0 (stable) (v12_0)'\n")
        tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="version 12.0"):
        simulate(DESIGN, tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="sg13g2_stdcell.v is not there"):
        simulate(DESIGN, tmp_path)


def test_unknown_cell_fails(tmp_path):
    design = tmp_path / "bus8.v"
    design.write_text(DESIGN.read_text().replace("adamp_x1 drv7", "adamp_x3 drv7"))
    with pytest.raises(RuntimeError, match="(?s)iverilog failed.*adamp_x3"):
        simulate(design, tmp_path)


def test_new_warning_fails(tmp_path):
    design = tmp_path / "bus8.v"
    design.write_text(DESIGN.read_text().replace("endmodule", "  assign spare = q[0];\nendmodule"))
    with pytest.raises(RuntimeError, match="implicit definition of wire 'spare'"):
        simulate(design, tmp_path)


def test_unsupported_path_in_a_used_kit_cell_fails(tmp_path):
    design = tmp_path / "bus8.v"
    text = DESIGN.read_text()
    old = "sg13g2_and2_1 and_b7 (.A(tst_q), .B(q[0]), .X(b[7]));"
    assert old in text
    design.write_text(text.replace(old, "sg13g2_a21o_1 and_b7 (.A1(tst_q), .A2(q[0]), .B1(1'b0), .X(b[7]));"))
    with pytest.raises(RuntimeError, match="sorry: ifnone"):
        simulate(design, tmp_path)


def test_period_shorter_than_the_cycle_fails(tmp_path):
    bench = tmp_path / "bus8_tb.v"
    text = BENCH.read_text()
    assert "parameter real PERIOD = 160.0;" in text
    bench.write_text(text.replace("parameter real PERIOD = 160.0;", "parameter real PERIOD = 100.0;"))
    with pytest.raises(RuntimeError, match="(?s)vvp failed.*schedule runs backwards"):
        simulate(DESIGN, tmp_path, bench)


# The check itself, on edited copies of a good run

def first_line(output: str, pattern: str) -> str:
    return next(line for line in output.splitlines() if re.search(pattern, line))


def edit(output: str, pattern: str, old: str, new: str) -> str:
    line = first_line(output, pattern)
    assert old in line
    return output.replace(line, line.replace(old, new, 1), 1)


def move(output: str, pattern: str, copies: int, to_end: bool = False) -> str:
    line = first_line(output, pattern) + "\n"
    moved = output.replace(line, "" if to_end else line * copies, 1)
    return moved + line * copies if to_end else moved


@pytest.mark.parametrize("change, fault, counted", [
    (lambda text: edit(text, r"phase=va .*pair=1 y=1 y_n=0", "y=1 y_n=0 want=10", "y=0 y_n=1 want=10"),
     "y, y_n = 01, want 10", 1),
    (lambda text: edit(text, r"phase=va .*pair=1 y=1 y_n=0", "y=1 y_n=0 want=10", "y=x y_n=x want=10"),
     "y, y_n = xx, want 10", 1),
    (lambda text: edit(text, r"phase=va_fallen .*pair=0", "y=0 y_n=0 want=00", "y=1 y_n=0 want=00"),
     "y, y_n = 10, want 00", 1),
    (lambda text: edit(text, r"phase=low .*pair=0", "y=0 y_n=0 want=00", "y=0 y_n=1 want=00"),
     "y, y_n = 01, want 00", 1),
    (lambda text: edit(text, r"phase=vp .*pair=0", "vp=1 va=0", "vp=0 va=0"), "VP, VA = 00, want 10", 0),
    (lambda text: edit(text, r"phase=vp .*pair=0", "vp=1 va=0", "vp=1 va=1"), "VP, VA = 11, want 10", 0),
    (lambda text: edit(text, r"phase=va .*pair=1 y=1 y_n=0", "want=10", "want=01"), "the bench wanted 01", 1),
], ids=["rails swapped", "both rails x", "rail high with VA low", "rail high before VP",
        "VP low in its window", "VA high before its window", "bench expectation wrong"])
def test_fault_is_found(good_output, change, fault, counted):
    changed = change(good_output).replace("mismatches=0", f"mismatches={counted}")
    found = mismatches(changed)
    assert len(found) == 1 and fault in found[0]


def test_change_in_settled_window_is_found(good_output):
    line = "change cycle=2 phase=va t=350.000 y=00110101 y_n=11001010"
    changed = good_output.replace("summary", line + "\nsummary").replace("changes=0", "changes=1")
    found = mismatches(changed)
    assert len(found) == 1 and "outputs changed in a settled window" in found[0]


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text + "VCD info: dumpfile bus8.vcd opened for output.\n",
    lambda text: edit(text, r"phase=va .*pair=3", "y=1", "y=?"),
    lambda text: move(text, r"phase=va .*pair=3", 0),
    lambda text: move(text, r"phase=va .*pair=3", 2),
    lambda text: move(text, r"phase=va .*pair=3", 1, to_end=True),
    lambda text: "\n".join(line for line in text.splitlines() if "cycle=2" not in line),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("summary")),
    lambda text: move(text, "^summary", 2),
    lambda text: text.replace("checks=80", "checks=79"),
    lambda text: text.replace("mismatches=0", "mismatches=1"),
    lambda text: text.replace("changes=0", "changes=1"),
    lambda text: edit(text, r"cycle=2 phase=vp_fallen .*pair=7", "d=01101010", "d=01101011"),
    lambda text: edit(text, r"cycle=1 phase=va .*pair=7", "t=219.000", "t=519.000"),
], ids=["empty", "extra line", "garbled value", "missing check", "check twice", "check out of order",
        "cycle missing", "summary missing", "summary twice", "wrong check count", "wrong mismatch count",
        "wrong change count", "data change within a cycle", "time runs backwards"])
def test_incomplete_output_fails(good_output, change):
    changed = change(good_output)
    assert changed != good_output
    with pytest.raises(ValueError):
        mismatches(changed)
