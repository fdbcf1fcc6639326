"""Batch decks of many runs with alter, and the reading of their logs."""
import re
from dataclasses import replace

import pytest

from otadi.cells import cell as describe
from otadi.char import CORNERS, CharError
from otadi.char.arcs import POWER_CLOCK, Setting, leakage, legal_states, output_level, va_arc
from otadi.char.batch import deck, read
from otadi.char.decks import LEAKAGE, VA_ARCS, Run
from otadi.char.library import setting_loads

CELL = describe("adamp_x1")
SETTING = Setting(CELL, CORNERS["typ"], ".subckt adamp_x1 A A_N Y Y_N VA VDD VSS\n.ends\n", setting_loads(CELL))
DRIVEN = [state for state in legal_states(CELL) if output_level(CELL, "Y", state)]
RUNS = [va_arc(SETTING, "Y", DRIVEN[0], transition, load)
        for transition, load in ((10.0, SETTING.loads[0]), (25.0, SETTING.loads[-1]), (200.0, SETTING.loads[2]))]
LEAKAGES = [leakage(SETTING, state, clock) for state in legal_states(CELL) for clock in (False, True)]

ALTER_SOURCE = re.compile(r"^alter @v(\w+)\[pwl\] = \[ (.*) \]$")
ALTER_LOAD = re.compile(r"^alter @c(\w+)\[capacitance\] = (\S+)$")


def sections(text):
    """The lines of each run between its markers, and the lines after the last run."""
    found, current, after = [], None, []
    for line in text.splitlines():
        if re.fullmatch(r'echo "otadi run \d+"', line):
            current = []
        elif re.fullmatch(r'echo "otadi end \d+"', line):
            found.append(current)
            current = None
        elif current is not None:
            current.append(line)
        elif found:
            after.append(line)
    return found, after


def seconds(points):
    """A PWL in (ns, V) as alter writes it, a level held from 0 to 1 s."""
    if len(points) == 1:
        points = [points[0], (1e9, points[0][1])]
    return [number for time, level in points for number in (time * 1e-9, level)]


# The deck

def test_each_transient_has_its_sources_and_loads_altered_first():
    text = deck(CELL, SETTING.corner, VA_ARCS, RUNS)
    found, after = sections(text)
    assert len(found) == len(RUNS)
    for number, (run, lines) in enumerate(zip(RUNS, found)):
        assert lines[0] == f"* run {number}: {run.label}"
        transient = next(at for at, line in enumerate(lines) if line.startswith("tran "))
        before = lines[:transient]
        altered = {match.group(1): [float(word) for word in match.group(2).split()]
                   for match in map(ALTER_SOURCE.match, before) if match}
        assert altered == {pin.lower(): pytest.approx(seconds(points), rel=1e-5)
                           for pin, points in run.sources.items()}
        loads = {match.group(1): float(match.group(2)) for match in map(ALTER_LOAD.match, before) if match}
        assert loads == {pin.lower(): pytest.approx(load * 1e-12) for pin, load in run.loads.items()}
        assert lines[transient + 1] == "rusage accept"
        assert lines[transient + 2:transient + 2 + len(run.measures)] == list(run.measures)
        assert lines[-1] == "destroy all"
    assert after[:2] == ['echo "otadi batch finished"', ".endc"]


def test_runs_differ_in_their_sources_and_loads():
    found, _ = sections(deck(CELL, SETTING.corner, VA_ARCS, RUNS))
    clocks = [next(line for line in lines if line.startswith("alter @vva[pwl]")) for lines in found]
    loads = [next(line for line in lines if line.startswith("alter @cy[capacitance]")) for lines in found]
    assert len(set(clocks)) == len(set(loads)) == len(RUNS)


def test_markers_in_order():
    text = deck(CELL, SETTING.corner, VA_ARCS, RUNS)
    markers = re.findall(r'^echo "otadi (run|end) (\d+)"$', text, re.M)
    assert markers == [(which, str(number)) for number in range(len(RUNS)) for which in ("run", "end")]
    assert text.index('echo "otadi end 2"') < text.index('echo "otadi batch finished"') < text.index(".endc")
    assert text.splitlines()[0] == f"* otadi batch: adamp_x1 at typ, {VA_ARCS}, {len(RUNS)} runs"


def test_leakage_runs_are_operating_points():
    found, _ = sections(deck(CELL, SETTING.corner, LEAKAGE, LEAKAGES))
    assert len(found) == len(LEAKAGES)
    for run, lines in zip(LEAKAGES, found):
        assert "op" in lines
        assert not any(line.startswith(("tran ", "rusage", "alter @c")) for line in lines)
        assert lines.index("op") > max(at for at, line in enumerate(lines) if line.startswith("alter @v"))
        assert {match.group(1) for match in map(ALTER_SOURCE.match, lines) if match} == {
            pin.lower() for pin in run.sources}


@pytest.mark.parametrize("edit, words", [
    (lambda run: replace(run, kind=LEAKAGE), "a leakage run in a batch of VA arcs"),
    (lambda run: replace(run, sources={pin: points for pin, points in run.sources.items() if pin != POWER_CLOCK}),
     "drives A, A_N, the batch A, A_N, VA"),
    (lambda run: replace(run, sources=dict(run.sources, B=[(0.0, 0.0)])), "the batch A, A_N, VA"),
    (lambda run: replace(run, loads={"Y": 0.1}), "loads Y, the batch Y, Y_N"),
], ids=["another kind", "a source fewer", "a source more", "another load"])
def test_run_that_does_not_fit_the_batch_is_refused(edit, words):
    odd = edit(RUNS[1])
    with pytest.raises(CharError, match=re.escape(f"{RUNS[1].label}: ") + ".*" + re.escape(words)):
        deck(CELL, SETTING.corner, VA_ARCS, [RUNS[0], odd, RUNS[2]])


def test_couplings_are_altered_with_the_loads():
    coupled = [replace(run, couplings=(("Y", "Y_N", 0.1 * (number + 1)),)) for number, run in enumerate(RUNS)]
    text = deck(CELL, SETTING.corner, VA_ARCS, coupled)
    assert "CKY_Y_N Y Y_N 1f" in text.splitlines()
    found, _ = sections(text)
    for number, lines in enumerate(found):
        altered = [line for line in lines if line.startswith("alter @cky_y_n[capacitance]")]
        assert altered == [f"alter @cky_y_n[capacitance] = {0.1 * (number + 1) * 1e-12:.6g}"]
        assert lines.index(altered[0]) < next(at for at, line in enumerate(lines) if line.startswith("tran "))


@pytest.mark.parametrize("position", [0, 1])
def test_run_without_the_batch_coupling_is_refused(position):
    coupled = [replace(run, couplings=(("Y", "Y_N", 0.6),)) for run in RUNS]
    coupled[position] = RUNS[position]
    with pytest.raises(CharError, match="couples other outputs than the rest of the batch"):
        deck(CELL, SETTING.corner, VA_ARCS, coupled)


def test_batch_without_runs_is_refused():
    with pytest.raises(CharError, match="adamp_x1 at typ, VA arcs: a batch without runs"):
        deck(CELL, SETTING.corner, VA_ARCS, [])


# Reading the log

def run(label, stop=10.0):
    return Run(label, VA_ARCS if stop else LEAKAGE, {"A": [(0.0, 0.0)]}, {"Y": 0.01} if stop else {}, stop, 0.1,
               (), ("value",))


FIRST, SECOND, THIRD = run("adamp_x1 at typ, first run"), run("adamp_x1 at typ, second run"), \
    run("adamp_x1 at typ, third run")
OPERATING = run("adamp_x1 at typ, leakage run", stop=0.0)


def log(*sections, finished=True):
    """A log of sections, each a list of lines between the markers of its run."""
    lines = ["Circuit: * otadi batch", ""]
    for number, section in enumerate(sections):
        if section is not None:
            lines += [f"otadi run {number}", *section, f"otadi end {number}"]
    if finished:
        lines.append("otadi batch finished")
    return "\n".join(lines) + "\n"


def ran(value, count=None):
    return ["Doing analysis at TEMP = 25.000000", f"value_j             =  {value}e-12 from=  0 to=  1e-08",
            *([f"Accepted timepoints = {count}"] if count is not None else []), f"value = {value}"]


def test_values_and_points_per_run_in_order():
    text = log(ran(1.5, 100), ran(2.5, 250), ran(-3.0, 400))
    assert read(text, [FIRST, SECOND, THIRD], 0) == [({"value": 1.5}, 100), ({"value": 2.5}, 150),
                                                     ({"value": -3.0}, 150)]


def test_operating_point_has_no_points():
    text = log(ran(1.5, 100), ran(7.0), ran(2.5, 250))
    assert read(text, [FIRST, OPERATING, SECOND], 0) == [({"value": 1.5}, 100), ({"value": 7.0}, 0),
                                                         ({"value": 2.5}, 150)]


def test_operating_point_that_prints_a_count_fails():
    with pytest.raises(CharError, match="adamp_x1 at typ, leakage run: an operating point printed an "
                                        "accepted-point count"):
        read(log(ran(1.5, 100), ran(7.0, 100)), [FIRST, OPERATING], 0)


@pytest.mark.parametrize("second, words", [
    (ran(2.5), "the run printed 0 accepted-point counts, expected one"),
    (ran(2.5, 200) + ["Accepted timepoints = 250"], "the run printed 2 accepted-point counts, expected one"),
    (ran(2.5, 80), "the accepted-point count fell from 100 to 80"),
    (ran(2.5, 100), "the accepted-point count fell from 100 to 100"),
], ids=["no count", "two counts", "a count that falls", "a count that stays"])
def test_bad_count_names_the_run(second, words):
    with pytest.raises(CharError, match=re.escape(f"adamp_x1 at typ, second run: {words}")):
        read(log(ran(1.5, 100), second, ran(3.0, 400)), [FIRST, SECOND, THIRD], 0)


@pytest.mark.parametrize("sections, status, finished, words", [
    ((ran(1.5, 100), ran(2.5, 250), None), 0, False,
     "third run: the batched process ended before this run (ngspice ended)"),
    ((ran(1.5, 100), None, None), 139, False,
     "second run: the batched process ended before this run (ngspice exited with status 139)"),
    ((ran(1.5, 100), ran(2.5, 250), ran(3.0, 400)), 0, False,
     "third run: the batched process ended before its end marker"),
    ((ran(1.5, 100), ran(2.5, 250), ran(3.0, 400)), 1, True,
     "third run: ngspice exited with status 1 after the last run"),
    ((ran(1.5, 100), ran(2.5, 250) + ["Error: measure value_j failed"], ran(3.0, 400)), 0, True,
     "second run: ngspice reported: Error: measure value_j failed"),
    ((ran(1.5, 100), ["value = 2.5x", "Accepted timepoints = 250"], ran(3.0, 400)), 0, True,
     "second run: output value = '2.5x' is not a number"),
    ((ran(1.5, 100), ["Accepted timepoints = 250"], ran(3.0, 400)), 0, True,
     "second run: missing output value"),
], ids=["process ended early", "process killed", "no final marker", "status 1", "error inside a run",
        "garbled value", "missing value"])
def test_bad_batch_names_a_run(sections, status, finished, words):
    with pytest.raises(CharError, match=re.escape(f"adamp_x1 at typ, {words}")):
        read(log(*sections, finished=finished), [FIRST, SECOND, THIRD], status)


def test_error_outside_any_run_names_the_batch():
    text = log(ran(1.5, 100), ran(2.5, 250), ran(3.0, 400)).replace(
        "otadi end 0\n", "otadi end 0\nError: no such vector value_j\n")
    with pytest.raises(CharError, match=re.escape("adamp_x1 at typ, first run: ngspice reported outside a run: "
                                                  "Error: no such vector value_j")):
        read(text, [FIRST, SECOND, THIRD], 0)


def test_marker_past_the_last_run_fails():
    text = log(ran(1.5, 100), ran(2.5, 250), ran(3.0, 400), ran(4.0, 500))
    with pytest.raises(CharError, match="third run: the batch printed a marker for run 3 of 3"):
        read(text, [FIRST, SECOND, THIRD], 0)
