"""The setup and hold search on synthetic rises of known limit, and the windows of its runs."""
import importlib.util
import math
import re
from pathlib import Path

import pytest

from otadi.cells import CORE
from otadi.cells import cell as describe
from otadi.char import CORNERS, ENERGY_RISE, CharError, constraints, full_ramp
from otadi.char.arcs import POWER_CLOCK, Setting
from otadi.char.constraints import (HOLD, MOST_STEPS, SETUP, Search, baseline_offset, bracket, check_searches,
                                    cycle, limit, search_hold, searches, shared_baseline, tolerance, widening)
from otadi.char.decks import number
from otadi.char.library import setting_loads

FAKE = Path(__file__).parent / "cases" / "fake_ngspice.py"
loader = importlib.util.spec_from_file_location("fake_ngspice", FAKE)
fake = importlib.util.module_from_spec(loader)
loader.loader.exec_module(fake)

PAIR = ("A", "A_N")
TRANSITIONS = ((10.0, 10.0), (50.0, 10.0), (200.0, 10.0), (10.0, 200.0), (10.0, 1.0))
SEARCHES_RUN = [Search(SETUP, PAIR, True, va, data) for va, data in TRANSITIONS]

# Where the limit lies: shares of the bracket, and below or above it by a share of the widening
INSIDE = (0.05, 0.25, 0.5, 0.6, 0.8, 0.95)
OUTSIDE = (-0.5, 1.5)

# The two ends and six bisections that each search took before the interpolation
BISECTION_RUNS = 8


def run(search, rise, interpolation=None):
    """The search driven to its end; returns its result and the offsets it ran in order."""
    walk = limit(search, interpolation)
    ran = []
    asked = next(walk)
    try:
        while True:
            ran.extend(asked)
            asked = walk.send([rise(offset) for offset in asked])
    except StopIteration as stop:
        return stop.value, ran


def place(search, share):
    unsafe, safe = bracket(search)
    if share < 0:
        return unsafe + share * widening(search)
    if share > 1:
        return safe + (share - 1) * widening(search)
    return unsafe + share * (safe - unsafe)


# Synthetic rises that are 10% at the limit, above it short of the limit and at most 10% past it

def step(limit_ns, height=0.2):
    return lambda offset: height if offset < limit_ns else 0.0


def exponential(limit_ns, length):
    return lambda offset: ENERGY_RISE * math.exp(-(offset - limit_ns) / length)


def linear(limit_ns, length):
    """A ramp that falls through 10% at the limit and reaches zero length ns later."""
    return lambda offset: max(0.0, ENERGY_RISE * (limit_ns + length - offset) / length)


def shapes(search, limit_ns):
    unsafe, safe = bracket(search)
    width = safe - unsafe
    return {"step": step(limit_ns),
            "steep exponential": exponential(limit_ns, width / 64),
            "exponential": exponential(limit_ns, width / 8),
            "gentle exponential": exponential(limit_ns, 2 * width),
            "steep linear": linear(limit_ns, tolerance(search)),
            "linear": linear(limit_ns, width / 4),
            "gentle linear": linear(limit_ns, 2 * width)}


CASES = [(search, share, shape) for search in SEARCHES_RUN for share in INSIDE + OUTSIDE
         for shape in shapes(search, 0.0)]


def case_id(case):
    search, share, shape = case
    return f"{search.va_transition:g}-{search.data_transition:g}-{share:g}-{shape}"


def assert_found(search, rise, limit_ns, result):
    value, width, runs, moved = result
    assert rise(value) <= ENERGY_RISE
    assert rise(value - width) > ENERGY_RISE
    assert 0 < width <= tolerance(search)
    # The limit lies in the last bracket, up to rounding of the offsets.
    assert value - width - 1e-9 <= limit_ns <= value + 1e-9


# The search finds each limit

@pytest.mark.parametrize("search, share, shape", [
    pytest.param(*case, id=case_id(case)) for case in CASES])
def test_limit_within_tolerance_on_the_safe_side(search, share, shape):
    limit_ns = place(search, share)
    rise = shapes(search, limit_ns)[shape]
    result, ran = run(search, rise)
    assert_found(search, rise, limit_ns, result)
    assert result[2] == len(ran)
    assert result[3] == (not 0 <= share <= 1)


@pytest.mark.parametrize("side, share", [("unsafe", -0.5), ("safe", 1.5)])
def test_bracket_moved_once(side, share):
    search = SEARCHES_RUN[1]
    unsafe, safe = bracket(search)
    limit_ns = place(search, share)
    rise = exponential(limit_ns, (safe - unsafe) / 8)
    result, ran = run(search, rise)
    assert_found(search, rise, limit_ns, result)
    moved = unsafe - widening(search) if side == "unsafe" else safe + widening(search)
    assert ran[:3] == [unsafe, safe, moved]
    assert all(min(unsafe, moved) < offset < max(safe, moved) for offset in ran[3:])
    assert result[3]


# Just past each limit: a rise of exactly 10% counts as safe, one of 10.0001% as unsafe

JUST_PAST = math.log(1.00001)


@pytest.mark.parametrize("end, past, moved", [
    ("safe", 0.0, False),
    ("safe", JUST_PAST, True),
    ("unsafe", 0.0, True),
    ("unsafe", JUST_PAST, False),
], ids=["safe end at 10%", "safe end at 10.0001%", "unsafe end at 10%", "unsafe end at 10.0001%"])
def test_rise_of_exactly_ten_percent_is_safe(end, past, moved):
    search = SEARCHES_RUN[1]
    unsafe, safe = bracket(search)
    length = (safe - unsafe) / 8
    limit_ns = (safe if end == "safe" else unsafe) + past * length
    rise = exponential(limit_ns, length)
    assert rise(safe if end == "safe" else unsafe) == pytest.approx(0.1 if past == 0 else 0.100001, rel=1e-9)
    result, ran = run(search, rise)
    assert_found(search, rise, limit_ns, result)
    assert result[3] == moved


# Comparisons that pick between the ends, in both orders

@pytest.mark.parametrize("share, shift", [(0.25, 0.5), (0.75, -0.5)])
def test_step_lands_half_a_tolerance_toward_the_farther_end(share, shift):
    search = SEARCHES_RUN[1]
    unsafe, safe = bracket(search)
    width = tolerance(search)
    point = unsafe + share * (safe - unsafe)
    result, ran = run(search, step(point + 0.1 * width), lambda *ends: point)
    assert ran[2] == pytest.approx(point + shift * width)


@pytest.mark.parametrize("kept", ["safe", "unsafe"])
def test_end_kept_twice_has_its_weight_halved(kept, monkeypatch):
    """Illinois: the third interpolation takes the kept end's rise to the power 1/2 about 10%.

    The halving after a slow step is set aside here, so that every step interpolates."""
    monkeypatch.setattr(constraints, "SLOW_STEP", 1.0)
    search = SEARCHES_RUN[1]
    unsafe, safe = bracket(search)
    calls = []

    def interpolation(unsafe_end, unsafe_rise, safe_end, safe_rise):
        calls.append((unsafe_rise, safe_rise))
        return unsafe_end + (0.1 if kept == "safe" else 0.9) * (safe_end - unsafe_end)

    # The guesses fall on the unsafe side when the safe end is kept, and on the safe side otherwise.
    rise = step(safe - 1.0 if kept == "safe" else unsafe + 1.0, 0.4)
    walk = limit(search, interpolation)
    asked = next(walk)
    while len(calls) < 3:
        asked = walk.send([rise(offset) for offset in asked])
    walk.close()
    floor = constraints.FLOOR
    assert calls[0] == pytest.approx((0.4, floor)) and calls[1] == pytest.approx((0.4, floor))
    if kept == "safe":
        assert calls[2] == pytest.approx((0.4, ENERGY_RISE * (floor / ENERGY_RISE) ** 0.5))
    else:
        assert calls[2] == pytest.approx((ENERGY_RISE * (0.4 / ENERGY_RISE) ** 0.5, floor))


# Failures, each one line

def one_line(error):
    message = str(error.value)
    assert "\n" not in message
    return message


@pytest.mark.parametrize("steps", [3, 5])
def test_step_cap(steps, monkeypatch):
    """A cap of a few steps is reached before a step rise closes, and the search stops with one line.

    The product's cap of 14 is not reached by any rise, since every slow step is followed by a halving."""
    monkeypatch.setattr(constraints, "MOST_STEPS", steps)
    search = SEARCHES_RUN[1]
    unsafe, safe = bracket(search)
    limit_ns = unsafe + 0.5 * (safe - unsafe)
    with pytest.raises(ValueError) as error:
        run(search, lambda offset: 1.0 if offset < limit_ns else 0.0999)
    assert re.fullmatch(rf"{steps} steps left a bracket of [\d.]+ ns, wider than the tolerance "
                        rf"{tolerance(search):.4g} ns", one_line(error))


def test_slow_step_is_followed_by_a_halving():
    """A step that keeps more than 0.7 of its bracket is followed by the bracket's middle."""
    search = SEARCHES_RUN[1]
    unsafe, safe = bracket(search)
    width = tolerance(search)
    result, ran = run(search, step(unsafe + 0.5 * (safe - unsafe)), lambda low, *rest: low)
    # The first step lands a quarter tolerance inside the unsafe end, a slow step.
    assert ran[2] == pytest.approx(unsafe + width / 2)
    assert ran[3] == pytest.approx((ran[2] + safe) / 2)


def test_cap_closes_a_moved_bracket_on_a_step():
    """With the halving rule, fourteen steps close a step rise halfway into a moved bracket."""
    for search in SEARCHES_RUN:
        for share in (-0.5, -0.01, 1.01, 1.5):
            limit_ns = place(search, share)
            assert_found(search, step(limit_ns), limit_ns, run(search, step(limit_ns))[0])


@pytest.mark.parametrize("outside", [lambda unsafe, safe: safe + 0.5, lambda unsafe, safe: unsafe - 0.5],
                         ids=["past the safe end", "short of the unsafe end"])
def test_interpolation_outside_the_bracket_fails(outside):
    search = SEARCHES_RUN[1]
    with pytest.raises(ValueError) as error:
        run(search, step(place(search, 0.5)), lambda unsafe, high, safe, low: outside(unsafe, safe))
    assert "the interpolated step" in one_line(error) and "leaves the bracket" in one_line(error)


@pytest.mark.parametrize("rise, words", [
    (lambda offset: 0.2, "the energy rises more than 10% already at {:.4g} ns"),
    (lambda offset: 0.0, "the energy rises less than 10% still at {:.4g} ns"),
], ids=["always risen", "never risen"])
def test_ends_that_do_not_bracket_after_the_move_fail(rise, words):
    search = SEARCHES_RUN[1]
    unsafe, safe = bracket(search)
    moved = safe + widening(search) if rise(0.0) > ENERGY_RISE else unsafe - widening(search)
    with pytest.raises(ValueError) as error:
        run(search, rise)
    assert one_line(error) == words.format(moved) + ", the search does not bracket its limit"


# Runs per search

def test_runs_per_search_below_bisection(capsys):
    """The mean over the synthetic cases, a case stopped at the cap counted with the runs it took."""
    taken, stopped = {}, 0
    for search, share, shape in CASES:
        limit_ns = place(search, share)
        rise = shapes(search, limit_ns)[shape]
        try:
            (value, width, runs, moved), ran = run(search, rise)
        except ValueError:
            stopped += 1
            runs = 2 + (not 0 <= share <= 1) + MOST_STEPS
        taken.setdefault(shape, []).append(runs)
    every = [runs for counts in taken.values() for runs in counts]
    mean = sum(every) / len(every)
    with capsys.disabled():
        print(f"\nruns per search over {len(every)} synthetic cases: mean {mean:.2f}, largest {max(every)}, "
              f"{stopped} stopped at the cap")
        for shape, counts in taken.items():
            print(f"  {shape}: mean {sum(counts) / len(counts):.2f}, largest {max(counts)}")
    assert mean < BISECTION_RUNS


def test_every_limit_of_the_fake_within_the_cap():
    """The fake's step at the limit of each searched and checked point of adamp_x1."""
    cell = describe("adamp_x1")
    stopped = []
    for kind in (SETUP, HOLD):
        for search in searches(cell, kind) + check_searches(cell, kind):
            limit_ns = fake.limit(kind, search.level, full_ramp(search.va_transition),
                                  full_ramp(search.data_transition))
            try:
                run(search, step(limit_ns))
            except ValueError:
                stopped.append(search.describe())
    assert stopped == []


# The windows of the runs

def clocked_settings():
    """Every power-clocked cell at typ and slow, on a netlist that is never simulated."""
    for name in CORE:
        cell = describe(name)
        if cell.power_clocks and cell.outputs:
            for corner in ("typ", "slow"):
                yield Setting(cell, CORNERS[corner], f".subckt {name}\n.ends\n", setting_loads(cell))


SETTINGS = list(clocked_settings())
ADAMP_TYPICAL = next(setting for setting in SETTINGS if setting.cell.name == "adamp_x1"
                     and setting.corner.name == "typ")
# Window bounds and PWL times reach the deck with six significant digits.
SLACK = 0.01
INTEGRAL = re.compile(r"^meas tran ((setup_|hold_)?\w+)_j INTEG \w+ FROM=([-\d.e+]+)n TO=([-\d.e+]+)n$")


def windows(run):
    """The energy window of a run by prefix, in ns; every integral of one prefix takes the same."""
    found = {}
    for line in run.measures:
        match = INTEGRAL.match(line)
        if match:
            found.setdefault(match.group(2) or "", set()).add((float(match.group(3)), float(match.group(4))))
    assert all(len(window) == 1 for window in found.values()), found
    return {prefix: window.pop() for prefix, window in found.items()}


def ramps(points):
    """The ramps of a PWL wave as (start, end) pairs; a level has none."""
    return [(points[at][0], points[at + 1][0]) for at in range(0, len(points) - 1, 2)
            if points[at][1] != points[at + 1][1]]


def flat(points):
    return [number for point in points for number in point]


def inside(ramp, window):
    return window[0] <= ramp[0] and ramp[1] <= window[1]


def outside(ramp, window):
    return ramp[1] <= window[0] or window[1] <= ramp[0]


def shifted(points, by):
    return [(time + by, level) for time, level in points]


def test_every_power_clocked_cell_at_typ_and_slow():
    assert {(setting.cell.name, setting.corner.name) for setting in SETTINGS} == {
        (name, corner) for name in ("adamp_x1", "adamp_x2", "adamp_x4", "adamp_x8", "ao21_x1") for corner in ("typ", "slow")}


@pytest.mark.parametrize("setting", SETTINGS, ids=lambda setting: f"{setting.cell.name}-{setting.corner.name}")
def test_shared_baseline_holds_one_data_ramp_in_each_window(setting):
    for setup in searches(setting.cell, SETUP) + check_searches(setting.cell, SETUP):
        hold = setup.partner()
        far = baseline_offset(setup, search_hold(setting, setup))
        shared = shared_baseline(setting, setup)
        found = windows(shared)
        assert set(found) == {"setup_", "hold_"}, setup
        setup_window, hold_window = found["setup_"], found["hold_"]
        assert setup_window[0] == 0 and max(setup_window[1], hold_window[1]) <= float(number(shared.stop))

        # One ramp of each data pin in each window, and the other pins still
        for pin in setup.pair:
            arrive, leave = ramps(shared.sources[pin])
            assert inside(arrive, setup_window) and outside(leave, setup_window), (setup, pin)
            assert inside(leave, hold_window) and outside(arrive, hold_window), (setup, pin)
        for pin, points in shared.sources.items():
            if pin not in setup.pair and pin != POWER_CLOCK:
                assert ramps(points) == [], (setup, pin)
        (rise, fall) = ramps(shared.sources[POWER_CLOCK])
        assert all(inside(ramp, window) for ramp in (rise, fall) for window in (setup_window, hold_window))

        # Each window as the baseline run of its own search would be
        own_setup = cycle(setting, setup, far)
        own_hold = cycle(setting, hold, far)
        start = hold_window[0]
        assert own_setup.stop == pytest.approx(setup_window[1], abs=SLACK)
        assert own_hold.stop == pytest.approx(hold_window[1] - start, abs=SLACK)
        assert flat(shared.sources[POWER_CLOCK]) == pytest.approx(flat(own_setup.sources[POWER_CLOCK]), abs=1e-9)
        assert flat(shared.sources[POWER_CLOCK]) == pytest.approx(
            flat(shifted(own_hold.sources[POWER_CLOCK], start)), abs=SLACK)
        for pin in setup.pair:
            assert flat(shared.sources[pin][:2]) == pytest.approx(flat(own_setup.sources[pin]), abs=1e-9)
            assert flat(shared.sources[pin][2:]) == pytest.approx(flat(shifted(own_hold.sources[pin], start)),
                                                                  abs=SLACK)
        assert shared.kind == own_setup.kind == own_hold.kind
        assert shared.step == own_setup.step and shared.loads == own_setup.loads


@pytest.mark.parametrize("setting", SETTINGS, ids=lambda setting: f"{setting.cell.name}-{setting.corner.name}")
def test_every_search_offset_keeps_the_data_in_the_window(setting):
    """From the unsafe end moved once to the baseline, every run of a search shares one window."""
    for kind in (SETUP, HOLD):
        for search in searches(setting.cell, kind) + check_searches(setting.cell, kind):
            unsafe, safe = bracket(search)
            offsets = (unsafe - widening(search), unsafe, safe, safe + widening(search),
                       baseline_offset(search, search_hold(setting, search)))
            shared = set()
            for offset in offsets:
                ran = cycle(setting, search, offset)
                (prefix, (start, stop)), = windows(ran).items()
                assert prefix == "" and start == 0 and stop == pytest.approx(ran.stop, abs=SLACK)
                for pin in search.pair:
                    (ramp,) = ramps(ran.sources[pin])
                    assert 0 < ramp[0] and ramp[1] < ran.stop, (search, offset)
                shared.add((ran.stop, tuple(ran.sources[POWER_CLOCK])))
            assert len(shared) == 1, search


@pytest.mark.parametrize("past", ["below the moved unsafe end", "beyond the baseline"])
def test_offset_outside_the_window_fails(past):
    setting = ADAMP_TYPICAL
    search = Search(SETUP, PAIR, True, 50.0, 10.0)
    if past == "beyond the baseline":
        offset = baseline_offset(search, search_hold(setting, search)) + 0.001
    else:
        offset = bracket(search)[0] - widening(search) - 0.001
    with pytest.raises(CharError, match=r"adamp_x1 at typ, setup of A rising at 50 ns VA and 10 ns data: "
                                        r"offset -?[\d.]+ ns lies outside the cycle"):
        cycle(setting, search, offset)


def test_shared_baseline_whose_windows_overlap_fails(monkeypatch):
    """A planted baseline offset at the safe end puts the data's return inside the setup window."""
    monkeypatch.setattr(constraints, "baseline_offset", lambda search, hold: bracket(search)[1])
    setting = ADAMP_TYPICAL
    setup = Search(SETUP, PAIR, True, 50.0, 10.0)
    with pytest.raises(CharError, match="adamp_x1 at typ, setup of A rising at 50 ns VA and 10 ns data: the setup "
                                        "and hold windows of the shared baseline overlap a data ramp"):
        shared_baseline(setting, setup)
