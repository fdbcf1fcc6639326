import copy
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from otadi.study import strip
from otadi.block import sources
from otadi.block.sources import SourcesError

ROOT = Path(__file__).parent.parent
BUS8 = ROOT / "flow" / "bus8" / "sources.toml"

# Each case moves one value this far past its limit, and the same case at the limit passes.
STEP = 0.001


@pytest.fixture
def table():
    return tomllib.loads(BUS8.read_text())


def faults(table):
    return sources.check(sources.parse(copy.deepcopy(table)))


def broken(lines):
    return {line.split(":")[0] for line in lines}


def timed(transition, shape="linear", window=20.0, va_high=0.0, slack=0.0):
    """A description that keeps every rule at the given ramp, with VP's ramps just around VA's."""
    full = strip.full_ramp(transition * sources.NS, shape) / sources.NS
    vp_start = 100.0 + window
    period = 4 * full + va_high + window + slack
    return {
        "ramp": {"shape": shape, "transition_ns": transition, "period_ns": period, "window_ns": window},
        "vdd": {"level": 1.2, "rise_start_ns": 0.0, "rise_ns": 100.0,
                "fall_start_ns": vp_start + 2 * period, "fall_ns": 100.0},
        "vp": {"low": 0.0, "high": 1.2, "start_ns": vp_start, "high_ns": 2 * full + va_high, "cycles": 2},
        "va": {"low": 0.0, "high": 1.2, "start_ns": vp_start + full, "high_ns": va_high, "cycles": 2},
    }


# bus8

def test_bus8_sources_keep_every_rule():
    assert sources.check(sources.read(BUS8)) == []


def test_every_rule_is_named_once():
    assert len(set(sources.RULES)) == len(sources.RULES)


# order with VDD

def test_a_power_clock_rising_with_vdd_fails(table):
    table["vdd"]["rise_ns"] = table["vp"]["start_ns"] + STEP
    held = [line for line in faults(table) if line.startswith(sources.HELD)]
    assert held == [f"{sources.HELD}: VP starts at 200 ns, before VDD's rise ends at 200.001 ns"]
    table["vdd"]["rise_ns"] = table["vp"]["start_ns"]
    assert broken(faults(table)) == {sources.VALID}
    table["vdd"]["rise_ns"] = table["va"]["start_ns"] + STEP
    assert any(line.startswith(f"{sources.HELD}: VA starts") for line in faults(table))


def test_vp_before_the_static_logic_settles_fails(table):
    settled = table["vdd"]["rise_start_ns"] + table["vdd"]["rise_ns"] + table["ramp"]["window_ns"]
    shift = settled - table["vp"]["start_ns"]
    for name in ("vp", "va"):
        table[name]["start_ns"] += shift - STEP
    assert broken(faults(table)) == {sources.VALID}
    for name in ("vp", "va"):
        table[name]["start_ns"] += STEP
    assert faults(table) == []


@pytest.mark.parametrize("name", ["vp", "va"])
def test_a_power_clock_running_into_vdd_fall_fails(table, name):
    described = sources.read(BUS8)
    stop = described.stop(getattr(described, name))
    table["vdd"]["fall_start_ns"] = stop - STEP
    lines = faults(table)
    assert broken(lines) == {sources.SUPPLY}
    assert any(line.startswith(f"{sources.SUPPLY}: {name.upper()}'s") for line in lines)
    table["vdd"]["fall_start_ns"] = stop
    assert not any(line.startswith(f"{sources.SUPPLY}: {name.upper()}'s") for line in faults(table))


# order of VP and VA

def test_va_starting_before_vp_has_risen_fails(table):
    full = sources.read(BUS8).full
    table["va"]["start_ns"] = table["vp"]["start_ns"] + full - STEP
    assert broken(faults(table)) == {sources.RUNNING, sources.RISE}
    table["va"]["start_ns"] += STEP
    assert faults(table) == []


def test_va_before_vp_runs_at_all_fails(table):
    table["va"]["start_ns"] = table["vp"]["start_ns"] - STEP
    lines = faults(table)
    assert sources.RUNNING in broken(lines)
    assert any(line.startswith(sources.RISE) and "before VP runs" in line for line in lines)


def test_va_rising_into_a_later_vp_rise_fails(table):
    # VP runs one cycle alone, so VP is running when VA starts; the fault is in VA's own cycle.
    full, period = sources.read(BUS8).full, table["ramp"]["period_ns"]
    table["vp"]["cycles"] = 3
    table["vdd"]["fall_start_ns"] += period
    table["va"]["start_ns"] = table["vp"]["start_ns"] + period + full - STEP
    table["va"]["high_ns"] -= STEP
    lines = faults(table)
    assert broken(lines) == {sources.RISE}
    assert "cycle 1 starts to rise" in lines[0] and "(2 of 2 cycles)" in lines[0]
    table["va"]["start_ns"] += STEP
    assert faults(table) == []


def test_vp_falling_before_va_is_back_fails(table):
    # VP runs one more cycle than VA, so VA still stops before VP.
    table["vp"]["cycles"] = 3
    table["vdd"]["fall_start_ns"] += table["ramp"]["period_ns"]
    table["va"]["high_ns"] += STEP
    assert broken(faults(table)) == {sources.FALL}
    table["va"]["high_ns"] -= STEP
    assert faults(table) == []


def test_va_outlasting_vp_fails(table):
    table["va"]["high_ns"] += STEP
    assert broken(faults(table)) == {sources.FALL, sources.STOP}
    table["va"]["high_ns"] -= STEP
    assert faults(table) == []


def test_va_cycle_after_vp_stopped_fails(table):
    table["va"]["cycles"] = 3
    lines = faults(table)
    assert sources.STOP in broken(lines)
    assert any("cycle 3" in line and "after VP's 2 cycles" in line for line in lines)


# levels

@pytest.mark.parametrize("name", ["vp", "va"])
def test_low_level_past_vss_fails(table, name):
    table[name]["low"] = -0.1 - STEP
    assert broken(faults(table)) == {sources.LOW}
    table[name]["low"] = -0.1
    assert faults(table) == []


@pytest.mark.parametrize("name", ["vp", "va"])
def test_high_level_past_vdd_fails(table, name):
    # VP stands as high as VA, so only the margin against VDD is broken.
    table["vp"]["high"] = table["va"]["high"] = 1.3
    table[name]["high"] = 1.3 + STEP
    assert broken(faults(table)) == {sources.HIGH}
    table[name]["high"] = 1.3
    assert faults(table) == []


def test_va_past_vp_high_level_fails(table):
    table["vp"]["high"] = 1.1
    table["va"]["high"] = 1.2 + STEP
    assert broken(faults(table)) == {sources.GATE}
    table["va"]["high"] = 1.2
    assert faults(table) == []


def test_va_below_vp_high_level_passes(table):
    table["vp"]["high"] = 1.3
    table["va"]["high"] = 1.0
    assert faults(table) == []


# ramps and period

@pytest.mark.parametrize("shape", ["linear", "sine"])
@pytest.mark.parametrize("transition, past", [(10.0, -STEP), (200.0, STEP)])
def test_transition_past_the_rating_fails(shape, transition, past):
    table = timed(transition, shape)
    assert faults(table) == []
    table["ramp"]["transition_ns"] += past
    lines = faults(table)
    assert sources.TRANSITION in broken(lines)
    assert any(line.startswith(f"{sources.PERIOD}: not checked") for line in lines)


@pytest.mark.parametrize("shape", ["linear", "sine"])
def test_period_below_the_shortest_fails(shape):
    table = timed(10.0, shape)
    table["ramp"]["period_ns"] -= STEP
    assert broken(faults(table)) == {sources.PERIOD, sources.WINDOW}
    table["ramp"]["period_ns"] += STEP
    assert faults(table) == []


def test_vp_low_for_less_than_the_window_fails(table):
    full = sources.read(BUS8).full
    low_time = table["ramp"]["window_ns"]
    table["vp"]["high_ns"] = table["ramp"]["period_ns"] - 2 * full - low_time + STEP
    table["vdd"]["fall_start_ns"] += 100.0
    assert broken(faults(table)) == {sources.WINDOW}
    table["vp"]["high_ns"] -= STEP
    assert faults(table) == []


# reading

def test_missing_file_fails(tmp_path):
    with pytest.raises(SourcesError, match="no such file"):
        sources.read(tmp_path / "sources.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sources.toml"
    path.write_text(BUS8.read_text().replace("level = 1.2", "level = = 1.2"))
    with pytest.raises(SourcesError, match="not TOML") as error:
        sources.read(path)
    assert "\n" not in str(error.value)


def test_unreadable_bytes_fail(tmp_path):
    path = tmp_path / "sources.toml"
    path.write_bytes(b"\xff\xfe[ramp]\n")
    with pytest.raises(SourcesError, match="cannot be read"):
        sources.read(path)


@pytest.mark.parametrize("name", list(sources.TABLES))
def test_missing_table_fails(table, name):
    del table[name]
    with pytest.raises(SourcesError, match=rf"no table \[{name}\]"):
        sources.parse(table)


@pytest.mark.parametrize("name, key", [(name, key) for name, keys in sources.TABLES.items() for key in keys])
def test_missing_value_fails(table, name, key):
    del table[name][key]
    with pytest.raises(SourcesError, match=rf"\[{name}\] has no {key}"):
        sources.parse(table)


def test_unknown_key_fails(table):
    table["va"]["delay_ns"] = 5.0
    with pytest.raises(SourcesError, match=r"unknown key delay_ns in \[va\]"):
        sources.parse(table)


def test_unknown_table_fails(table):
    table["vq"] = {}
    with pytest.raises(SourcesError, match=r"unknown table \[vq\]"):
        sources.parse(table)


@pytest.mark.parametrize("name, key, value, message", [
    ("vp", "high", "1.2", "not a finite number"),
    ("vp", "high", True, "not a finite number"),
    ("va", "start_ns", float("nan"), "not a finite number"),
    ("va", "start_ns", -1.0, "below 0"),
    ("va", "high_ns", -STEP, "below 0"),
    ("vdd", "rise_ns", 0.0, "must be above 0"),
    ("ramp", "window_ns", 0.0, "must be above 0"),
    ("ramp", "shape", "square", "neither linear nor sine"),
    ("vp", "cycles", 0, "whole number"),
    ("vp", "cycles", 1.5, "whole number"),
    ("va", "low", 1.2, "not above low"),
    ("vdd", "fall_start_ns", 99.0, "before its rise ends"),
])
def test_garbled_value_fails(table, name, key, value, message):
    table[name][key] = value
    with pytest.raises(SourcesError, match=message):
        sources.parse(table)


def test_table_that_is_a_value_fails(table):
    table["vp"] = 1.2
    with pytest.raises(SourcesError, match="vp is not a table"):
        sources.parse(table)


# PWL sources

def crossing(corners, level, rising, after=0.0):
    """Time at which the piecewise-linear corners first cross level after a time."""
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t1 <= after:
            continue
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"no crossing of {level}")


@pytest.mark.parametrize("shape", ["linear", "sine"])
def test_pwl_corners_keep_the_description(shape):
    described = sources.parse(timed(12.0, shape, va_high=20.0, slack=40.0))
    for name in ("vp", "va"):
        clock = getattr(described, name)
        corners = sources.points(described, name)
        assert all(b[0] > a[0] for a, b in zip(corners, corners[1:]))
        assert min(v for _, v in corners) == pytest.approx(clock.low)
        assert max(v for _, v in corners) == pytest.approx(clock.high)
        swing = clock.high - clock.low
        for cycle in range(clock.cycles):
            start = clock.start + cycle * described.period
            low = crossing(corners, clock.low + 0.2 * swing, True, start)
            high = crossing(corners, clock.low + 0.8 * swing, True, start)
            assert high - low == pytest.approx(12.0, rel=2e-3)
            fall = crossing(corners, clock.low + 0.5 * swing, False, start)
            assert fall == pytest.approx(start + 1.5 * described.full + clock.high_time, abs=1e-6)
        assert corners[-1][1] == clock.low


def test_pwl_of_vdd_and_an_unknown_source():
    described = sources.read(BUS8)
    assert sources.points(described, "vdd") == [(0.0, 0.0), (100.0, 1.2), (500.0, 1.2), (600.0, 0.0)]
    assert sources.end(described) == 600.0
    with pytest.raises(SourcesError, match="no source 'vq'"):
        sources.pwl(described, "vq")


def test_pwl_of_overlapping_cycles_fails(table):
    table["vp"]["high_ns"] = table["ramp"]["period_ns"]
    with pytest.raises(SourcesError, match="cycles overlap"):
        sources.points(sources.parse(table), "vp")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_pwl_sources_play_in_ngspice(tmp_path):
    described = sources.read(BUS8)
    lines = ["* power-clock sources of bus8"]
    lines += [sources.pwl(described, name) for name in ("vdd", "vp", "va")]
    lines += [f"R{name} {name} 0 1k" for name in ("vdd", "vp", "va")]
    lines += [".control", f"tran 0.1n {sources.end(described):g}n",
              "meas tran vp_rise WHEN v(vp)=0.6 RISE=1", "meas tran va_rise WHEN v(va)=0.6 RISE=1",
              "meas tran va_fall WHEN v(va)=0.6 FALL=2", "meas tran vp_fall WHEN v(vp)=0.6 FALL=2",
              "meas tran vdd_fall WHEN v(vdd)=0.6 FALL=1", "meas tran va_top MAX v(va)", ".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env={"PATH": "/usr/bin:/bin:/usr/local/bin"})
    read = dict(re.findall(r"^(\w+)\s*=\s*([-+.\deE]+)", result.stdout, re.MULTILINE))
    assert float(read["vp_rise"]) == pytest.approx(210e-9, abs=0.2e-9)
    assert float(read["va_rise"]) == pytest.approx(230e-9, abs=0.2e-9)
    assert float(read["va_fall"]) == pytest.approx(430e-9, abs=0.2e-9)
    assert float(read["vp_fall"]) == pytest.approx(450e-9, abs=0.2e-9)
    assert float(read["vdd_fall"]) == pytest.approx(550e-9, abs=0.2e-9)
    assert float(read["va_top"]) == pytest.approx(1.2, abs=1e-6)


def test_command_line(capsys, tmp_path):
    assert sources.main([str(BUS8)]) == 0
    assert "keeps the order" in capsys.readouterr().out
    assert sources.main([str(BUS8), "--pwl"]) == 0
    assert capsys.readouterr().out.startswith("Vvdd vdd 0 PWL(")
    assert sources.main([str(tmp_path / "none.toml")]) == 1
    assert "no such file" in capsys.readouterr().err
    path = tmp_path / "late.toml"
    path.write_text(BUS8.read_text().replace("start_ns = 220.0", "start_ns = 219.0"))
    assert sources.main([str(path)]) == 1
    assert sources.RUNNING in capsys.readouterr().err
