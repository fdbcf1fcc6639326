import csv
import math
import shutil
from pathlib import Path

import numpy
import pytest

from otadi import ngspice
from otadi.study import noise
from otadi.study.noise import Cycles, NoiseError, Run
from conftest import stub

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
PS = 1e-12


# Pattern

def test_pattern_is_fixed_and_toggles_on_half_of_its_boundaries():
    bits = noise.pattern()
    assert bits == noise.pattern(noise.SEED)
    assert len(bits) == 64 and set(bits) == {0, 1}
    assert noise.activity(bits) == 0.5
    assert set(noise.pairs_of(bits)) == set(noise.PAIRS)


def test_direct_bits_meet_every_pair():
    bits = noise.pattern()
    assert set(noise.pairs_of(bits[:noise.DIRECT_BITS], bits[-1])) == set(noise.PAIRS)


def test_another_seed_gives_another_pattern():
    assert noise.pattern(1) != noise.pattern(0)


@pytest.mark.parametrize("bits", [0, 2, 6, 66])
def test_pattern_that_cannot_toggle_on_half_fails(bits):
    with pytest.raises(NoiseError, match="cannot toggle"):
        noise.pattern(bits=bits)


@pytest.mark.parametrize("bits, expected", [((1, 0, 0, 0), 0.5), ((0, 0, 0, 1), 0.5), ((0, 1, 0, 1), 1.0),
                                            ((1, 1, 1, 1), 0.0), ((0, 0, 1, 1, 1, 1), 1 / 3)])
def test_activity_counts_the_boundary_from_the_last_bit(bits, expected):
    assert noise.activity(bits) == pytest.approx(expected)


def test_activity_of_nothing_fails():
    with pytest.raises(NoiseError):
        noise.activity(())


def test_pairs_periodic_and_after_a_lead_in():
    assert noise.pairs_of((1, 0, 0)) == [(0, 1), (1, 0), (0, 0)]
    assert noise.pairs_of((1, 0, 0), previous=1) == [(1, 1), (1, 0), (0, 0)]


# Pattern builder on synthetic pair currents

def synthetic(length=5):
    """Each pair's cycle a different ramp, so that a block names its pair."""
    return {pair: 10 * pair[0] + pair[1] + numpy.arange(length) / 100 for pair in noise.PAIRS}


def test_build_puts_each_bit_pair_in_its_place():
    bits = (1, 1, 0, 1, 0, 0, 0, 1)
    cycles = synthetic()
    built = noise.build(bits, cycles).reshape(len(bits), -1)
    expected = [(1, 1), (1, 1), (1, 0), (0, 1), (1, 0), (0, 0), (0, 0), (0, 1)]
    for block, pair in zip(built, expected):
        assert block.tolist() == cycles[pair].tolist()


def test_build_takes_the_last_bit_before_bit_0():
    cycles = synthetic()
    assert noise.build((0, 1), cycles)[:5].tolist() == cycles[(1, 0)].tolist()
    assert noise.build((1, 0), cycles)[:5].tolist() == cycles[(0, 1)].tolist()


def test_build_after_a_lead_in_bit():
    cycles = synthetic()
    built = noise.build((0, 1), cycles, previous=0).reshape(2, -1)
    assert built[0].tolist() == cycles[(0, 0)].tolist() and built[1].tolist() == cycles[(0, 1)].tolist()


def test_build_without_a_needed_pair_fails():
    cycles = synthetic()
    del cycles[(1, 1)]
    with pytest.raises(NoiseError, match="bit pair 11"):
        noise.build((1, 1, 0, 0), cycles)
    assert noise.build((0, 1, 0, 0), cycles).size == 20


@pytest.mark.parametrize("garble", ["short", "nan", "table", "empty"])
def test_build_of_garbled_pair_cycles_fails(garble):
    cycles = synthetic()
    cycles[(0, 1)] = {"short": numpy.zeros(4), "nan": numpy.array([0, math.nan, 0, 0, 0]),
                      "table": numpy.zeros((5, 1)), "empty": numpy.zeros(0)}[garble]
    if garble == "empty":
        cycles = {pair: numpy.zeros(0) for pair in cycles}
    with pytest.raises(NoiseError):
        noise.build((0, 1, 1, 0), cycles)


# Grid, peaks and the known ramp

def test_resample_is_linear_between_points():
    times = numpy.array([0.0, 15 * PS, 40 * PS])
    values = numpy.array([0.0, 3.0, -2.0])
    assert noise.resample(times, values, 0.0, 5).tolist() == pytest.approx([0.0, 2.0, 2.0, 0.0, -2.0])


@pytest.mark.parametrize("times, values, start, count", [
    ([0.0, 30 * PS], [0.0, 1.0], 0.0, 5),
    ([10 * PS, 50 * PS], [0.0, 1.0], 0.0, 5),
    ([0.0, 20 * PS, 10 * PS, 50 * PS], [0.0, 1.0, 2.0, 3.0], 0.0, 5),
    ([0.0, 50 * PS], [0.0, math.nan], 0.0, 5),
    ([0.0, 50 * PS], [0.0], 0.0, 5),
    ([0.0], [0.0], 0.0, 1),
])
def test_resample_of_a_short_or_garbled_waveform_fails(times, values, start, count):
    with pytest.raises(NoiseError):
        noise.resample(times, values, start, count)


@pytest.mark.parametrize("samples", [[1e-6, -3e-6, 2e-6], [2e-6, -3e-6, 1e-6], [-1e-6, 3e-6, -2e-6],
                                     [-2e-6, 3e-6, -1e-6]])
def test_peak_takes_the_largest_magnitude_in_either_order(samples):
    assert noise.peak(samples) == pytest.approx(3e-6)


@pytest.mark.parametrize("samples, expected", [([0, 1, 4, 4, 2], 3 / PS), ([2, 4, 4, 1, 0], 3 / PS),
                                               ([0, 2, 5, 5, 4], 3 / PS), ([4, 5, 5, 2, 0], 3 / PS)])
def test_slope_peak_takes_the_steepest_edge_in_either_order(samples, expected):
    assert noise.slope_peak(numpy.array(samples) * 1.0, PS) == pytest.approx(expected)


@pytest.mark.parametrize("call", [lambda: noise.peak([]), lambda: noise.slope_peak([1.0])])
def test_peaks_of_too_few_samples_fail(call):
    with pytest.raises(NoiseError):
        call()


def ramp_points(start, offset=0.0):
    """The known ramp as the simulator gives it: corners and a few points between."""
    corners = [0.0, start, start + noise.RAMP_TIME, start + 1 * NS]
    times = sorted(set(corners + [start + offset + k * 7 * PS for k in range(14)]))
    return numpy.array(times), numpy.interp(times, corners, [0.0, 0.0, noise.RAMP_CURRENT, noise.RAMP_CURRENT])


@pytest.mark.parametrize("start", [1 * NS, 1 * NS + 3 * PS, 1 * NS + 7.5 * PS])
def test_known_ramp_reads_its_slope_on_and_off_the_grid(start):
    times, current = ramp_points(start)
    samples = noise.resample(times, current, 0.0, 200)
    assert noise.slope_peak(samples) == pytest.approx(noise.RAMP_CURRENT / noise.RAMP_TIME, rel=1e-9)
    assert noise.peak(samples) == pytest.approx(noise.RAMP_CURRENT)


def cycles_with_ramp(peak, slope):
    return Cycles([], [], [], [], [], [], peak, slope, 1, 1.0)


RAMP_SLOPE = noise.RAMP_CURRENT / noise.RAMP_TIME


@pytest.mark.parametrize("peak, slope, faults", [
    (1.0, 1.019, 0), (1.0, 1.021, 1), (1.0, 0.981, 0), (1.0, 0.979, 1), (1.021, 1.0, 1), (0.979, 1.0, 1),
    (1.0, math.nan, 1)])
def test_known_ramp_limit(peak, slope, faults):
    run = Run("adamp_x4", "typ", (0, 1))
    found = noise.ramp_faults({run: cycles_with_ramp(peak * noise.RAMP_CURRENT, slope * RAMP_SLOPE)})
    assert len(found) == faults
    if faults:
        assert found[0].startswith("noise-adamp_x4-typ-01: the known ramp")


def test_ramp_read_on_a_grid_twice_too_coarse_is_caught():
    times, current = ramp_points(1 * NS)
    samples = noise.resample(times, current, 0.0, 100, grid=2 * noise.GRID)
    read = cycles_with_ramp(noise.peak(samples), noise.slope_peak(samples))
    assert noise.ramp_faults({Run("adamp_x1", "slow", (1, 0)): read})


# Spectrum against the analytic harmonics of a trapezoid

PERIOD = 20.8 * NS
HIGH = 100e-6


def trapezoid(rise, fall, start=1 * NS, flat=2 * NS):
    """Corner times and slope changes of a periodic trapezoid current."""
    times = [start, start + rise, start + rise + flat, start + rise + flat + fall]
    changes = [HIGH / rise, -HIGH / rise, -HIGH / fall, HIGH / fall]
    return times, changes


def sampled(times, count):
    grid = noise.GRID * numpy.arange(count)
    return numpy.interp(grid, times, [0.0, HIGH, HIGH, 0.0])


def analytic(times, changes, harmonics):
    """Single-sided phasors from the slope changes: the second derivative is a train of impulses."""
    found = []
    for k in range(harmonics):
        if k == 0:
            area = HIGH * (times[2] - times[1]) + HIGH * (times[1] - times[0]) / 2 + HIGH * (times[3] - times[2]) / 2
            found.append(area / PERIOD)
            continue
        omega = 2 * math.pi * k / PERIOD
        found.append(-2 / (PERIOD * omega ** 2) * sum(change * numpy.exp(-1j * omega * at)
                                                      for at, change in zip(times, changes)))
    return numpy.array(found)


def agrees(computed, expected):
    return numpy.abs(computed - expected).max() <= 1e-4 * HIGH


def test_spectrum_of_a_trapezoid_matches_its_harmonics():
    times, changes = trapezoid(0.2 * NS, 0.6 * NS)
    count = round(PERIOD / noise.GRID)
    frequencies, phasors = noise.spectrum(sampled(times, count))
    assert frequencies[1] == pytest.approx(1 / PERIOD)
    assert frequencies[-1] == pytest.approx(1 / (2 * noise.GRID))
    harmonics = 200
    assert agrees(phasors[:harmonics], analytic(times, changes, harmonics))


def test_spectrum_check_catches_a_factor_of_two_and_a_swapped_edge():
    times, changes = trapezoid(0.2 * NS, 0.6 * NS)
    count = round(PERIOD / noise.GRID)
    _, phasors = noise.spectrum(sampled(times, count))
    expected = analytic(times, changes, 200)
    swapped = analytic(*trapezoid(0.6 * NS, 0.2 * NS), 200)
    assert not agrees(phasors[:200], 2 * expected)
    assert not agrees(phasors[:200], expected / 2)
    assert not agrees(phasors[:200], swapped)


def test_spectrum_of_a_cosine_reads_its_amplitude():
    count = 1000
    samples = 3e-6 + 2e-6 * numpy.cos(2 * math.pi * 7 * numpy.arange(count) / count)
    _, phasors = noise.spectrum(samples)
    assert phasors[0] == pytest.approx(3e-6)
    assert abs(phasors[7]) == pytest.approx(2e-6)
    assert numpy.abs(numpy.delete(phasors, [0, 7])).max() < 1e-15


def test_band_peaks_pick_the_largest_harmonic_in_each_band_in_either_order():
    frequencies = numpy.array([0.0, 20e6, 50e6, 200e6, 500e6, 2e9, 5e9])
    for amplitudes in ([0, 1, 3, 5, 2, 7, 4], [0, 3, 1, 2, 5, 4, 7]):
        assert noise.band_peaks(frequencies, numpy.array(amplitudes)) == [3, 5, 7]


def test_band_without_a_harmonic_fails():
    with pytest.raises(NoiseError, match="no harmonic"):
        noise.band_peaks(numpy.array([0.0, 20e6, 200e6]), numpy.array([0.0, 1.0, 1.0]))


# Energy

def test_energy_of_a_constant_power_and_of_a_ramp():
    times = numpy.array([0.0, 1 * NS, 3 * NS, 4 * NS])
    assert noise.energy(times, numpy.full(4, 2e-3), 0.5 * NS, 3.5 * NS) == pytest.approx(6e-12)
    assert noise.energy(times, times * 1e6, 0.0, 4 * NS) == pytest.approx(8e-12)


@pytest.mark.parametrize("start, stop", [(-1 * NS, 2 * NS), (1 * NS, 5 * NS), (2 * NS, 2 * NS)])
def test_energy_outside_the_waveform_fails(start, stop):
    with pytest.raises(NoiseError):
        noise.energy(numpy.array([0.0, 4 * NS]), numpy.ones(2), start, stop)


# Raw file

def raw(path, names, table, flags="real", points=None, cut=0):
    header = ["Title: stand-in", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {points if points is not None else len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = numpy.asarray(table, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])


def test_raw_file_is_read(tmp_path):
    raw(tmp_path / "waves.raw", ["time", "i(votadi)", "v(va)"], [[0.0, 1.0, 2.0], [1e-9, 3.0, 4.0]])
    waves = noise.read_raw(tmp_path / "waves.raw")
    assert waves["time"].tolist() == [0.0, 1e-9]
    assert waves["i(votadi)"].tolist() == [1.0, 3.0] and waves["v(va)"].tolist() == [2.0, 4.0]


@pytest.mark.parametrize("changes, words", [
    ({"cut": 8}, "bytes of data"), ({"points": 3}, "bytes of data"), ({"flags": "complex"}, "flags"),
    ({"names": ["time", "v(va)"]}, "variable names")])
def test_garbled_raw_file_fails(tmp_path, changes, words):
    names = changes.pop("names", ["time", "i(votadi)", "v(va)"])
    raw(tmp_path / "waves.raw", names, [[0.0, 1.0, 2.0], [1e-9, 3.0, 4.0]], **changes)
    if len(names) == 2:
        text = (tmp_path / "waves.raw").read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3")
        (tmp_path / "waves.raw").write_bytes(text)
    with pytest.raises(NoiseError, match=words):
        noise.read_raw(tmp_path / "waves.raw")


def test_missing_or_text_raw_file_fails(tmp_path):
    with pytest.raises(NoiseError, match="no waveform"):
        noise.read_raw(tmp_path / "waves.raw")
    (tmp_path / "waves.raw").write_text("Title: stand-in\nValues:\n")
    with pytest.raises(NoiseError, match="not a binary"):
        noise.read_raw(tmp_path / "waves.raw")


# Cutting a run's waveforms into cycles

def waveforms(run, vdd=1.2, wrong=None):
    """Ideal waveforms of a run on a 1 ns grid with every logic level right, or one node wrong."""
    times = numpy.arange(0.0, run.stop + 0.5 * NS, 1 * NS)
    levels = {name: numpy.zeros_like(times) for name in ("q_otadi", "q_buffer", "out", "out_n", "z")}
    for cycle, bit in enumerate(run.bits):
        inside = (times >= cycle * noise.CYCLE) & (times < (cycle + 1) * noise.CYCLE)
        for name in ("q_otadi", "q_buffer", "out", "z"):
            levels[name][inside] = bit * vdd
        levels["out_n"][inside] = (1 - bit) * vdd
    if wrong:
        levels[wrong] = vdd - levels[wrong]
    waves = {"time": times, **{f"v({name})": value for name, value in levels.items()}}
    waves["i(vsplit)"] = numpy.full_like(times, -1.5e-6)
    waves["i(vdriver)"] = numpy.full_like(times, -0.5e-6)
    waves["i(vbuffer)"] = numpy.full_like(times, -1e-6)
    waves["i(vva)"] = numpy.full_like(times, -1e-6)
    waves["v(va)"] = numpy.full_like(times, 0.5)
    waves["i(vramp)"] = -numpy.interp(times, [0, 300 * NS, 300 * NS + noise.RAMP_TIME], [0, 0, noise.RAMP_CURRENT])
    return waves


def test_cycles_are_cut_after_the_lead_in():
    run = Run("adamp_x4", "typ", (0, 1))
    found = noise.cycles(run, waveforms(run), 100, 2.0)
    assert len(found.otadi) == 1 and found.otadi[0].size == noise.SAMPLES
    assert found.otadi[0] == pytest.approx(2e-6)
    assert found.otadi_energy[0] == pytest.approx(1.2 * 2e-6 * noise.CYCLE)
    assert found.split_energy[0] == pytest.approx(1.2 * 1.5e-6 * noise.CYCLE)
    assert found.va_energy[0] == pytest.approx(0.5 * 1e-6 * noise.CYCLE)
    assert found.points == 100 and found.seconds == 2.0


@pytest.mark.parametrize("node", ["q_otadi", "q_buffer", "out", "out_n", "z"])
def test_cycle_with_a_wrong_level_fails(node):
    run = Run("adamp_x1", "slow", (1, 0))
    with pytest.raises(NoiseError, match=node):
        noise.cycles(run, waveforms(run, 1.08, wrong=node), 100, 2.0)


def test_cycles_without_a_vector_fail():
    run = Run("adamp_x1", "typ", (1, 1))
    waves = waveforms(run)
    del waves["i(vbuffer)"]
    with pytest.raises(NoiseError, match="i\\(vbuffer\\)"):
        noise.cycles(run, waves, 100, 2.0)


# Figures of one driver and corner

def pair_results(driver="adamp_x4", corner="typ", otadi=40e-6, buffer=1.8e-3):
    """Stand-in pair runs: a triangle of current in the window on each toggle, known energies."""
    shape = numpy.zeros(noise.SAMPLES)
    shape[100:111] = numpy.arange(11) / 10
    shape[111:131] = 1 - numpy.arange(1, 21) / 20
    results = {}
    for pair in noise.PAIRS:
        toggles = pair[0] != pair[1]
        energies = {"otadi": 30e-15 if toggles else 0.1e-15, "va": 67e-15 + pair[1] * 1e-15,
                    "buffer": (2900e-15 if pair == (0, 1) else 40e-15) if toggles else 0.2e-15}
        # split_x1 alone: 24 fJ a toggle and 0.1 fJ or 0.3 fJ in a cycle without one
        split = 24e-15 if toggles else (0.1e-15 if pair == (0, 0) else 0.3e-15)
        results[Run(driver, corner, pair)] = Cycles(
            [otadi * shape * toggles], [buffer * shape * toggles * (1 if pair == (0, 1) else -0.2)],
            [numpy.zeros(noise.SAMPLES)], [energies["otadi"]], [energies["va"]], [energies["buffer"]],
            noise.RAMP_CURRENT, RAMP_SLOPE * 1.001, 4000, 8.0, [split])
    return results


def test_figures_of_stand_in_pairs():
    bits = noise.pattern()
    found, currents = noise.figures("adamp_x4", "typ", pair_results(), bits)
    assert currents["otadi"].size == 64 * noise.SAMPLES
    assert found.buffer == "sg13g2_buf_8" and found.load_pf == 2.0 and found.activity == 0.5
    assert found.otadi_peak == pytest.approx(40e-6) and found.buffer_peak == pytest.approx(1.8e-3)
    assert found.otadi_slope == pytest.approx(40e-6 / 10 / noise.GRID)
    assert found.peak_ratio == pytest.approx(40e-6 / 1.8e-3)
    ones = sum(bits)
    assert found.va_random == pytest.approx(67e-15 + ones / 64 * 1e-15)
    assert found.otadi_random == pytest.approx((32 * 30e-15 + 32 * 0.1e-15) / 64)
    assert found.buffer_random == pytest.approx((16 * 2900e-15 + 16 * 40e-15 + 32 * 0.2e-15) / 64)
    assert found.otadi_toggle == pytest.approx(30e-15)
    assert found.buffer_toggle == pytest.approx((2900e-15 + 40e-15) / 2)
    assert found.va_toggle == pytest.approx(67.5e-15)
    assert found.ramp_error == pytest.approx(0.001)
    assert found.split_random == pytest.approx((32 * 24e-15 + 16 * 0.1e-15 + 16 * 0.3e-15) / 64)
    assert found.split_idle == pytest.approx(0.2e-15 / noise.CYCLE)


def test_figures_without_split_x1_apart_fail():
    results = pair_results()
    results[Run("adamp_x4", "typ", (1, 1))].split_energy.clear()
    with pytest.raises(NoiseError, match="noise-adamp_x4-typ-11: no kept cycle of split_energy"):
        noise.figures("adamp_x4", "typ", results)


def test_figures_without_one_pair_run_fail():
    results = pair_results()
    del results[Run("adamp_x4", "typ", (1, 0))]
    with pytest.raises(NoiseError, match="noise-adamp_x4-typ-10: no result"):
        noise.figures("adamp_x4", "typ", results)


def test_figures_of_a_silent_side_fail():
    with pytest.raises(NoiseError, match="buffer side draws no current"):
        noise.figures("adamp_x4", "typ", pair_results(buffer=0.0))


def test_report_and_csv_state_a_ratio_over_the_limit(tmp_path):
    results = pair_results("adamp_x1", "slow", otadi=50e-6, buffer=0.5e-3 * (1 - 1e-4))
    bits = noise.pattern()
    found, _ = noise.figures("adamp_x1", "slow", results, bits)
    assert found.peak_ratio > noise.RATIO_LIMIT
    text = noise.report([found], results, bits, "python -m otadi.study.noise", 10.0, 30.0)
    assert "adamp_x1 at slow: peak ratio 0.10001 is over 0.1" in text
    assert noise.EXCLUDED in text and "75.12 kHz" in text and "seed 0" in text
    noise.write_csv(tmp_path / "noise.csv", [found])
    with open(tmp_path / "noise.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 1 and rows[0]["driver"] == "adamp_x1" and rows[0]["corner"] == "slow"
    assert float(rows[0]["peak_ratio"]) == pytest.approx(found.peak_ratio)
    assert float(rows[0]["otadi_vdd_energy_bit_fj_activity_1"]) == pytest.approx(30.0)


def test_report_of_ratios_at_the_limit_names_none_over():
    results = pair_results("adamp_x4", "typ", otadi=0.18e-3, buffer=1.8e-3)
    found, _ = noise.figures("adamp_x4", "typ", results)
    text = noise.report([found], results, noise.pattern(), "command", 10.0, 30.0)
    assert found.peak_ratio == pytest.approx(0.1) and "Every ratio is within 0.1." in text


# Direct check

def direct_cycles(results, bits, change=None):
    first = bits[:noise.DIRECT_BITS]
    pairs = noise.pairs_of(first, bits[-1])
    kept = {name: [numpy.copy(getattr(results[Run("adamp_x4", "typ", pair)], name)[0]) for pair in pairs]
            for name in ("otadi", "buffer", "va", "otadi_energy", "va_energy", "buffer_energy")}
    if change:
        change(kept)
    return Cycles(**kept, ramp_peak=noise.RAMP_CURRENT, ramp_slope=RAMP_SLOPE, points=190000, seconds=400.0)


def test_direct_run_equal_to_the_pairs_shows_no_difference():
    results, bits = pair_results(), noise.pattern()
    found = noise.differences(direct_cycles(results, bits), results, bits)
    assert all(difference.largest == 0 for difference in found)
    assert len(found) == 15


def test_direct_difference_of_one_sample_and_one_energy():
    results, bits = pair_results(), noise.pattern()

    def change(kept):
        kept["otadi"][3][105] += 4e-6
        kept["va_energy"][5] *= 1.03

    found = {difference.figure: difference for difference in
             noise.differences(direct_cycles(results, bits, change), results, bits)}
    direct = direct_cycles(results, bits, change)
    per_bit = numpy.mean(direct.va_energy)
    assert found["otadi current of a cycle"].largest == pytest.approx(4e-6)
    assert found["va energy of a cycle"].share == pytest.approx(direct.va_energy[5] * 0.03 / 1.03 / per_bit)
    assert found["va energy per bit"].share == pytest.approx(found["va energy of a cycle"].share / 8)
    assert found["buffer current of a cycle"].largest == 0


@pytest.mark.parametrize("share, faults", [(0.0199, 0), (0.0201, 1)])
def test_direct_limit(share, faults):
    found = [noise.Difference("otadi peak current", "current", share * 80e-6, 80e-6),
             noise.Difference("va energy per bit", "energy", 0.001 * 67e-15, 67e-15)]
    assert len(noise.direct_faults(found)) == faults
    assert len(noise.direct_faults(found[::-1])) == faults


def test_direct_difference_that_cannot_be_judged_fails():
    assert noise.direct_faults([noise.Difference("otadi peak current", "current", math.nan, 80e-6)])


def test_direct_run_of_another_length_fails():
    results, bits = pair_results(), noise.pattern()

    def change(kept):
        kept["buffer"].pop()

    with pytest.raises(NoiseError, match="kept"):
        noise.differences(direct_cycles(results, bits, change), results, bits)


# Decks

def test_pair_deck_fills_the_bench():
    run = Run("adamp_x4", "slow", (1, 0))
    text = ngspice.render(noise.BENCH.read_text(), noise.values(run, ngspice.kit()))
    assert "Xbuffer z q_buffer vdd_buffer 0 sg13g2_buf_8" in text
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".temp 125" in text
    assert "tran 1e-11 4.16e-07 0 2.08333e-09" in text
    grid = text.split("Vgrid grid 0 pwl(", 1)[1].split(")", 1)[0].split()
    times = [float(value) for value in grid if value != "+"][::2]
    assert len(times) == 801 and times[0] == pytest.approx(208 * NS) and times[-1] == pytest.approx(216 * NS)
    va = text.split("Vva va 0 pwl(", 1)[1].split(")", 1)[0]
    assert "2.16e-07 0" in va and "3.16e-07 1.08" in va and "4.16e-07 0" in va


@pytest.mark.parametrize("driver, buffer, load", [("adamp_x1", "sg13g2_buf_2", "5e-13"),
                                                  ("adamp_x2", "sg13g2_buf_4", "1e-12"),
                                                  ("adamp_x4", "sg13g2_buf_8", "2e-12"),
                                                  ("adamp_x8", "sg13g2_buf_16", "4e-12")])
def test_each_drive_against_its_buffer_at_its_rated_load(driver, buffer, load):
    text = ngspice.render(noise.BENCH.read_text(), noise.values(Run(driver, "typ", (0, 1)), ngspice.kit()))
    assert f"Xbuffer z q_buffer vdd_buffer 0 {buffer}" in text and f"Xdriver y_far y_n_far out out_n va " \
        f"vdd_driver 0 {driver}" in text and "Xsplit q_otadi y y_n vdd_split 0 split_x1" in text
    assert f"Cout out 0 {load}" in text and f"Cz z 0 {load}" in text


def test_description_and_kit_disagreeing_on_the_buffer_stops(monkeypatch):
    monkeypatch.setattr(noise, "buffer_for", lambda load: "sg13g2_buf_4" if load == 2.0 else "sg13g2_buf_8")
    with pytest.raises(NoiseError, match="adamp_x4: the description's comparison buffer sg13g2_buf_8 is not "
                                         "sg13g2_buf_4, the smallest kit buffer for 2 pF"):
        noise.comparison("adamp_x4")
    with pytest.raises(NoiseError, match="adamp_x2: the description's comparison buffer sg13g2_buf_4 is not "
                                         "sg13g2_buf_8"):
        noise.comparison("adamp_x2")


def test_direct_deck_takes_the_fine_step_throughout():
    bits = noise.pattern()
    run = noise.direct_run(bits)
    assert run.bits == (bits[-1], *bits[:8]) and run.kept == 8
    text = ngspice.render(noise.BENCH.read_text(), noise.values(run, ngspice.kit()))
    assert "tran 1e-11 1.872e-06 0 1e-11" in text and "sg13g2_buf_8" in text


def test_data_change_after_each_clock_edge():
    points = noise.data((1, 0, 0, 1), 1.2)
    assert points[0] == (0.0, 1.2)
    changes = points[1::2]
    assert [at for at, _ in changes] == pytest.approx([4 * NS, 212 * NS, 420 * NS])
    clock = noise.clock(2, 1.2)
    assert clock[1:5] == [(1 * NS, 0.0), (1 * NS + noise.EDGE, 1.2), (5 * NS, 1.2), (5 * NS + noise.EDGE, 0.0)]


def stand_ins(tmp_path, names=("split_x1", "adamp_x1", "adamp_x4")):
    """The schematic netlists in place of the extracted ones."""
    folder = tmp_path / "extracted"
    folder.mkdir(exist_ok=True)
    for name in names:
        shutil.copy(ROOT / "cells" / f"{name}.spice", folder / f"{name}.spice")
    return folder


def test_extracted_netlist_with_other_ports_fails(tmp_path):
    folder = stand_ins(tmp_path, ("split_x1",))
    (folder / "adamp_x1.spice").write_text(".subckt adamp_x1 A_N A Y Y_N VA VDD VSS\n.ends\n")
    with pytest.raises(NoiseError, match="ports A A_N Y Y_N VA VDD VSS"):
        noise.extracted("adamp_x1", folder)


# Command line

@pytest.mark.parametrize("argv, words", [
    (["--jobs", "0"], "--jobs 0"),
    (["--driver", "adamp_x3"], "invalid choice"),
    (["--corner", "fast"], "invalid choice"),
    (["--direct", "--driver", "adamp_x1"], "takes no --driver"),
    (["--bogus"], "unrecognized"),
])
def test_bad_argument_stops_with_one_line(tmp_path, capsys, argv, words):
    assert noise.main(["--out", str(tmp_path / "out"), *argv]) == 2
    error = capsys.readouterr().err
    assert words in error and len(error.strip().splitlines()) == 1


def test_wrong_kit_stops(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert noise.main(["--out", str(tmp_path / "out"), "--extracted", str(stand_ins(tmp_path))]) == 1
    assert "no kit" in capsys.readouterr().err


def test_missing_netlist_stops_and_writes_no_csv(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    (out / "noise.csv").write_text("stale\n")
    folder = stand_ins(tmp_path, ("split_x1", "adamp_x1"))
    assert noise.main(["--out", str(out), "--extracted", str(folder)]) == 1
    error = capsys.readouterr().err
    assert "adamp_x2.spice: no extracted netlist" in error and len(error.strip().splitlines()) == 1
    assert not (out / "noise.csv").exists()


@pytest.mark.parametrize("body, words", [
    ("exit 3", "status 3"),
    ("echo 'points = 4000'", "0 accepted-point counts"),
    ("echo 'points = 4000'\necho 'Accepted timepoints = 4000'", "no waveform file"),
    ("echo 'points = 4000'\necho 'Error: singular matrix'", "singular"),
    ("echo 'points ='", "points"),
])
def test_failed_run_stops_and_writes_no_csv(tmp_path, capsys, body, words):
    out = tmp_path / "out"
    argv = ["--out", str(out), "--extracted", str(stand_ins(tmp_path)), "--driver", "adamp_x1", "--corner", "typ",
            "--jobs", "2"]
    assert noise.main(argv, command=stub(tmp_path, body)) == 1
    error = capsys.readouterr().err
    assert words in error and len(error.strip().splitlines()) == 1
    assert not (out / "noise.csv").exists()


def test_pair_run_on_the_kit(tmp_path):
    """One bit pair of adamp_x1 at typ on the schematic netlists through ngspice and the raw file."""
    run = Run("adamp_x1", "typ", (1, 0))
    found = noise.simulate(run, tmp_path / "runs", stand_ins(tmp_path, ("split_x1", "adamp_x1")))
    assert found.ramp_error < 1e-6
    assert len(found.otadi) == 1 and found.otadi[0].size == noise.SAMPLES
    assert 1e-6 < noise.peak(found.otadi[0]) < noise.peak(found.buffer[0]) < 2e-3
    assert 1e-15 < found.otadi_energy[0] < 100e-15 and 5e-15 < found.va_energy[0] < 50e-15
    assert found.points > 800


def level_waves(run, cycle, vdd, offsets):
    """Waveforms flat at each node's expected level plus its offset in shares of VDD."""
    bit = run.bits[cycle]
    expected = {"q_otadi": bit, "q_buffer": bit, "out": bit, "out_n": 1 - bit, "z": bit}
    times = numpy.array([0.0, noise.CYCLE * len(run.bits)])
    return {"time": times, **{f"v({node})": numpy.full(2, (level + offsets.get(node, 0.0)) * vdd)
                              for node, level in expected.items()}}


@pytest.mark.parametrize("node", ["q_otadi", "out", "out_n", "z"])
@pytest.mark.parametrize("offset, fails", [(0.099, False), (-0.099, False), (0.101, True), (-0.101, True)])
def test_levels_within_a_tenth_of_vdd(node, offset, fails):
    run = Run("adamp_x4", "typ", (0, 1))
    waves = level_waves(run, 1, 1.2, {node: offset})
    if fails:
        with pytest.raises(noise.NoiseError, match=f"cycle 1: {node} is at"):
            noise.check_levels(run, waves, 1, 1.2)
    else:
        noise.check_levels(run, waves, 1, 1.2)


# A candidate's netlist in place of the extracted folder's

def test_candidate_netlist_is_taken_from_its_own_path(tmp_path):
    folder = stand_ins(tmp_path, ("split_x1",))
    candidate = tmp_path / "candidate" / "adamp_x4.spice"
    candidate.parent.mkdir()
    shutil.copy(ROOT / "cells" / "adamp_x4.spice", candidate)
    assert noise.extracted("adamp_x4", folder, candidate).startswith(candidate.read_text()[:20])
    with pytest.raises(NoiseError, match="adamp_x4.spice: no extracted netlist"):
        noise.extracted("adamp_x4", folder)


def test_candidate_netlist_missing_or_with_other_ports_fails(tmp_path):
    with pytest.raises(NoiseError, match="nothing.spice: no extracted netlist"):
        noise.extracted("adamp_x4", tmp_path, tmp_path / "nothing.spice")
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt adamp_x4 A A_N Y_N Y VA VDD VSS\n.ends\n")
    with pytest.raises(NoiseError, match="ports A A_N Y Y_N VA VDD VSS"):
        noise.extracted("adamp_x4", tmp_path, wrong)


def test_candidate_runs_are_named_apart_and_read_apart():
    plain = noise.pair_runs("adamp_x4", "typ")
    other = noise.pair_runs("adamp_x4", "typ", "/candidate/adamp_x4.spice", "n0.96")
    assert plain[1].name == "noise-adamp_x4-typ-01" and other[1].name == "noise-adamp_x4-n0.96-typ-01"
    results = {Run(**{**vars(run), "netlist": "/candidate/adamp_x4.spice", "variant": "n0.96"}): cycles
               for run, cycles in pair_results().items()}
    found, _ = noise.figures("adamp_x4", "typ", results, None, "/candidate/adamp_x4.spice", "n0.96")
    assert found.otadi_peak == pytest.approx(40e-6)
    with pytest.raises(NoiseError, match="noise-adamp_x4-typ-00: no result"):
        noise.figures("adamp_x4", "typ", results)
