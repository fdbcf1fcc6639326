"""Hand comparison of the VA-arc energy: the committed Liberty files, planted errors and the arithmetic."""
import math
from pathlib import Path

import pytest

from otadi import liberty
from otadi.study import hand
from otadi.char import CORNERS
from otadi.study.hand import Comparison, HandError
from otadi.liberty import Table

ROOT = Path(__file__).parent.parent
LIB = ROOT / "lib"
CASE = Path(__file__).parent / "cases" / "hand_adamp_x4.lib"
CORNER_NAMES = ["typ", "slow"]
POINT = (50.0, 2.0)


def committed(corner: str) -> hand.Arcs:
    return hand.arcs(liberty.read(hand.library_path(LIB, corner)))


def other(corner: str) -> str:
    return "slow" if corner == "typ" else "typ"


# The committed Liberty files at 2 pF and 50 ns

@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_committed_energy_within_hand_figure(corner):
    comparison = hand.compare(LIB, corner, *POINT)
    assert comparison.within(), f"{corner}: measured {comparison.measured_pj:.4g} pJ, hand " \
                                f"{comparison.hand_pj:.4g} pJ, ratio {comparison.ratio:.3f}"


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_committed_file_is_its_corners(corner):
    assert committed(corner).vdd == pytest.approx(CORNERS[corner].vdd)


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_rise_arc_alone_fails(corner):
    arcs = committed(corner)
    alone = hand.va_energy(arcs.rise_power, arcs.fall_power.scaled(0), *POINT, hand.RESISTANCE["adamp_x4", corner],
                           arcs.va_capacitance, arcs.vdd)
    assert not alone.within()


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_halved_tables_fail(corner):
    arcs = committed(corner)
    halved = hand.va_energy(arcs.rise_power.scaled(0.5), arcs.fall_power.scaled(0.5), *POINT,
                            hand.RESISTANCE["adamp_x4", corner], arcs.va_capacitance, arcs.vdd)
    assert not halved.within()


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_other_corners_resistance_fails(corner):
    comparison = hand.compare(LIB, corner, *POINT, resistance=hand.RESISTANCE["adamp_x4", other(corner)])
    assert not comparison.within()


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_transition_taken_as_full_ramp_fails(corner):
    arcs = committed(corner)
    transition, load = POINT
    wrong = Comparison(hand.measured_energy(arcs.rise_power, arcs.fall_power, transition, load),
                       hand.hand_energy(hand.RESISTANCE["adamp_x4", corner], load + arcs.va_capacitance,
                                        transition, arcs.vdd, "linear"))
    assert not wrong.within()


def test_table_for_the_closing_note_reads_both_corners(capsys):
    assert hand.main(["--lib", str(LIB)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len([line for line in lines if line.startswith("| typ |")]) == 3
    assert len([line for line in lines if line.startswith("| slow |")]) == 3


# Arithmetic on synthetic tables

def tables(sum_pj: float, half_cv2: float = 2.4) -> tuple[Table, Table]:
    """One grid point at 60 ns and 1 pF whose rise and fall carry +/- half_cv2 and add up to sum_pj."""
    rise = Table("power", (60.0,), (1.0,), ((half_cv2 + sum_pj / 2,),))
    fall = Table("power", (60.0,), (1.0,), ((-half_cv2 + sum_pj / 2,),))
    return rise, fall


def test_full_ramp_per_transition():
    assert hand.full_ramp(60.0, "linear") == pytest.approx(100.0)
    assert hand.full_ramp(60.0, "sine") == pytest.approx(60.0 * 2.44, rel=1e-3)


def test_hand_figure_linear_and_sine():
    # 1 kohm, 1 pF, 1 V: R C = 1 ns
    assert hand.hand_energy(1000, 1.0, 100.0, 1.0, "linear") == pytest.approx(0.02)
    assert hand.hand_energy(1000, 1.0, 100.0, 1.0, "sine") == pytest.approx(0.02 * math.pi ** 2 / 8)
    assert hand.hand_energy(1000, 2.0, 100.0, 1.2, "linear") == pytest.approx(0.02 * 2 ** 2 * 1.44)


def test_va_energy_adds_the_va_pin_to_the_load():
    rise, fall = tables(0.02 * 1.1 ** 2)
    comparison = hand.va_energy(rise, fall, 60.0, 1.0, 1000, 0.1, 1.0)
    assert comparison.hand_pj == pytest.approx(0.02 * 1.1 ** 2)
    assert comparison.measured_pj == pytest.approx(0.02 * 1.1 ** 2)
    assert comparison.ratio == pytest.approx(1.0)


@pytest.mark.parametrize("factor, within", [
    (1.249, True), (1.251, False), (0.751, True), (0.749, False), (1.0, True),
])
def test_limit_in_both_orders(factor, within):
    rise, fall = tables(0.02 * factor)
    comparison = hand.va_energy(rise, fall, 60.0, 1.0, 1000, 0.0, 1.0)
    assert comparison.ratio == pytest.approx(factor, rel=1e-6)
    assert comparison.within() is within


def test_negative_sum_fails():
    rise, fall = tables(-0.02)
    assert not hand.va_energy(rise, fall, 60.0, 1.0, 1000, 0.0, 1.0).within()


@pytest.mark.parametrize("arguments, message", [
    ((60.0, 1.0, 1000, 0.1, 1.0, "square"), "unknown waveform"),
    ((60.0, 1.0, -1000, 0.1, 1.0, "linear"), "R = -1000"),
    ((60.0, 1.0, 1000, 0.1, 0.0, "linear"), "VDD = 0"),
    ((60.0, 1.0, math.nan, 0.1, 1.0, "linear"), "R = nan"),
    ((60.0, 2.0, 1000, 0.1, 1.0, "linear"), "no table entry at 60 ns and 2 pF"),
    ((50.0, 1.0, 1000, 0.1, 1.0, "linear"), "no table entry at 50 ns and 1 pF"),
])
def test_bad_arguments_fail(arguments, message):
    rise, fall = tables(0.02)
    with pytest.raises(HandError, match=message):
        hand.va_energy(rise, fall, *arguments)


# Reading the Liberty

def case(edit=None) -> liberty.Group:
    text = CASE.read_text()
    return liberty.parse(edit(text) if edit else text)


def test_arcs_read_the_va_arc_of_y():
    arcs = hand.arcs(case())
    assert arcs.rise_power.at(50.0, 2.0) == 1.5
    assert arcs.fall_power.at(50.0, 2.0) == -1.42
    assert arcs.rise_delay.at(50.0, 2.0) == 2.5
    assert arcs.fall_delay.at(10.0, 1.0) == 1.2
    assert arcs.va_capacitance == 0.03
    assert arcs.vdd == 1.2
    comparison = hand.va_energy(arcs.rise_power, arcs.fall_power, 50.0, 2.0, 561, arcs.va_capacitance, arcs.vdd)
    assert comparison.measured_pj == pytest.approx(0.08)
    assert comparison.hand_pj == pytest.approx(2 * (561 * 2.03e-3 / (50 / 0.6)) * 2.03 * 1.44)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("cell (adamp_x4)", "cell (adamp_x1)"), r"0 groups cell \(adamp_x4\)"),
    (lambda text: text.replace("capacitance : 0.03;", ""), r"pin \(VA\): no capacitance"),
    (lambda text: text.replace("nom_voltage : 1.2;", ""), "no nom_voltage"),
    (lambda text: text.replace('"0.75, 1.5"', '"0.75, 1.5x"'), "is not a number"),
    (lambda text: text.replace("fall_power", "fall_energy"), "0 groups fall_power"),
    (lambda text: text.replace('internal_power () {\n        related_pin : "VA";',
                               'internal_power () {\n        related_pin : "A";'), "0 internal_power"),
])
def test_broken_liberty_fails(edit, message):
    with pytest.raises(HandError, match=message):
        hand.arcs(case(edit))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(HandError, match="No such file"):
        hand.compare(tmp_path, "typ", *POINT)


def test_unknown_corner_fails():
    with pytest.raises(HandError, match="corner nocorner has no Liberty"):
        hand.compare(LIB, "nocorner", *POINT)


def test_closing_table_without_liberty_fails(tmp_path, capsys):
    assert hand.main(["--lib", str(tmp_path)]) == 1
    assert "No such file" in capsys.readouterr().err


# Every VA arc dissipates (review F4)

def negative_sums(library: liberty.Group) -> list[str]:
    """Grid points of VA-arc energy tables whose rise plus fall is below zero."""
    found = []
    for cell in library.children("cell"):
        for pin in cell.children("pin"):
            for power in pin.children("internal_power"):
                if power.attributes.get("related_pin", "").strip('"') != "VA":
                    continue
                rise, fall = power.child("rise_power").table(), power.child("fall_power").table()
                if (rise.index_1, rise.index_2) != (fall.index_1, fall.index_2):
                    raise HandError(f"{cell.name}/{pin.name}: rise and fall tables differ in index")
                for row, first in enumerate(rise.index_1):
                    for column, second in enumerate(rise.index_2):
                        if rise.values[row][column] + fall.values[row][column] < 0:
                            found.append(f"{cell.name}/{pin.name} at {first:g} ns, {second:g} pF")
    return found


# A listed miss (signoff/pending, review:F4): at slow, the rise plus fall is below zero for
# ao21_x1 at 100 and 200 ns VA and the small loads, and for adamp_x1 and adamp_x4 at 200 ns and 1 fF.
LISTED = {"slow": pytest.mark.xfail(strict=True, reason="listed miss review:F4")}


@pytest.mark.parametrize("corner", [pytest.param(name, marks=LISTED.get(name, ())) for name in CORNER_NAMES])
def test_committed_va_arcs_dissipate(corner):
    assert negative_sums(liberty.read(hand.library_path(LIB, corner))) == []


def test_negative_sum_is_found():
    library = liberty.read(CASE)
    for cell in library.children("cell"):
        for pin in cell.children("pin"):
            for power in pin.children("internal_power"):
                fall = power.child("fall_power")
                rise_values = power.child("rise_power").table().values
                fall.complex["values"] = [[", ".join(str(-value - 1e-6) for value in row) for row in rise_values]]
    assert negative_sums(library)
