"""The conventional row: envelope over the drive family, bracketing, window and inputs."""
import csv

import numpy as np
import pytest

from otadi.char import CORNERS
from otadi.study import conventional, energy, fit, sweep
from otadi.study.energy import FAMILY, FAMILY_LOADS

RAMPS = sweep.spaced(0.5, 1000.0, 17)
NS = 1e-9
FJ = 1e-15
RESISTANCE = 2300.0
SELF_FF = 40.0
FIXED_FJ = 7.0
PER_DRIVE_FJ = 1.0


def drive_of(name):
    return int(name.rsplit("_x", 1)[1])


def model(name, corner="typ", wave="trapezoid", load=0.5, resistance=RESISTANCE, leakage=0.0):
    drive = drive_of(name)
    return fit.Model(wave=wave, resistance=resistance / drive, capacitance=(load * 1e3 + SELF_FF * drive) * FJ,
                     vdd=CORNERS[corner].vdd, leakage_low=leakage, leakage_high=leakage,
                     low_window=sweep.LOW_WINDOW * NS)


def splitter(fixed=FIXED_FJ, per_drive=PER_DRIVE_FJ, idle=0.0):
    return {name: conventional.Splitter((fixed + per_drive * drive_of(name)) * FJ, idle) for name in FAMILY}


def write(folder, energy=None, noise_rows=None, slope_rows=None):
    """Sweep tables, slopes.csv and noise.csv of a family that follows the equations.

    energy(name, corner, wave, load, ramp) may replace a point's energy in fJ."""
    slopes = ["cell,corner,wave,load_pf,coupling,resistance_ohm,capacitance_ff,leakage_low_nw,leakage_high_nw"]
    for corner in ("typ", "slow"):
        for load in FAMILY_LOADS:
            for name in FAMILY:
                lines = [",".join(fit.HEADER)]
                for wave in fit.WAVES:
                    shape = model(name, corner, wave, load)
                    slopes.append(f"{name},{corner},{wave},{load:g},0,{shape.resistance!r},"
                                  f"{shape.capacitance / FJ!r},0,0")
                    for ramp in RAMPS:
                        value = float(shape.energy(ramp * NS)) / FJ
                        if energy:
                            value = energy(name, corner, wave, load, ramp, value)
                        lines.append(f"{name},{corner},{wave},{load:g},0,{ramp:g},{value!r},0,0,{value!r}")
                (folder / f"{name}_{corner}_{load:g}pF.csv").write_text("\n".join(lines) + "\n")
    (folder / "slopes.csv").write_text("\n".join(slope_rows or slopes) + "\n")
    noise = [f"driver,corner,{conventional.SPLIT_COLUMN},{conventional.IDLE_COLUMN}"]
    noise += noise_rows or NOISE
    (folder / "noise.csv").write_text("\n".join(noise) + "\n")


NOISE = [f"{name},{corner},{FIXED_FJ + PER_DRIVE_FJ * drive_of(name):g},0" for corner in ("typ", "slow")
         for name in FAMILY]


def read(path):
    return list(csv.DictReader(path.read_text().splitlines()))


# Envelope from the command

def test_family_following_the_equations_gives_the_expected_slope(tmp_path, capsys):
    write(tmp_path)
    assert conventional.main(["--out", str(tmp_path)]) == 0
    table = read(tmp_path / conventional.TABLE)
    assert len(table) == 2 * 2 * len(FAMILY_LOADS) * len(RAMPS)
    fits = read(tmp_path / conventional.FITS)
    assert len(fits) == 2 * 2 * len(FAMILY_LOADS)
    for row in fits:
        if row["load_pf"] != "0.5":
            continue
        assert row["fitted"] == "yes" and row["miss"] == ""
        assert float(row["measured"]) == pytest.approx(float(row["expected"]), abs=1e-4)
        # The splitter's fixed part flattens the envelope below the paper's -1/2
        assert -0.5 < float(row["measured"]) < 0
        assert float(row["splitter_fixed_fj"]) == pytest.approx(FIXED_FJ, rel=1e-3)
        assert float(row["splitter_per_drive_fj"]) == pytest.approx(PER_DRIVE_FJ, rel=1e-3)
    # Above R*C the largest drive is lowest at the shortest ramps and the smallest at the longest
    for row in table:
        total = min(float(row[f"{name}_fj"]) for name in FAMILY)
        assert float(row["envelope_fj"]) == pytest.approx(total, rel=1e-5)
        assert (row["region"] == "window") <= (row["lowest"] in ("adamp_x2", "adamp_x4"))
    first = [row for row in table if row["corner"] == "typ" and row["wave"] == "trapezoid" and row["load_pf"] == "0.5"]
    assert first[1]["lowest"] == "adamp_x8" and first[-1]["lowest"] == "adamp_x1"
    assert "adamp_x2" in {row["lowest"] for row in first if row["region"] == "window"}


def test_two_picofarads_reported_and_not_fitted(tmp_path, capsys):
    write(tmp_path)
    assert conventional.main(["--out", str(tmp_path)]) == 0
    for row in read(tmp_path / conventional.FITS):
        if row["load_pf"] == "2":
            assert row["fitted"] == "no, reported"
            assert row["measured"] == row["expected"] == row["first_ns"] == row["miss"] == ""
            assert row["lowest"].startswith("adamp_x8 0.5 to ")
    regions = {row["region"] for row in read(tmp_path / conventional.TABLE) if row["load_pf"] == "2"}
    assert "window" not in regions and "not fitted" in regions
    assert capsys.readouterr().out.count("2 pF: reported, not fitted") == 4


def test_family_that_does_not_bracket_is_a_miss(tmp_path, capsys):
    # adamp_x8 a thousand times cheaper than the rest at every T
    write(tmp_path, energy=lambda name, corner, wave, load, ramp, value: value if name == "adamp_x8" else value + 1e3,
          noise_rows=[f"{name},{corner},{0.001 if name == 'adamp_x8' else 5},0" for corner in ("typ", "slow")
                      for name in FAMILY])
    assert conventional.main(["--out", str(tmp_path)]) == 0
    fits = [row for row in read(tmp_path / conventional.FITS) if row["load_pf"] == "0.5"]
    assert all(row["measured"] == "" and row["points"] == "0" for row in fits)
    assert all(row["miss"] == "the family does not bracket the optimum at any T, the lowest is adamp_x8"
               for row in fits)
    assert all(row["region"].startswith("not bracketed") for row in read(tmp_path / conventional.TABLE))


# Envelope on its own

def family_points(values):
    """{name: [(T s, E J)]} from {name: [E fJ at each of the ramps]}."""
    ramps = (10.0, 30.0, 100.0, 300.0, 1000.0)
    return {name: [(ramp * NS, energy * FJ) for ramp, energy in zip(ramps, energies)]
            for name, energies in values.items()}


def small_models(tau_ns=0.1):
    return {name: fit.Model("trapezoid", tau_ns * NS / 1e-12, 1e-12, 1.2, 0.0, 0.0, 8e-9) for name in FAMILY}


NO_SPLITTER = {name: conventional.Splitter(0.0, 0.0) for name in FAMILY}


@pytest.mark.parametrize("second, fourth, lowest", [(20.0, 21.0, "adamp_x2"), (21.0, 20.0, "adamp_x4")])
def test_lowest_taken_in_either_order(second, fourth, lowest):
    points = family_points({"adamp_x1": [90, 80, 70, 60, 50], "adamp_x2": [50, 40, second, 40, 50],
                            "adamp_x4": [50, 40, fourth, 40, 50], "adamp_x8": [1, 40, 30, 60, 70]})
    result = conventional.envelope(points, small_models(), NO_SPLITTER, "test")
    middle = result.points[2]
    assert middle.lowest == lowest and middle.envelope == pytest.approx(20 * FJ)
    assert [point.lowest for point in result.points][::2] == ["adamp_x8", lowest, "adamp_x1"]


@pytest.mark.parametrize("share, inside", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_point_just_past_ten_rc(share, inside):
    # adamp_x2 lowest everywhere; its R*C puts 10 R*C at the second ramp times 1 / share
    points = family_points({"adamp_x1": [90] * 5, "adamp_x2": [10, 9, 8, 7, 6], "adamp_x4": [90] * 5,
                            "adamp_x8": [90] * 5})
    models = small_models()
    models["adamp_x2"] = fit.Model("trapezoid", 3.0 * NS / share / 1e-12, 1e-12, 1.2, 0.0, 0.0, 8e-9)
    result = conventional.envelope(points, models, NO_SPLITTER, "test")
    assert (result.points[1].region == "window") is inside
    assert result.points[0].region == "below 10 R*C"
    assert len(result.window) == (4 if inside else 3)


def test_splitter_leakage_bounds_the_window():
    points = family_points({"adamp_x1": [90] * 5, "adamp_x2": [10, 9, 8, 7, 6], "adamp_x4": [90] * 5,
                            "adamp_x8": [90] * 5})
    # 2 E_ramp is 0.29 fJ at 1 us, with 1 fJ of switching 1.29 fJ, ten times 64 pW over the 2008 ns cycle
    for idle, last in ((6.0e-11, "window"), (6.8e-11, "leakage-bound")):
        parts = {name: conventional.Splitter(1 * FJ + idle * 208 * NS, idle) for name in FAMILY}
        models = small_models()
        models["adamp_x2"] = fit.Model("trapezoid", 100.0, 1e-12, 1.2, 0.0, 0.0, 8e-9)
        result = conventional.envelope(points, models, parts, "test")
        assert result.points[-1].region == last


def test_leakage_bound_point_ends_the_window():
    points = family_points({"adamp_x1": [90] * 5, "adamp_x2": [10, 9, 8, 7, 6], "adamp_x4": [90] * 5,
                            "adamp_x8": [90] * 5})
    models = small_models()
    # 2 E_ramp is 0.96 fJ at 300 ns and 0.29 fJ at 1 us, and 120 pW of leakage takes 0.073 fJ and 0.24 fJ
    models["adamp_x2"] = fit.Model("trapezoid", 100.0, 1e-12, 1.2, 1.2e-10, 1.2e-10, 8e-9)
    result = conventional.envelope(points, models, NO_SPLITTER, "test")
    assert [point.region for point in result.points] == ["window"] * 4 + ["leakage-bound"]


def test_window_broken_by_an_end_member_ends_there():
    points = family_points({"adamp_x1": [90, 90, 1, 90, 90], "adamp_x2": [10, 9, 8, 7, 6], "adamp_x4": [90] * 5,
                            "adamp_x8": [90] * 5})
    result = conventional.envelope(points, small_models(), NO_SPLITTER, "test")
    assert [point.region for point in result.points] == ["window", "window", "not bracketed", "past the window",
                                                         "past the window"]
    assert "fewer than 3" in result.miss and "less than a decade" in result.miss


@pytest.mark.parametrize("idle", [0.0, 2e-9])
def test_splitter_is_added_to_each_drive_with_its_idle_power_over_the_cycle(idle):
    points = family_points({name: [50.0] * 5 for name in FAMILY})
    result = conventional.envelope(points, small_models(), splitter(idle=idle), "test")
    assert result.points[0].lowest == "adamp_x1"
    # 2 nW over the sweep's cycle of 2 T + 8 ns in place of the noise bench's 208 ns
    for point in result.points:
        shift = idle * (2 * point.ramp + 8 * NS - 208 * NS)
        assert point.totals["adamp_x8"] == pytest.approx((50 + FIXED_FJ + 8 * PER_DRIVE_FJ) * FJ + shift)


def test_total_that_is_not_positive_stops_naming_the_point():
    points = family_points({name: [50.0] * 5 for name in FAMILY})
    points["adamp_x4"][3] = (300 * NS, -1 * FJ)
    with pytest.raises(conventional.ConventionalError, match="test, adamp_x4, T = 300 ns: energy -1 fJ"):
        conventional.envelope(points, small_models(), NO_SPLITTER, "test")


def test_sweeps_without_shared_ramps_stop():
    points = family_points({name: [50.0] * 5 for name in FAMILY})
    points["adamp_x8"] = [(ramp * 1.01, energy) for ramp, energy in points["adamp_x8"]]
    with pytest.raises(conventional.ConventionalError, match="share 0 ramps"):
        conventional.envelope(points, small_models(), NO_SPLITTER, "test")


# Equations

def test_continuous_sizes_give_minus_one_half_without_a_fixed_part():
    ramps = np.geomspace(100, 1000, 7) * 1e-9
    shape = small_models(1.0)["adamp_x1"]
    assert fit.log_slope(ramps, conventional.continuous(ramps, shape, splitter(0.0))) == pytest.approx(-0.5, abs=0.01)
    flatter = fit.log_slope(ramps, conventional.continuous(ramps, shape, splitter()))
    assert -0.5 < flatter < -0.1


@pytest.mark.parametrize("fixed, per_drive", [(7.0, 1.0), (1.0, 7.0)])
def test_splitter_line_of_a_linear_family(fixed, per_drive):
    found = conventional.splitter_line({name: part.bit for name, part in splitter(fixed, per_drive).items()})
    assert found == pytest.approx((fixed * FJ, per_drive * FJ), rel=1e-9)


# Inputs

def drop(rows, prefix):
    return [row for row in rows if not row.startswith(prefix)]




@pytest.mark.parametrize("change, words", [
    (lambda folder: (folder / "noise.csv").unlink(), "no "),
    (lambda folder: write(folder, noise_rows=drop(NOISE, "adamp_x2,slow")), "0 rows of adamp_x2 at slow"),
    (lambda folder: write(folder, noise_rows=NOISE + NOISE[:1]), "2 rows of adamp_x1 at typ"),
    (lambda folder: write(folder, noise_rows=[row.replace("adamp_x8,typ,15", "adamp_x8,typ,x") for row in NOISE]),
     "is not a number"),
    (lambda folder: write(folder, noise_rows=[row.replace("adamp_x8,typ,15", "adamp_x8,typ,0") for row in NOISE]),
     "is not a positive number"),
    (lambda folder: write(folder, noise_rows=[row.replace("adamp_x2,slow,9,0", "adamp_x2,slow,9,inf")
                                              for row in NOISE]), "is not a finite number"),
    (lambda folder: (folder / "adamp_x8_slow_0.5pF.csv").unlink(), "adamp_x8_slow_0.5pF.csv"),
    (lambda folder: (folder / "adamp_x2_typ_2pF.csv").write_text(",".join(fit.HEADER) + "\n"), "no rows"),
    (lambda folder: (folder / "slopes.csv").unlink(), "no "),
    (lambda folder: (folder / "slopes.csv").write_text("cell,corner\nadamp_x1,typ\n"), "no column"),
    (lambda folder: (folder / "slopes.csv").write_text(
        "\n".join(drop((folder / "slopes.csv").read_text().splitlines(), "adamp_x4,slow,sine,0.5")) + "\n"),
     "0 rows of adamp_x4 at slow, sine, 0.5 pF"),
    (lambda folder: (folder / "slopes.csv").write_text(
        (folder / "slopes.csv").read_text().replace("adamp_x1,typ,trapezoid,0.5,0,2300.0", "adamp_x1,typ,trapezoid,"
                                                    "0.5,0,nan")), "is not a finite number"),
], ids=["no noise", "noise row missing", "noise row twice", "garbled splitter", "zero splitter", "idle not finite",
        "no sweep",
        "empty sweep", "no slopes", "slopes without columns", "slopes row missing", "resistance not finite"])
def test_bad_input_stops_with_one_line_and_no_table(tmp_path, capsys, change, words):
    write(tmp_path)
    change(tmp_path)
    assert conventional.main(["--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("conventional: ") and words in error and len(error.strip().splitlines()) == 1
    assert not (tmp_path / conventional.TABLE).exists() and not (tmp_path / conventional.FITS).exists()


def test_old_tables_do_not_stand_for_a_failed_run(tmp_path, capsys):
    write(tmp_path)
    assert conventional.main(["--out", str(tmp_path)]) == 0
    (tmp_path / "noise.csv").unlink()
    assert conventional.main(["--out", str(tmp_path)]) == 1
    assert not (tmp_path / conventional.TABLE).exists() and not (tmp_path / conventional.FITS).exists()


# The family's sweeps

def test_family_sweeps_share_the_ideal_grid():
    grid = sweep.spaced(*energy.RAMPS, energy.POINTS)
    found = {(case.cell, case.load, case.coupling): case.ramps for case in energy.cases()}
    assert len(found) == len(energy.cases())
    for load in FAMILY_LOADS:
        shared = set(grid)
        for name in FAMILY:
            ramps = found[name, load, 0.0]
            assert set(ramps) <= set(grid)
            shared &= set(ramps)
        # The row is fitted where every drive has a point, from 10 ns up
        if load == 0.5:
            assert sorted(shared) == [full for full in found["adamp_x2", 0.5, 0.0]]
            assert {full for full in grid if 10.0 <= full < grid[-1]} <= shared
        assert len(shared) >= 5
