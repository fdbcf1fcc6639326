"""The specification decks on behavioural stand-ins: worst cycles, energy and cut-short runs."""
import shutil
import subprocess
from pathlib import Path

import pytest

from otadi import ngspice
from otadi.ngspice import NgspiceError

ROOT = Path(__file__).parent.parent
STAND_INS = Path(__file__).parent / "cases" / "spec_stand_ins.sp"
VDD = 1.2

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def steps(values, first_change, period=100e-9):
    """A PWL source that holds values[k] in cycle k and changes 10 ns before each cycle starts."""
    points = [f"0 {values[0]}"]
    for cycle, value in enumerate(values[1:], start=1):
        change = first_change + (cycle - 1) * period
        points += [f"{change:.6g} {values[cycle - 1]}", f"{change + 1e-9:.6g} {value}"]
    return f"pwl({' '.join(points)})"


def simulate(tmp_path, deck, levels, first_change, edit=None):
    """Run a deck as signoff would, with the stand-ins in place of the cells."""
    text = (ROOT / "benches" / "spec" / deck).read_text()
    if edit:
        text = edit(text)
    title, body = text.split("\n", 1)
    sources = "\n".join(f"V{name} {name} 0 {steps(values, first_change)}" for name, values in levels.items())
    (tmp_path / "run.sp").write_text(
        f"{title}\n.param vdd={VDD}\n.include {STAND_INS}\n{sources}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin:/usr/local/bin", "OMP_NUM_THREADS": "1"}, timeout=300)
    return result.stdout + result.stderr


RISING = [0.91, 0.93, 0.95, 0.97, 0.99, 0.98]
SMALL = [0.01, 0.02, 0.03, 0.04, 0.06, 0.05]

CASCADE = ("driven_pct", "undriven_pct", "energy_ratio", "va_fj", "va_ideal_fj", "vp_fj",
           "ao21_driven_pct", "ao21_undriven_pct", "vp_transition_ns", "va_transition_ns",
           "phase_lead_ns", "phase_lag_ns")


# Cascade

@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_cascade_takes_the_worst_cycle_in_either_order(tmp_path, order):
    drive, bump = RISING[::order], SMALL[::order]
    level, gate_bump = RISING[::-order], SMALL[::-order]
    text = simulate(tmp_path, "cascade.sp", {"drive": drive, "bump": bump, "level": level,
                                             "gate_bump": gate_bump}, first_change=90e-9)
    values = ngspice.parse(text, CASCADE)

    assert values["driven_pct"] == pytest.approx(100 * min(drive), abs=1e-3)
    assert values["undriven_pct"] == pytest.approx(100 * max(bump), abs=1e-3)
    assert values["ao21_driven_pct"] == pytest.approx(100 * min(level), abs=1e-3)
    assert values["ao21_undriven_pct"] == pytest.approx(100 * max(gate_bump), abs=1e-3)
    ratios = [a + b for a, b in zip(level, gate_bump)]
    assert values["energy_ratio"] == pytest.approx(max(ratios), rel=1e-3)
    assert values["va_transition_ns"] == pytest.approx(10, rel=1e-3)
    assert values["vp_transition_ns"] == pytest.approx(10, rel=1e-3)
    assert values["phase_lead_ns"] == pytest.approx(2, abs=0.05)
    assert values["phase_lag_ns"] == pytest.approx(2, abs=0.05)


def test_cascade_energy_against_hand_figure(tmp_path):
    # 1 mS across a trapezoid of two 16.667 ns ramps and a 10 ns top: G V^2 (2 T / 3 + top)
    text = simulate(tmp_path, "cascade.sp", {"drive": [1] * 6, "bump": [0] * 6, "level": [1] * 6,
                                             "gate_bump": [0] * 6}, first_change=90e-9)
    values = ngspice.parse(text, CASCADE)
    hand = 1e15 * 1e-3 * VDD**2 * (2 * 16.667e-9 / 3 + 10e-9)
    assert values["va_ideal_fj"] == pytest.approx(hand, rel=2e-3)
    assert values["va_fj"] == pytest.approx(hand, rel=2e-3)
    assert values["energy_ratio"] == pytest.approx(1, rel=1e-3)


def test_cascade_cut_short_prints_no_figure(tmp_path):
    text = simulate(tmp_path, "cascade.sp", {"drive": [1] * 6, "bump": [0] * 6, "level": [1] * 6,
                                             "gate_bump": [0] * 6}, first_change=90e-9,
                    edit=lambda deck: deck.replace("tran 10p 620n", "tran 10p 600n"))
    assert "before the last cycle ends" in text
    with pytest.raises(NgspiceError, match="missing output driven_pct"):
        ngspice.parse(text, CASCADE)


def test_cascade_failed_measure_is_an_error(tmp_path):
    text = simulate(tmp_path, "cascade.sp", {"drive": [1] * 6, "bump": [0] * 6, "level": [1] * 6,
                                             "gate_bump": [0] * 6}, first_change=90e-9,
                    edit=lambda deck: deck.replace("let high = 0.8 * vdd_level", "let high = 1.8 * vdd_level"))
    with pytest.raises(NgspiceError, match="ngspice reported"):
        ngspice.parse(text, CASCADE)


# ao21_x1 bounce

@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_bounce_ao21_takes_the_worst_vector_in_either_order(tmp_path, order):
    level = (RISING + RISING[:4])[::order]
    gate_bump = (SMALL + SMALL[:4])[::-order]
    text = simulate(tmp_path, "bounce_ao21.sp", {"drive": [1] * 10, "bump": [0] * 10, "level": level,
                                                 "gate_bump": gate_bump}, first_change=90e-9)
    values = ngspice.parse(text, ("driven_pct", "undriven_pct"))
    assert values["driven_pct"] == pytest.approx(100 * min(level), abs=1e-3)
    assert values["undriven_pct"] == pytest.approx(100 * max(gate_bump), abs=1e-3)


def test_bounce_ao21_cut_short_prints_no_figure(tmp_path):
    text = simulate(tmp_path, "bounce_ao21.sp", {"drive": [1] * 10, "bump": [0] * 10, "level": [1] * 10,
                                                 "gate_bump": [0] * 10}, first_change=90e-9,
                    edit=lambda deck: deck.replace("tran 10p 1010n", "tran 10p 1000n"))
    assert "before the last cycle ends" in text
    with pytest.raises(NgspiceError, match="missing output driven_pct"):
        ngspice.parse(text, ("driven_pct", "undriven_pct"))


# Amplifier bounce

BOUNCE_DECKS = ["bounce_x1.sp", "bounce_x2.sp", "bounce_x4.sp", "bounce_x8.sp"]


def bounce(tmp_path, deck, drive, bump, edit=None):
    """The deck with Y driven in the first cycle and Y_N in the second, levels changing while VA is low."""
    return simulate(tmp_path, deck, {"drive": drive, "bump": bump, "level": [0, 0], "gate_bump": [0, 0]},
                    first_change=50e-9, edit=edit)


@pytest.mark.parametrize("order", [1, -1], ids=["second_worse", "first_worse"])
@pytest.mark.parametrize("deck", BOUNCE_DECKS)
def test_bounce_takes_the_worse_cycle_in_either_order(tmp_path, deck, order):
    drive, bump = [0.97, 0.93][::-order], [0.04, 0.07][::order]
    values = ngspice.parse(bounce(tmp_path, deck, drive, bump), ("driven_pct", "undriven_pct"))
    assert values["driven_pct"] == pytest.approx(93, abs=1e-3)
    assert values["undriven_pct"] == pytest.approx(7, abs=1e-3)


@pytest.mark.parametrize("stop, prints", [("40n", False), ("95n", False), ("97n", True)])
@pytest.mark.parametrize("deck", BOUNCE_DECKS)
def test_bounce_cut_before_the_second_cycle_ends_prints_no_figure(tmp_path, deck, stop, prints):
    text = bounce(tmp_path, deck, [1, 1], [0, 0], edit=lambda text: text.replace("tran 10p 116n", f"tran 10p {stop}"))
    if prints:
        assert ngspice.parse(text, ("driven_pct", "undriven_pct")) == {"driven_pct": 100, "undriven_pct": 0}
    else:
        assert "before the second cycle ends" in text
        with pytest.raises(NgspiceError, match="missing output"):
            ngspice.parse(text, ("driven_pct", "undriven_pct"))
