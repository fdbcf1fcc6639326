"""The characteriser on a fake ngspice: bad input, the runner, the assembled Liberty and the pure functions."""
import importlib.util
import itertools
import json
import os
import re
import subprocess
import sys
import threading
from dataclasses import replace
from pathlib import Path

import pytest

from otadi import cli, liberty, verilog
from otadi.cells import CORE
from otadi.cells import cell as describe
from otadi.char import (CONSTRAINED_TRANSITIONS, CORNERS, SEARCHED_DATA, SLOPE_DATA, VA_TRANSITIONS, CharError,
                        constraints, full_ramp)
from otadi.char import main as char
from otadi.char.arcs import Setting, capacitance, legal_states, output_level, related_pin, sensitising
from otadi.char.constraints import (HOLD, SETUP, Found, Search, bracket, check_searches, model, searches, slope,
                                    table, tolerance, widening)
from otadi.char.decks import KINDS, evaluate
from otadi.char.library import MOST_STEPS as REPORTED_STEPS
from otadi.char.runner import Group, Stopped, Workers, grouped

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FAKE = CASES / "fake_ngspice.py"
FAKE_SIGNOFF = CASES / "fake_signoff.py"
OTADI = Path(sys.executable).parent / "otadi"

loader = importlib.util.spec_from_file_location("fake_ngspice", FAKE)
fake = importlib.util.module_from_spec(loader)
loader.loader.exec_module(fake)

SIZES = {"adamp_x1": (5.76, 3.78), "adamp_x2": (7.68, 3.78), "adamp_x4": (12.96, 3.78),
         "adamp_x8": (23.04, 3.78), "split_x1": (4.32, 3.78),
         "vatap": (2.88, 3.78), "ao21_x1": (24.48, 3.78)}
TYPICAL = "otadi_typ_1p20V_25C"


# Set-up: a build folder, the fake on PATH or in-process

@pytest.fixture
def place(tmp_path):
    """A build folder with a LEF and an extracted netlist of each cell, and an empty out folder."""
    build = tmp_path / "build"
    (build / "lef").mkdir(parents=True)
    (build / "extracted").mkdir()
    (build / "lef" / "otadi.lef").write_text("".join(
        f"MACRO {name}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\nEND {name}\n"
        for name, (width, height) in SIZES.items()))
    for name in SIZES:
        (build / "extracted" / f"{name}.spice").write_text(f".subckt {name} A VDD VSS\n.ends\n")
    out = tmp_path / "lib"
    out.mkdir()
    return build, out


@pytest.fixture
def on_path(tmp_path, monkeypatch):
    """The fake as the ngspice on PATH, run as its own process each time."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" -S -E "{FAKE}" "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{Path(sys.executable).parent}:/usr/bin:/bin")
    monkeypatch.setenv("FAKE_NGSPICE_LOG", str(tmp_path / "calls.log"))
    return tmp_path / "calls.log"


@pytest.fixture
def signoff(tmp_path, on_path, monkeypatch):
    """The fake as the signoff on PATH; returns the file of its calls."""
    script = tmp_path / "bin" / "signoff"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" -S -E "{FAKE_SIGNOFF}" "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("FAKE_SIGNOFF_LOG", str(tmp_path / "signoff.log"))
    return tmp_path / "signoff.log"


def signoff_calls(log):
    return [json.loads(line) for line in log.read_text().splitlines()] if log.exists() else []


@pytest.fixture
def in_process(monkeypatch):
    """The fake called in-process for each batch; returns the list of batch decks run."""
    decks = []
    lock = threading.Lock()

    def simulate(self, folder, text, netlist, label):
        with lock:
            decks.append(text)
        return fake.output(text, os.environ)

    monkeypatch.setattr(Workers, "simulate", simulate)
    return decks


RUN_COMMENT = re.compile(r"^\* run \d+: (.*)$", re.M)
TITLE = re.compile(r"^\* otadi batch: (\w+) at (\w+), ([\w ]+), (\d+) runs$")


def labels(decks):
    return [label for deck in decks for label in RUN_COMMENT.findall(deck)]


def search_runs(decks):
    """Runs of each search by its cell and description, baselines left out."""
    counts = {}
    for label in labels(decks):
        match = re.match(r"^(\w+) at \w+, ((setup|hold) of .*) at -?[\d.e+-]+ ns$", label)
        if match:
            key = match.group(1), match.group(2)
            counts[key] = counts.get(key, 0) + 1
    return counts


def characterise(place, *arguments, jobs=2):
    build, out = place
    return char.main(["--no-extract", "--build", str(build), "--out", str(out), "--jobs", str(jobs),
                      *arguments])


def assert_stopped(status, captured, out, *words, expected=1):
    """Exit 1 (2 for a refused argument), one line on stderr naming each word, and nothing in the out folder."""
    assert status == expected
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    assert captured.err.endswith("\n")
    for word in words:
        assert word in lines[0], lines[0]
    assert list(out.iterdir()) == []


# Bad input

def test_unknown_corner(place, on_path, capsys):
    status = characterise(place, "--corner", "nocorner", "--cell", "vatap")
    assert_stopped(status, capsys.readouterr(), place[1], "--corner nocorner", "not a corner", expected=2)
    assert not on_path.exists()


def test_unknown_corner_after_a_good_one(place, on_path, capsys):
    status = characterise(place, "--corner", "typ", "--corner", "nocorner", "--cell", "vatap")
    assert_stopped(status, capsys.readouterr(), place[1], "--corner nocorner", "not a corner", expected=2)


@pytest.mark.parametrize("arguments, words", [
    (["--corner", "nocorner"], ["--corner nocorner", "not a corner"]),
    (["--corner", "typ", "--corner", "nocorner"], ["--corner nocorner"]),
    (["--corner", "typ", "--cell", "nocell"], ["--cell nocell", "not a cell"]),
    (["--corner", "typ", "--jobs", "0"], ["--jobs 0", "below 1"]),
    (["--corner", "typ", "--jobs", "x"], ["--jobs", "'x'"]),
    (["--cell", "vatap"], ["--corner"]),
    (["--corner", "typ", "--build", "nobuild"], ["--build", "no lef/", "nobuild"]),
    (["--corner", "typ", "--build", "bare"], ["--build", "no gds/", "bare"]),
    (["--corner", "typ", "--build", "bare", "--no-extract"], ["--build", "no extracted/"]),
    (["--corner", "typ", "--out", "file"], ["--out", "file", "not a folder"]),
    (["--corner", "typ", "--out", "file/lib"], ["--out", "file", "not a folder"]),
], ids=["corner", "corner after a good one", "cell", "jobs below 1", "jobs not a number", "no corner",
        "no build folder", "build without gds", "build without extracted", "out a file", "out under a file"])
def test_refused_argument_extracts_nothing(place, signoff, capsys, monkeypatch, arguments, words):
    """Every argument is checked before signoff extract starts, so a refusal costs no extraction."""
    build, out = place
    (build / "gds").mkdir()
    (build.parent / "bare" / "lef").mkdir(parents=True)
    (build.parent / "file").write_text("a file where a folder should be\n")
    monkeypatch.chdir(build.parent)
    status = char.main(["--build", "build", "--out", "lib", "--jobs", "1", *arguments])
    captured = capsys.readouterr()
    assert captured.out == ""
    assert_stopped(status, captured, out, *words, expected=2)
    assert signoff_calls(signoff) == []
    assert (build.parent / "file").read_text() == "a file where a folder should be\n"
    assert not (build / "char").exists()


def test_extraction_takes_the_named_build_folder(place, signoff, in_process, capsys, monkeypatch):
    """--build other extracts the layouts of other/ into other/extracted and characterises those netlists."""
    build, out = place
    other = build.parent / "other"
    (other / "gds").mkdir(parents=True)
    (other / "lef").mkdir()
    (other / "lef" / "otadi.lef").write_text((build / "lef" / "otadi.lef").read_text())
    monkeypatch.chdir(build.parent)
    status = char.main(["--build", "other", "--out", "lib", "--jobs", "1", "--corner", "typ", "--cell", "vatap"])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    assert signoff_calls(signoff) == [{"cwd": str(ROOT), "arguments": [
        "extract", "signoff/otadi.toml", "-D", f"build={other}", "--to", f"{other}/extracted",
        "--out", f"{other}/signoff/otadi.extract", "vatap"]}]
    assert (other / "extracted" / "vatap.spice").is_file()
    assert (out / f"{TYPICAL}.lib").is_file()


def test_failed_extraction_writes_nothing(place, signoff, capsys, monkeypatch):
    build, out = place
    (build / "gds").mkdir()
    monkeypatch.setenv("FAKE_SIGNOFF", "fail")
    status = char.main(["--build", str(build), "--out", str(out), "--corner", "typ", "--cell", "vatap"])
    assert_stopped(status, capsys.readouterr(), out, "signoff extract failed", "vatap")
    assert len(signoff_calls(signoff)) == 1


@pytest.mark.parametrize("text, words", [
    (None, ("no extracted netlist", "adamp_x4.spice")),
    (".subckt adamp_x1 A VDD VSS\n.ends\n", ("holds no subcircuit adamp_x4",)),
], ids=["missing", "another cell"])
def test_cell_without_extracted_netlist(place, on_path, capsys, text, words):
    path = place[0] / "extracted" / "adamp_x4.spice"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    status = characterise(place, "--corner", "typ", "--cell", "vatap", "--cell", "adamp_x4")
    assert_stopped(status, capsys.readouterr(), place[1], "adamp_x4 at typ", "every figure", *words)
    assert not on_path.exists()


# The fake's fail mode exits after the end marker of the first run it matches, so a batch
# names the run that did not finish, the next one, or the last run where there is none.
@pytest.mark.parametrize("mode, words", [
    ("fail", ("ngspice exited with status 1",)),
    ("silent", ("the batched process ended before this run",)),
    ("garbled", ("'0.5x' is not a number",)),
])
@pytest.mark.parametrize("cell, figure, after", [
    ("vatap", "capacitance of VA", "capacitance of VA"),
    ("split_x1", "static arcs at 0.0186 ns and 0.001 pF", "static arcs at 0.0186 ns and 0.01 pF"),
])
def test_ngspice_run_without_a_value(place, on_path, capsys, monkeypatch, mode, words, cell, figure, after):
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    monkeypatch.setenv("FAKE_NGSPICE_MATCH", "static arcs" if cell == "split_x1" else "")
    status = characterise(place, "--corner", "typ", "--cell", cell, jobs=1)
    assert_stopped(status, capsys.readouterr(), place[1], f"{cell} at typ, {after if mode == 'fail' else figure}",
                   *words)


@pytest.mark.parametrize("mode, words", [
    ("fail", ("ngspice exited with status 1",)),
    ("silent", ("the batched process ended before this run",)),
    ("garbled", ("'0.5x' is not a number",)),
])
def test_failure_in_a_search(place, in_process, capsys, monkeypatch, mode, words):
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    monkeypatch.setenv("FAKE_NGSPICE_MATCH", ", hold of A")
    status = characterise(place, "--corner", "typ", "--cell", "adamp_x1")
    assert_stopped(status, capsys.readouterr(), place[1], "adamp_x1 at typ, hold of A", *words)


def test_failure_in_a_shared_baseline(place, in_process, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "garbled")
    monkeypatch.setenv("FAKE_NGSPICE_MATCH", "baseline of the setup of A falling at 25 ns VA")
    status = characterise(place, "--corner", "typ", "--cell", "adamp_x1")
    assert_stopped(status, capsys.readouterr(), place[1],
                   "adamp_x1 at typ, baseline of the setup of A falling at 25 ns VA and 10 ns data and the hold "
                   "of A rising at 25 ns VA and 10 ns data:", "'0.5x' is not a number")


def test_failure_at_the_second_corner(place, in_process, capsys, monkeypatch):
    """With one worker the corners' groups run in order, typ first."""
    monkeypatch.setenv("FAKE_NGSPICE", "fail")
    monkeypatch.setenv("FAKE_NGSPICE_MATCH", " at slow, ")
    status = characterise(place, "--corner", "typ", "--corner", "slow", "--cell", "vatap", jobs=1)
    captured = capsys.readouterr()
    assert "char typ vatap: done" in captured.out
    assert_stopped(status, captured, place[1], "vatap at slow, capacitance of VA", "status 1")


@pytest.mark.parametrize("mode, words", [
    ("below", ("rises less than 10% still at", "does not bracket its limit")),
    ("above", ("rises more than 10% already at", "does not bracket its limit")),
])
def test_search_that_does_not_bracket(place, in_process, capsys, monkeypatch, mode, words):
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    status = characterise(place, "--corner", "typ", "--cell", "adamp_x1")
    captured = capsys.readouterr()
    assert_stopped(status, captured, place[1], "adamp_x1 at typ", " of A ", *words)
    assert any(kind in captured.err for kind in ("setup of A", "hold of A"))


@pytest.mark.parametrize("side", ["past the safe end", "short of the unsafe end"])
def test_interpolated_step_outside_the_bracket(place, in_process, capsys, monkeypatch, side):
    """A planted interpolation that lands 1 ns outside the bracket."""
    def interpolate(unsafe, unsafe_rise, safe, safe_rise):
        return safe + 1.0 if side == "past the safe end" else unsafe - 1.0

    monkeypatch.setattr(constraints, "interpolate", interpolate)
    status = characterise(place, "--corner", "typ", "--cell", "adamp_x1")
    captured = capsys.readouterr()
    assert_stopped(status, captured, place[1], "adamp_x1 at typ, ", " of A ", "the interpolated step",
                   "leaves the bracket")
    assert re.search(r"(setup|hold) of A (rising|falling) at [\d.]+ ns VA and [\d.]+ ns data: ", captured.err)


def test_transient_without_an_accepted_point_count(place, in_process, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "nopoints")
    monkeypatch.setenv("FAKE_NGSPICE_MATCH", ", hold of A rising at 50 ns VA")
    status = characterise(place, "--corner", "typ", "--cell", "adamp_x1")
    assert_stopped(status, capsys.readouterr(), place[1],
                   "adamp_x1 at typ, hold of A rising at 50 ns VA and 10 ns data at ",
                   "the run printed 0 accepted-point counts, expected one")


@pytest.mark.parametrize("match, figure", [
    (", hold of A rising at 50 ns VA", "hold of A rising at 50 ns VA and 10 ns data at "),
    (", VA arc to Y_N at 25 ns and 0.001 pF", "VA arc to Y_N at 25 ns and 0.001 pF from "),
], ids=["search", "VA arc"])
def test_batch_that_ends_early(place, in_process, capsys, monkeypatch, match, figure):
    monkeypatch.setenv("FAKE_NGSPICE", "short")
    monkeypatch.setenv("FAKE_NGSPICE_MATCH", match)
    status = characterise(place, "--corner", "typ", "--cell", "adamp_x1")
    assert_stopped(status, capsys.readouterr(), place[1], f"adamp_x1 at typ, {figure}",
                   "the batched process ended before this run (ngspice ended)")


def test_search_that_reaches_its_step_cap(place, in_process, capsys, monkeypatch):
    """Two steps cannot close the fake's step of the energy to a 64th of the bracket."""
    monkeypatch.setattr(constraints, "MOST_STEPS", 2)
    status = characterise(place, "--corner", "typ", "--cell", "adamp_x1")
    captured = capsys.readouterr()
    assert_stopped(status, captured, place[1], "adamp_x1 at typ, ", " of A ", "2 steps left a bracket of",
                   "wider than the tolerance")
    assert re.search(r"(setup|hold) of A (rising|falling) at [\d.]+ ns VA and [\d.]+ ns data: ", captured.err)


def test_unwritable_out_folder(place, in_process, capsys):
    build, out = place
    out.rmdir()
    out.write_text("a file where the folder should be\n")
    status = characterise(place, "--corner", "typ", "--cell", "vatap")
    captured = capsys.readouterr()
    assert status == 2
    assert in_process == []
    assert len(captured.err.splitlines()) == 1, captured.err
    assert out.read_text() == "a file where the folder should be\n"


def test_report_that_cannot_be_written(place, in_process, capsys):
    build, out = place
    (out / f".{TYPICAL}.report.part").mkdir()
    status = characterise(place, "--corner", "typ", "--cell", "vatap")
    captured = capsys.readouterr()
    assert status == 1
    assert len(captured.err.splitlines()) == 1, captured.err
    assert sorted(out.glob("*.lib")) == sorted(out.glob("*.report")) == []


def test_worker_count_below_one(tmp_path):
    with pytest.raises(CharError, match="worker count 0 is below 1"):
        Workers(tmp_path, 0)


@pytest.mark.parametrize("jobs", [0, -1])
def test_jobs_below_one(place, on_path, capsys, jobs):
    status = characterise(place, "--corner", "typ", "--cell", "vatap", jobs=jobs)
    assert_stopped(status, capsys.readouterr(), place[1], f"--jobs {jobs}", "below 1", expected=2)


def test_unknown_cell_through_otadi(capsys):
    assert cli.main(["char", "--corner", "typ", "--cell", "nocell"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == ["otadi char: --cell nocell: not a cell of the core set"]


def test_unknown_cell_through_the_installed_script(tmp_path):
    result = subprocess.run([str(OTADI), "char", "--corner", "typ", "--cell", "nocell"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.splitlines() == ["otadi char: --cell nocell: not a cell of the core set"]
    assert list(tmp_path.iterdir()) == []


# The runner

VATAP = Setting(describe("vatap"), CORNERS["typ"], ".subckt vatap VA\n.ends\n", ())


def test_failure_stops_the_other_tasks(tmp_path, fake_kit):
    workers = Workers(tmp_path / "work", 3, command=str(tmp_path / "never-run"))
    run = capacitance(VATAP, ("VA",), {}, None)
    attempts, refused = [], []

    def failing():
        raise CharError("adamp_x1 at typ, the first failure")
        yield

    def later():
        # Held until the failure is seen, so that each of these asks for a run only afterwards.
        assert workers.stopped.wait(10)
        attempts.append(1)
        yield [run]

    batch = workers.batch

    def recorded(*arguments):
        try:
            return batch(*arguments)
        except Stopped:
            refused.append(1)
            raise

    workers.batch = recorded
    groups = [Group(VATAP, "capacitance", [failing])] + [Group(VATAP, "capacitance", [later]) for _ in range(8)]
    with pytest.raises(CharError, match="the first failure"):
        workers.map(groups)
    assert workers.counts == {}
    assert len(refused) == len(attempts)
    assert not (tmp_path / "work").exists()
    with pytest.raises(Stopped):
        workers.batch(VATAP, "capacitance", [run])


def test_results_in_order(tmp_path):
    def task(number):
        def walk():
            return number * 2
            yield
        return walk

    workers = Workers(tmp_path, 3)
    finished = []
    groups = [Group(VATAP, "capacitance", [task(number)]) for number in range(7)]
    assert workers.map(groups, finished.append) == [[0], [2], [4], [6], [8], [10], [12]]
    assert sorted(finished) == list(range(7))


def test_one_process_a_round_and_answers_in_order(tmp_path, monkeypatch):
    """Two tasks, one of one round and one of two: two batches, each task given its own values."""
    batches = []

    def batch(self, setting, kind, runs):
        batches.append(list(runs))
        return [{"value": run} for run in runs]

    monkeypatch.setattr(Workers, "batch", batch)

    def short():
        (first, second) = yield ["a", "b"]
        return [first["value"], second["value"]]

    def long():
        (first,) = yield ["c"]
        (second,) = yield [first["value"] + "d"]
        return [first["value"], second["value"]]

    results = Workers(tmp_path, 1).drive(Group(VATAP, "capacitance", [short, long]))
    assert results == [["a", "b"], ["c", "cd"]]
    assert batches == [["a", "b", "c"], ["cd"]]


def test_task_that_asks_for_no_runs(tmp_path):
    def empty():
        yield []

    with pytest.raises(CharError, match="vatap at typ, capacitance: a task asked for no runs"):
        Workers(tmp_path, 1).drive(Group(VATAP, "capacitance", [empty]))


def test_grouped_in_plan_order_by_weight():
    def task(runs):
        def walk():
            yield []
        walk.runs = runs
        return walk

    tasks = [task(runs) for runs in (3, 2, 5, 1, 1, 4)]
    groups = grouped(VATAP, "capacitance", tasks, list(range(6)), 5)
    assert [group.keys for group in groups] == [[0, 1], [2], [3, 4, 5]]
    assert [group.weight for group in groups] == [5, 5, 6]
    assert [task for group in groups for task in group.tasks] == tasks


# A whole characterisation on the fake

def cell_group(library, name):
    return library.child("cell", name)


def constraint_bound(kind, level, data, va):
    """The most the one-slope model may differ from the fake's limit: the search's
    tolerance at the searched point, plus its share of the two slope points'."""
    def resolution(va_transition, data_transition):
        return tolerance(Search(kind, ("A", "A_N"), level, va_transition, data_transition))
    lever = abs(data - SEARCHED_DATA) / (SLOPE_DATA - SEARCHED_DATA)
    return resolution(va, SEARCHED_DATA) + lever * (resolution(VA_TRANSITIONS[0], SEARCHED_DATA)
                                                   + resolution(VA_TRANSITIONS[0], SLOPE_DATA))


def test_whole_library_on_the_fake(place, in_process, capsys):
    build, out = place
    assert characterise(place, "--corner", "typ", jobs=3) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    assert sorted(path.name for path in out.iterdir()) == [f"{TYPICAL}.lib", f"{TYPICAL}.report"]

    runs = labels(in_process)
    progress = [line for line in captured.out.splitlines() if line.startswith("char typ ")]
    assert sorted(line.split()[2].rstrip(":") for line in progress) == sorted(CORE)
    assert progress[-1].endswith(f": done, {len(runs)} runs so far")

    # Work by kind from the batch decks run: the fake counts 100 points a transient.
    report = (out / f"{TYPICAL}.report").read_text().splitlines()
    work = {}
    for deck in in_process:
        cell, corner, kind, count = TITLE.match(deck.splitlines()[0]).groups()
        assert corner == "typ" and int(count) == deck.count('echo "otadi run ')
        processes, ran, points = work.get(kind, (0, 0, 0))
        work[kind] = (processes + 1, ran + int(count), points + 100 * deck.count("\ntran "))
    assert set(work) <= set(KINDS) and "leakage" in work
    assert work["leakage"][2] == 0
    for kind, (processes, ran, points) in work.items():
        assert f"Work of {kind}: {processes} processes, {ran} runs, {points} points" in report
    assert f"Work in all: {len(in_process)} processes, {len(runs)} runs, " \
           f"{sum(points for _, _, points in work.values())} points" in report

    # Per kind and pair: both levels at each VA transition and once more for the slope,
    # then the full searches that check the model, each setup search with one baseline
    # shared with its hold search.
    cells = [describe(name) for name in CORE]
    grid = sum(2 * len(cell.pairs) * 2 * (len(VA_TRANSITIONS) + 1) for cell in cells)
    checks = sum(len(check_searches(cell, kind)) for cell in cells if cell.pairs for kind in (SETUP, HOLD))
    assert checks > 0
    taken = search_runs(in_process)
    assert len(taken) == grid + checks
    assert sum(", baseline of the setup of " in label for label in runs) == (grid + checks) // 2
    assert f"Setup and hold searches: {grid + checks}, each with two bracket ends, at most " \
           f"{REPORTED_STEPS} interpolating steps and one baseline run shared by a setup search and its " \
           f"hold search, {sum(taken.values()) / len(taken):.2f} runs on average and {max(taken.values())} at " \
           "most besides the baseline, 0 searches with a bracket end moved once" in report

    library = liberty.read(out / f"{TYPICAL}.lib")
    assert sorted(group.name for group in library.children("cell")) == sorted(CORE)
    assert library.number("nom_voltage") == 1.2
    assert cell_group(library, "adamp_x1").number("area") == pytest.approx(5.76 * 3.78)

    # The specify blocks take their entries from such a file.
    assert "specify" in verilog.library([describe(name) for name in CORE], library)


@pytest.mark.parametrize("kind, timing_type", [(SETUP, "setup_rising"), (HOLD, "hold_falling")])
def test_constraint_tables_on_the_fake(place, in_process, capsys, kind, timing_type):
    build, out = place
    assert characterise(place, "--corner", "typ", "--cell", "adamp_x1", jobs=3) == 0
    library = liberty.read(out / f"{TYPICAL}.lib")
    cell = cell_group(library, "adamp_x1")
    template = library.child("lu_table_template", "constraint_adamp_x1")
    assert template.attributes["variable_1"] == "constrained_pin_transition"
    assert template.attributes["variable_2"] == "related_pin_transition"

    # The true pin rising is the pair's rising search; its complement rises when it falls.
    for pin, rising_search in (("A", True), ("A_N", False)):
        timings = [timing for timing in cell.child("pin", pin).children("timing")
                   if timing.attributes["timing_type"] == timing_type]
        assert len(timings) == 1
        timing = timings[0]
        assert timing.attributes["related_pin"] == '"VA"'
        for name, level in (("rise_constraint", rising_search), ("fall_constraint", not rising_search)):
            values = timing.child(name).table()
            assert values.index_1 == CONSTRAINED_TRANSITIONS
            assert values.index_2 == VA_TRANSITIONS
            for data, va in itertools.product(CONSTRAINED_TRANSITIONS, VA_TRANSITIONS):
                # Below the searched data transition the model holds the searched row, which
                # lies above the fake's limit there, as it does on the cells.
                held = max(data, SEARCHED_DATA)
                wanted = fake.limit(kind, level, full_ramp(va), full_ramp(held))
                bound = constraint_bound(kind, level, held, va)
                assert abs(values.at(data, va) - wanted) <= bound, (pin, name, data, va)
                assert values.at(data, va) >= fake.limit(kind, level, full_ramp(va), full_ramp(data)) - bound


# Pure functions

AO21 = describe("ao21_x1")
ADAMP = describe("adamp_x1")


def ao21_levels(state, clock):
    carry = (state["A1"] and state["A2"]) or state["B"]
    return {"Y": clock and carry, "Y_N": clock and not carry}


@pytest.mark.parametrize("clock", [False, True])
def test_evaluate_ao21(clock):
    states = legal_states(AO21)
    for state in states:
        wanted = ao21_levels(state, clock)
        for output in ("Y", "Y_N"):
            assert evaluate(AO21.functions[output], dict(state, VA=clock)) == wanted[output], (state, output)
            assert output_level(AO21, output, state, clock) == wanted[output]
    driven = sum(output_level(AO21, "Y", state, clock) for state in states)
    assert driven == (5 if clock else 0)


@pytest.mark.parametrize("expression", ["VA & C", "VA &", "VA & (A1"])
def test_evaluate_garbled(expression):
    with pytest.raises(CharError, match="cannot evaluate"):
        evaluate(expression, {"VA": True, "A1": True})


@pytest.mark.parametrize("name, count", [("ao21_x1", 8), ("adamp_x1", 2), ("adamp_x4", 2), ("split_x1", 2),
                                         ("vatap", 1)])
def test_legal_states(name, count):
    cell = describe(name)
    states = legal_states(cell)
    assert len(states) == count
    assert len({tuple(sorted(state.items())) for state in states}) == count
    for state in states:
        assert set(state) == set(cell.inputs)
        for true, complement in cell.pairs:
            assert state[true] != state[complement]


def side(state, *pins):
    return tuple(state[pin] for pin in pins)


def test_sensitising_ao21_a1_to_y():
    states = sensitising(AO21, ("A1", "A1_N"), "Y")
    assert [side(state, "A1", "A2", "B") for state in states] == [(False, True, False)]
    assert [side(state, "A1_N", "A2_N", "B_N") for state in states] == [(True, False, True)]


def test_sensitising_ao21_b_to_y():
    states = sensitising(AO21, ("B", "B_N"), "Y")
    assert sorted(side(state, "A1", "A2", "B") for state in states) == [
        (False, False, False), (False, True, False), (True, False, False)]


def test_sensitising_adamp():
    assert sensitising(ADAMP, ("A", "A_N"), "Y") == [{"A": False, "A_N": True}]
    assert sensitising(ADAMP, ("A", "A_N"), "Y_N") == [{"A": False, "A_N": True}]


@pytest.mark.parametrize("cell, pair, output, pin", [
    (ADAMP, ("A", "A_N"), "Y", "A"),
    (ADAMP, ("A", "A_N"), "Y_N", "A_N"),
    (AO21, ("A1", "A1_N"), "Y", "A1"),
    (AO21, ("A1", "A1_N"), "Y_N", "A1"),
    (AO21, ("B", "B_N"), "Y_N", "B"),
])
def test_related_pin(cell, pair, output, pin):
    assert related_pin(cell, pair, output) == pin


@pytest.mark.parametrize("function", ["VA & A & A_N", "VA"])
def test_related_pin_not_one(function):
    cell = replace(ADAMP, functions=dict(ADAMP.functions, Y=function))
    with pytest.raises(CharError, match="adamp_x1: Y names"):
        related_pin(cell, ("A", "A_N"), "Y")


# One-slope model

PAIR = ("A", "A_N")


def found(kind, level, slope_per_ns):
    """Searched values that grow with VA transition, and the 200 ns data point on the given slope."""
    results = {}
    for va in VA_TRANSITIONS:
        search = Search(kind, PAIR, level, va, SEARCHED_DATA)
        results[search] = Found(search, 2.0 + 0.1 * va, 0.01, 9, 1.0)
    short = results[Search(kind, PAIR, level, VA_TRANSITIONS[0], SEARCHED_DATA)].value
    search = Search(kind, PAIR, level, VA_TRANSITIONS[0], SLOPE_DATA)
    results[search] = Found(search, short + slope_per_ns * (SLOPE_DATA - SEARCHED_DATA), 0.01, 9, 1.0)
    return results


@pytest.mark.parametrize("slope_per_ns", [0.05, -0.02])
@pytest.mark.parametrize("kind", [SETUP, HOLD])
def test_one_slope_model(kind, slope_per_ns):
    results = found(kind, True, slope_per_ns)
    assert slope(results, kind, PAIR, True) == pytest.approx(slope_per_ns)
    assert model(results, kind, PAIR, True, 50.0, 25.0) == pytest.approx(2.0 + 2.5 + slope_per_ns * 40)
    rows = table(results, kind, PAIR, True)
    assert len(rows) == len(CONSTRAINED_TRANSITIONS)
    for data, row in zip(CONSTRAINED_TRANSITIONS, rows):
        assert len(row) == len(VA_TRANSITIONS)
        for va, value in zip(VA_TRANSITIONS, row):
            assert value == pytest.approx(2.0 + 0.1 * va + slope_per_ns * max(data - SEARCHED_DATA, 0.0))
    # Rows by data transition: the first row is the shortest data, held at the searched row
    # below it, and the last column the slowest VA.
    assert CONSTRAINED_TRANSITIONS[0] < SEARCHED_DATA
    assert rows[0] == rows[CONSTRAINED_TRANSITIONS.index(SEARCHED_DATA)]
    assert rows[0][-1] == pytest.approx(2.0 + 20.0)
    assert rows[-1][0] == pytest.approx(2.0 + 1.0 + slope_per_ns * (CONSTRAINED_TRANSITIONS[-1] - SEARCHED_DATA))


def test_one_slope_model_needs_its_points():
    results = found(SETUP, True, 0.05)
    del results[Search(SETUP, PAIR, True, VA_TRANSITIONS[0], SLOPE_DATA)]
    with pytest.raises(KeyError):
        table(results, SETUP, PAIR, True)


def test_search_widens_its_bracket_once(place, in_process, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "wide")
    monkeypatch.setenv("FAKE_NGSPICE_MATCH", ", setup of ")
    assert characterise(place, "--corner", "typ", "--cell", "adamp_x1") == 0, capsys.readouterr().err
    report = (place[1] / f"{TYPICAL}.report").read_text()
    cell = describe("adamp_x1")
    setups = searches(cell, SETUP) + check_searches(cell, SETUP)
    assert f"{len(setups)} searches with a bracket end moved once" in report

    # Each setup search ran its unsafe end moved once, the hold searches did not.
    ran = labels(in_process)
    for search in setups:
        moved = bracket(search)[0] - widening(search)
        assert f"adamp_x1 at typ, {search.describe()} at {moved:.4g} ns" in ran
        hold = search.partner()
        assert f"adamp_x1 at typ, {hold.describe()} at {bracket(hold)[0] - widening(hold):.4g} ns" not in ran


def slowest_runs(delays):
    """slowest() over states whose arcs report delays[state][load] as (rise, fall); the task is
    driven round by round as Workers.drive does, each run standing as its (state, load)."""
    from otadi.char.library import slowest, va_delays

    calls, rounds = [], 0
    task = slowest(list(delays), (0.1, 0.2, 0.4), va_delays, lambda state, load: (state, load))
    walk = task()
    try:
        asked = walk.send(None)
        while True:
            rounds += 1
            calls.extend(asked)
            asked = walk.send([{"rise_delay": delays[state][load][0], "fall_delay": delays[state][load][1],
                                "state": state} for state, load in asked])
    except StopIteration as stop:
        assert rounds <= 2
        return stop.value, calls, task.runs


def flat(rise, fall):
    return {0.1: (rise, fall), 0.2: (rise, fall), 0.4: (rise, fall)}


def states_at(results, load):
    return sorted(result["state"] for result in results[load])


@pytest.mark.parametrize("delays, chosen", [({"a": flat(1.0, 1.0), "b": flat(2.0, 2.0)}, "b"),
                                            ({"a": flat(2.0, 2.0), "b": flat(1.0, 1.0)}, "a")])
def test_slowest_state_in_both_orders(delays, chosen):
    results, calls, runs = slowest_runs(delays)
    assert [state for state, load in calls if load == 0.2] == [chosen]
    assert states_at(results, 0.2) == [chosen]
    assert states_at(results, 0.1) == states_at(results, 0.4) == ["a", "b"]
    assert len(calls) == 5 <= runs


def test_slowest_state_differs_between_the_edges():
    results, calls, runs = slowest_runs({"a": flat(3.0, 1.0), "b": flat(1.0, 3.0), "c": flat(0.5, 0.5)})
    assert states_at(results, 0.2) == ["a", "b"]
    assert len(calls) == 8 <= runs


def test_slowest_state_differs_between_the_ends():
    delays = {"a": {0.1: (3.0, 3.0), 0.2: (2.0, 2.0), 0.4: (1.0, 1.0)},
              "b": {0.1: (1.0, 1.0), 0.2: (2.5, 2.5), 0.4: (4.0, 4.0)}}
    results, calls, runs = slowest_runs(delays)
    assert states_at(results, 0.2) == ["a", "b"]
    assert len(calls) == 6 <= runs


def test_slowest_without_states_fails():
    with pytest.raises(CharError, match="no state"):
        slowest_runs({})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_picks_each_edge_apart(order):
    from otadi.char.library import va_delays, worst_of

    ran = [{"rise_delay": 2.0, "fall_delay": 1.0, "state": "a"}, {"rise_delay": 1.0, "fall_delay": 3.0, "state": "b"}]
    ran = [ran[number] for number in order]
    assert worst_of(ran, va_delays, 0)["state"] == "a"
    assert worst_of(ran, va_delays, 1)["state"] == "b"
