"""The characteriser's time step against finer steps at the points of finding H1."""

import math
from pathlib import Path

import pytest

from otadi.char import CharError
from otadi.char import accuracy

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


@pytest.fixture(scope="module", params=sorted(accuracy.POINTS))
def measured(request, tmp_path_factory):
    point = accuracy.POINTS[request.param]
    return point, accuracy.figures(point, BUILD, tmp_path_factory.mktemp(request.param))


# On the extracted cells

def test_energy_sum_against_finer_steps(measured):
    point, result = measured
    assert accuracy.sum_misses(*result["sum"]) == []


@pytest.mark.parametrize("window", ["setup", "hold"])
def test_search_cycle_energy_against_finer_steps(measured, window):
    """The cycle of a search holds a VA rise and fall too, and the searches' step is set by it."""
    point, result = measured
    assert accuracy.sum_misses(*result["cycles"][window]) == []


def test_other_values_within_the_arcs_tolerance(measured):
    point, result = measured
    far = [(name, value, reference) for name, value, reference in result["values"]
           if not accuracy.close(value, reference)]
    assert far == []
    assert len(result["values"]) == 4 + 4 + 4 + 2 + (4 if point.data_arc else 0)


def test_energy_sum_where_it_is_smallest_against_the_arcs(tmp_path):
    """ao21_x1 at slow, 100 ns and 35 fF, where the sum is a quarter of a percent of either arc."""
    assert accuracy.sum_misses(*accuracy.sums(accuracy.LONG_POINT, BUILD, tmp_path)) == []


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="adamp_x4 at typ, accuracy: no extracted netlist"):
        accuracy.figures(accuracy.POINTS["adamp_x4"], tmp_path, tmp_path / "work")


# The limits

def test_sum_just_within_both_limits():
    assert accuracy.sum_misses(1.0499, 1.0, 1 / 1.0199) == []
    assert accuracy.sum_misses(0.9501, 1.0, 1 / 0.9801) == []


@pytest.mark.parametrize("product", [1.0501, 0.9499])
def test_sum_just_past_its_limit_in_both_senses(product):
    misses = accuracy.sum_misses(product, 1.0, 1.0)
    assert len(misses) == 1
    assert "4 times finer step" in misses[0]


@pytest.mark.parametrize("finest", [1.0 / 1.0201, 1.0 / 0.9799])
def test_reference_just_past_its_limit_in_both_senses(finest):
    misses = accuracy.sum_misses(1.0, 1.0, finest)
    assert len(misses) == 1
    assert "16 times finer step" in misses[0]


def test_both_limits_missed_give_two_lines():
    assert len(accuracy.sum_misses(2.0, 1.0, 0.5)) == 2


def test_sum_of_both_signs():
    """A sum below zero, as ao21_x1's is at slow and long ramps (review F4), is compared by size."""
    assert accuracy.sum_misses(-1.04, -1.0, -1.01) == []
    assert len(accuracy.sum_misses(-1.06, -1.0, -1.0)) == 1


@pytest.mark.parametrize("value, reference, inside", [
    (2.0999, 2.0, True), (2.1001, 2.0, False), (1.9001, 2.0, True), (1.8999, 2.0, False),
    (0.0219, 0.020, True), (0.0221, 0.020, False), (0.020, 0.0219, True), (0.020, 0.0221, False),
])
def test_arcs_tolerance_of_5_percent_or_2_ps(value, reference, inside):
    assert accuracy.close(value, reference) is inside


@pytest.mark.parametrize("value, reference", [(math.nan, 1.0), (1.0, math.inf), (1.0, 0.0)])
def test_garbled_figures_fail(value, reference):
    with pytest.raises(CharError, match="cannot compare"):
        accuracy.close(value, reference)
    with pytest.raises(CharError, match="cannot compare"):
        accuracy.sum_misses(value, reference, 1.0)
