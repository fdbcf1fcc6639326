"""Ramp energy equations, the slope fit of the energy sweep and the sweep table reader."""
import dataclasses
import math
import random

import numpy as np
import pytest

from otadi.study import fit
from otadi.study.fit import Fit, FitError, Model

RESISTANCE = 500.0
CAPACITANCE = 2e-12
VDD = 1.2
TAU = RESISTANCE * CAPACITANCE
LABEL = "adamp_x4 at slow, sine"


def model(wave="trapezoid", low=0.0, high=0.0, window=8e-9, resistance=RESISTANCE):
    return Model(wave, resistance, CAPACITANCE, VDD, low, high, window)


def sweep(source, ramps):
    return [(ramp, float(source.energy(ramp))) for ramp in ramps]


def simulated(wave, ramps, steps=4000, hold=30.0):
    """RK4 of the RC response over the ramp and a hold of 30 tau, with the energy in R as a second state."""
    ramps = np.asarray(ramps, dtype=float)

    def source(time):
        phase = np.minimum(time / ramps, 1.0)
        return VDD * phase if wave == "trapezoid" else VDD / 2 * (1 - np.cos(np.pi * phase))

    def derivative(time, voltage):
        error = source(time) - voltage
        return error / TAU, error ** 2 / RESISTANCE

    voltage = np.zeros_like(ramps)
    energy = np.zeros_like(ramps)
    for begin, length in ((np.zeros_like(ramps), ramps), (ramps, np.full_like(ramps, hold * TAU))):
        step = length / steps
        for index in range(steps):
            time = begin + index * step
            k1 = derivative(time, voltage)
            k2 = derivative(time + step / 2, voltage + step / 2 * k1[0])
            k3 = derivative(time + step / 2, voltage + step / 2 * k2[0])
            k4 = derivative(time + step, voltage + step * k3[0])
            voltage = voltage + step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
            energy = energy + step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
    return energy


# Equations

@pytest.mark.parametrize("wave", fit.WAVES)
def test_ramp_energy_matches_the_ode(wave):
    ramps = TAU * np.geomspace(0.1, 100, 13)
    closed = fit.ramp_energy(wave, ramps, RESISTANCE, CAPACITANCE, VDD)
    assert closed == pytest.approx(simulated(wave, ramps), rel=1e-4)


@pytest.mark.parametrize("wave", fit.WAVES)
def test_step_dissipates_half_cv2(wave):
    energy = fit.ramp_energy(wave, 1e-6 * TAU, RESISTANCE, CAPACITANCE, VDD)
    assert energy == pytest.approx(CAPACITANCE * VDD ** 2 / 2, rel=1e-5)


@pytest.mark.parametrize("wave, factor", [("trapezoid", 1.0), ("sine", math.pi ** 2 / 8)])
def test_slow_ramp_tends_to_paper(wave, factor):
    ramp = 1e5 * TAU
    energy = fit.ramp_energy(wave, ramp, RESISTANCE, CAPACITANCE, VDD)
    assert energy / (CAPACITANCE * VDD ** 2 * TAU / ramp) == pytest.approx(factor, rel=2e-5)


@pytest.mark.parametrize("wave", fit.WAVES)
def test_local_slope_matches_numeric_derivative(wave):
    ratios = np.geomspace(0.1, 1000, 17)
    step = 1e-5
    upper = fit.ramp_energy(wave, TAU * ratios * math.exp(step), RESISTANCE, CAPACITANCE, VDD)
    lower = fit.ramp_energy(wave, TAU * ratios * math.exp(-step), RESISTANCE, CAPACITANCE, VDD)
    numeric = (np.log(upper) - np.log(lower)) / (2 * step)
    assert fit.local_slope(wave, TAU * ratios, TAU) == pytest.approx(numeric, abs=1e-6)


def test_linear_slope_at_ten_tau():
    assert fit.local_slope("trapezoid", 10 * TAU, TAU) == pytest.approx(-0.89, abs=0.01)


@pytest.mark.parametrize("wave", fit.WAVES)
def test_cycle_is_a_rise_and_a_fall(wave):
    assert model(wave).adiabatic(20 * TAU) == pytest.approx(
        2 * fit.ramp_energy(wave, 20 * TAU, RESISTANCE, CAPACITANCE, VDD), rel=1e-15)


def test_leakage_counts_low_window_and_both_ramps():
    assert model(low=3e-9, high=5e-9, window=8e-9).leakage(50e-9) == pytest.approx(3e-9 * 8e-9 + 4e-9 * 100e-9)


def test_negative_leakage_is_kept():
    assert model(low=-3e-9, high=1e-9, window=8e-9).leakage(50e-9) == pytest.approx(-3e-9 * 8e-9 - 1e-9 * 100e-9)


@pytest.mark.parametrize("wave, ramp, tau", [("linear", 10e-9, TAU), ("sine", 0.0, TAU), ("sine", -1e-9, TAU),
                                             ("sine", math.nan, TAU), ("trapezoid", 10e-9, 0.0)])
def test_local_slope_refuses_bad_arguments(wave, ramp, tau):
    with pytest.raises(FitError):
        fit.local_slope(wave, ramp, tau)


@pytest.mark.parametrize("change", [{"wave": "square"}, {"resistance": 0.0}, {"capacitance": -1e-12},
                                    {"vdd": math.inf}, {"leakage_low": math.nan}, {"leakage_high": "1e-9"},
                                    {"low_window": -1e-9}])
def test_model_refuses_bad_values(change):
    with pytest.raises(FitError):
        dataclasses.replace(model(), **change)


def test_log_slope_of_a_power_law():
    ramps = np.array([10e-9, 20e-9, 50e-9, 200e-9])
    assert fit.log_slope(ramps, 3e-21 * ramps ** -0.7) == pytest.approx(-0.7, abs=1e-12)


@pytest.mark.parametrize("ramps, energies", [([10e-9], [1e-15]), ([10e-9, 10e-9], [1e-15, 2e-15]),
                                             ([10e-9, 20e-9], [1e-15, 0.0]), ([10e-9, 20e-9], [1e-15])])
def test_log_slope_refuses_what_it_cannot_fit(ramps, energies):
    with pytest.raises(FitError):
        fit.log_slope(ramps, energies)


# Fit on synthetic data

def test_fit_of_model_data_matches_expected():
    source = model("sine", low=2e-8, high=6e-8)
    result = fit.fit(sweep(source, TAU * np.geomspace(1, 2000, 34)), source, LABEL)
    assert result.count >= 3 and result.past and result.below
    assert result.measured == pytest.approx(result.expected, abs=1e-9)
    assert result.first >= 10 * TAU > max(result.below)
    assert source.adiabatic(result.past[0]) < 10 * source.leakage(result.past[0])
    assert source.adiabatic(result.last) >= 10 * source.leakage(result.last)


@pytest.mark.parametrize("wave", fit.WAVES)
def test_without_leakage_far_above_tau_both_slopes_are_minus_one(wave):
    source = model(wave)
    result = fit.fit(sweep(source, TAU * np.geomspace(1e3, 1e5, 9)), source, LABEL)
    assert not result.miss and result.count == 9
    assert result.measured == pytest.approx(-1, abs=1e-3)
    assert result.expected == pytest.approx(-1, abs=1e-3)
    assert result.paper == -1


@pytest.mark.parametrize("start, inside", [(0.999, False), (1 - 1e-8, False), (1 - 1e-12, True), (1.0, True)])
def test_window_starts_at_ten_tau(start, inside):
    source = model()
    ramps = [5 * TAU, 10 * TAU * start, 30 * TAU, 100 * TAU, 300 * TAU]
    result = fit.fit(sweep(source, ramps), source, LABEL)
    assert (result.first == ramps[1]) is inside
    assert (ramps[1] in result.below) is not inside


@pytest.mark.parametrize("share, inside", [(9.99, False), (10.01, True)])
def test_window_ends_where_leakage_reaches_a_tenth(share, inside):
    edge = 40 * TAU
    power = float(model().adiabatic(edge)) / (share * 2 * edge)
    source = model(low=power, high=power, window=0.0)
    result = fit.fit(sweep(source, [10 * TAU, 20 * TAU, edge, 80 * TAU]), source, LABEL)
    assert result.last == (edge if inside else 20 * TAU)
    assert result.past == ((80 * TAU,) if inside else (edge, 80 * TAU))


def test_window_stops_at_the_first_break():
    # Leakage that falls with T (a negative VA-high power) lets a later point pass again.
    offset = 0.0215 * CAPACITANCE * VDD ** 2
    fall = offset / (40 * TAU)
    window = 8e-9
    source = model(low=offset / window, high=-fall - offset / window, window=window)
    ramps = [10 * TAU, 20 * TAU, 40 * TAU, 80 * TAU]
    passes = [bool(source.adiabatic(ramp) >= 10 * source.leakage(ramp)) for ramp in ramps]
    assert passes == [True, False, True, True]
    result = fit.fit(sweep(source, ramps), source, LABEL)
    assert (result.first, result.last, result.past) == (10 * TAU, 10 * TAU, tuple(ramps[1:]))


def test_order_of_points_does_not_matter():
    source = model(low=2e-8, high=6e-8)
    points = sweep(source, TAU * np.geomspace(1, 2000, 34))
    shuffled = points[:]
    random.Random(7).shuffle(shuffled)
    results = [fit.fit(order, source, LABEL) for order in (points, points[::-1], shuffled)]
    assert results[0] == results[1] == results[2]
    assert results[0].first < results[0].last


@pytest.mark.parametrize("low, high, window, worst", [(0.0, -2e-4, 0.0, "100 ns"), (-1e-3, 1.05e-3, 8e-9, "10 ns")])
def test_model_energy_below_zero_names_the_lowest(low, high, window, worst):
    source = model(low=low, high=high, window=window)
    with pytest.raises(FitError, match=f"T = {worst}: model energy -"):
        fit.fit([(10 * TAU, 1e-15), (100 * TAU, 1e-16)], source, LABEL)


# Points that stop the fit

def test_non_positive_point_names_cell_corner_and_t():
    points = [(10e-9, 1.24e-15), (50e-9, 0.305e-15), (200e-9, -0.064e-15)]
    with pytest.raises(FitError) as caught:
        fit.fit(points, model("sine"), LABEL)
    assert str(caught.value) == "adamp_x4 at slow, sine, T = 200 ns: energy -0.064 fJ is not positive"


@pytest.mark.parametrize("energy, words", [(0.0, "not positive"), (math.nan, "not finite"),
                                           (math.inf, "not finite"), (-math.inf, "not finite")])
def test_bad_energy_fails(energy, words):
    with pytest.raises(FitError, match=f"T = 50 ns: energy .* fJ is {words}"):
        fit.fit([(10e-9, 1e-15), (50e-9, energy)], model(), LABEL)


@pytest.mark.parametrize("points", [[], [(0.0, 1e-15)], [(-1e-9, 1e-15)], [(math.nan, 1e-15)],
                                    [(10e-9, 1e-15), (10e-9, 2e-15)], [(10e-9,)], ["ab"]])
def test_bad_points_fail(points):
    with pytest.raises(FitError, match="adamp_x4 at slow"):
        fit.fit(points, model(), LABEL)


# Misses

def test_window_under_a_decade_is_a_miss():
    source = model()
    result = fit.fit(sweep(source, TAU * np.array([10, 30, 99.9])), source, LABEL)
    assert result.count == 3 and result.measured is not None
    assert "less than a decade" in result.miss and "sweep ends" in result.miss
    assert not result.within()


def test_window_of_a_decade_with_three_points_holds():
    source = model()
    result = fit.fit(sweep(source, TAU * np.array([10, 30, 100])), source, LABEL)
    assert result.miss == ""
    assert result.within()


@pytest.mark.parametrize("resistance, capacitance, ramps", [(1120.0, 0.5e-12, (5.6, 20, 56)),
                                                           (10.0, 2e-12, (0.2, 0.6, 2))])
def test_edges_read_in_ns_survive_rounding(resistance, capacitance, ramps):
    source = Model("trapezoid", resistance, capacitance, VDD, 0.0, 0.0, 8e-9)
    seconds = [ramp * 1e-9 for ramp in ramps]
    assert seconds[0] < 10 * source.tau or seconds[-1] / seconds[0] < 10
    result = fit.fit(sweep(source, seconds), source, LABEL)
    assert result.count == 3 and result.miss == ""


def test_two_points_over_a_decade_are_a_miss():
    source = model()
    result = fit.fit(sweep(source, TAU * np.array([10, 100])), source, LABEL)
    assert result.miss == "the window holds 2 points, fewer than 3"


def test_miss_names_leakage_as_the_end():
    power = float(model().adiabatic(40 * TAU)) / (5 * 2 * 40 * TAU)
    source = model(low=power, high=power, window=0.0)
    result = fit.fit(sweep(source, TAU * np.array([10, 15, 20, 40, 100])), source, LABEL)
    assert result.last == 20 * TAU
    assert "leakage ends it at 40 ns" in result.miss


def test_no_point_above_ten_tau_is_a_miss():
    source = model()
    result = fit.fit(sweep(source, TAU * np.array([1, 3, 9])), source, LABEL)
    assert (result.count, result.first, result.measured, result.below) == (0, None, None, (TAU, 3 * TAU, 9 * TAU))
    assert result.miss == "no point at or above 10 tau = 10 ns"


def test_leakage_at_the_first_point_is_a_miss():
    source = model(low=1e-3, high=1e-3)
    result = fit.fit(sweep(source, TAU * np.array([3, 10, 100])), source, LABEL)
    assert result.count == 0 and result.past == (10 * TAU, 100 * TAU)
    assert "at T = 10 ns" in result.miss and "under ten times the leakage" in result.miss


@pytest.mark.parametrize("difference, holds", [(0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False)])
def test_limit_on_slope_difference(difference, holds):
    row = Fit(LABEL, 10e-9, 100e-9, 3, -0.96 + difference, -0.96, -1.0, (), (), "")
    assert row.within() is holds


def test_miss_never_holds():
    assert not Fit(LABEL, 10e-9, 50e-9, 3, -0.96, -0.96, -1.0, (), (), "less than a decade").within()


# What the limit can catch over the shortest accepted window

RAMPS = 10 * TAU * np.geomspace(1, 10, 5)


@pytest.mark.parametrize("wave, factor", [
    pytest.param("trapezoid", 2.0, marks=pytest.mark.xfail(strict=True, reason="moves it by 0.044, inside the limit")),
    pytest.param("trapezoid", 0.5, marks=pytest.mark.xfail(strict=True, reason="moves it by 0.021, inside the limit")),
    ("sine", 2.0),
    pytest.param("sine", 0.5, marks=pytest.mark.xfail(strict=True, reason="moves it by 0.022, inside the limit")),
])
def test_tau_off_by_two_moves_expected_slope_past_limit(wave, factor):
    right = fit.log_slope(RAMPS, model(wave).energy(RAMPS))
    wrong = fit.log_slope(RAMPS, model(wave, resistance=RESISTANCE * factor).energy(RAMPS))
    assert abs(wrong - right) > fit.LIMIT


def test_swapped_waves_are_not_told_apart_by_slope():
    # The two waves give nearly the same slope over the window, so the slope cannot catch a sine
    # model fitted to trapezoid data. Only the level tells them apart, by pi^2/8.
    data = model("trapezoid")
    result = fit.fit(sweep(data, RAMPS), model("sine"), LABEL)
    assert abs(result.measured - result.expected) < fit.LIMIT / 4
    assert float(model("sine").energy(RAMPS[-1]) / data.energy(RAMPS[-1])) == pytest.approx(math.pi ** 2 / 8, rel=0.01)


# Sweep table

HEADER = ",".join(fit.HEADER)
ROWS = [
    "adamp_x4,slow,sine,2,0.3,100,5,1.5,0.5,7",
    "adamp_x4,slow,sine,2,0.3,10,50,1.5,0.5,52",
    "adamp_x4,slow,trapezoid,2,0.3,10,40,1.5,0.5,42",
    "adamp_x4,typ,sine,2,0.3,10,30,1,0.5,31.5",
    "adamp_x4,slow,sine,2,0,10,45,1.5,0.5,47",
    "ao21_x1,slow,sine,0.035,0.3,200,-0.064,1.69,0,1.626",
]
ASKED = ("adamp_x4", "slow", "sine", 0.3)


def table(*rows, header=HEADER):
    return "\n".join([header, *rows]) + "\n"


def test_read_points_from_text_and_file(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(table(*ROWS))
    expected = [(100e-9, 7e-15), (10e-9, 52e-15)]
    for source in (table(*ROWS), path, str(path)):
        assert np.array(fit.read_points(source, *ASKED)) == pytest.approx(np.array(expected), rel=1e-12)


@pytest.mark.parametrize("row, fails", [
    ("adamp_x4,slow,sine,2,0.3,10,60,40,0,100.000099", False),
    ("adamp_x4,slow,sine,2,0.3,10,60,40,0,100.000101", True),
    ("adamp_x4,slow,sine,2,0.3,10,0.9e-9,0,0,0", False),
    ("adamp_x4,slow,sine,2,0.3,10,1.1e-9,0,0,0", True),
])
def test_sum_limits(row, fails):
    if fails:
        with pytest.raises(FitError, match="is not va_fj"):
            fit.read_points(table(row), *ASKED)
    else:
        energy = float(row.split(",")[-1]) * 1e-15
        assert np.array(fit.read_points(table(row), *ASKED)) == pytest.approx(np.array([(10e-9, energy)]))


@pytest.mark.parametrize("text, words", [
    (table(header="cell,corner,wave,load_pf,coupling,ramp_ps,va_fj,vdd_fj,inputs_fj,energy_fj"), "header"),
    (table(*ROWS, header=HEADER + ",note"), "header"),
    (table(header=HEADER), "no rows"),
    (table("adamp_x4,slow,sine,2,0.3,10,5x,1.5,0.5,7"), "va_fj '5x' is not a number"),
    (table("adamp_x4,slow,sine,2,0.3,,5,1.5,0.5,7"), "ramp_ns '' is not a number"),
    (table("adamp_x4,slow,sine,2,0.3,nan,5,1.5,0.5,7"), "not a finite number"),
    (table("adamp_x4,slow,sine,2,0.3,10,5,1.5,0.5,7,1"), "11 fields"),
    (table("adamp_x4,slow,sine,2,0.3,10,5,1.5,0.5"), "9 fields"),
    (table(ROWS[0], ""), "line 3: 0 fields"),
    (table("adamp_x4,slow,sine,2,0.3,10,5,1.5,0.5,8"), "is not va_fj"),
    (table(*ROWS[2:]), "no row for adamp_x4 at slow, sine, coupling 0.3"),
    (table(*ROWS, "adamp_x4,slow,sine,0.5,0.3,20,5,1.5,0.5,7"), "rows at 0.5 pF and 2 pF"),
])
def test_read_points_refuses_bad_tables(text, words):
    with pytest.raises(FitError, match=words) as caught:
        fit.read_points(text, *ASKED)
    assert "\n" not in str(caught.value)


def test_read_points_refuses_empty_missing_and_binary_files(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    binary = tmp_path / "binary.csv"
    binary.write_bytes(b"\xff\xfe\x00garbage")
    for path, words in ((empty, "empty, no header"), (tmp_path / "missing.csv", "cannot read"),
                        (binary, "not text")):
        with pytest.raises(FitError, match=words):
            fit.read_points(path, *ASKED)
