"""otadi sweep: arguments, runs on a stand-in ngspice, and the energy integral against C V^2."""
import csv
import sys
from pathlib import Path

import pytest

from conftest import stub
from otadi.cells import cell as describe
from otadi.char import CORNERS
from otadi.char.arcs import Setting
from otadi.char.decks import Measures, Run, SWEEP, SOLVERS
from otadi.char.runner import Group, Workers, single
from otadi.study import fit, sweep

ROOT = Path(__file__).resolve().parent.parent
FAKE = Path(__file__).parent / "cases" / "fake_sweep_ngspice.py"
SUBCIRCUIT = ".subckt {name} A A_N Y Y_N VA VDD VSS\n.ends\n"


@pytest.fixture
def arguments_only(tmp_path):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    return build, tmp_path / "out", stub(tmp_path, "exit 1")


@pytest.fixture
def folders(tmp_path, fake_kit):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    (build / "extracted" / "adamp_x1.spice").write_text(SUBCIRCUIT.format(name="adamp_x1"))
    command = stub(tmp_path, f'exec {sys.executable} {FAKE} "$@"')
    return build, tmp_path / "out", command


def run(folders, *extra):
    build, out, command = folders
    argv = ["adamp_x1", "--load", "1p", "--ramp", "1n:1u", "--points", "7", "--build", str(build), "--no-extract",
            "--out", str(out), "--jobs", "2", *extra]
    return sweep.main(argv, command=command)


# Arguments

@pytest.mark.parametrize("cell, extra, words", [
    ("nokit_x1", [], "cell nokit_x1: unknown cell"),
    ("adamp2_x8", [], "cell adamp2_x8: cell 'adamp2_x8' is in the plan but not drawn yet"),
    ("split_x1", [], "cell split_x1: no power-clock pin"),
    ("vatap", [], "cell vatap: no output to load"),
    ("adamp_x1", ["--load", "2q"], "--load 2q: not a number"),
    ("adamp_x1", ["--load", "0p"], "--load 0p: not positive"),
    ("adamp_x1", ["--ramp", "200n:0.5n"], "--ramp 200n:0.5n: the first ramp must be shorter"),
    ("adamp_x1", ["--ramp", "10n:10n"], "--ramp 10n:10n: the first ramp must be shorter"),
    ("adamp_x1", ["--ramp", ":"], "--ramp :: give the shortest and longest"),
    ("adamp_x1", ["--ramp", ""], "--ramp : give the shortest and longest"),
    ("adamp_x1", ["--ramp", "0.5n"], "--ramp 0.5n: give the shortest and longest"),
    ("adamp_x1", ["--ramp", "0.099n:200n"], "--ramp 0.099n:200n: outside 0.1 ns to 1 us"),
    ("adamp_x1", ["--ramp", "0.5n:1.001u"], "--ramp 0.5n:1.001u: outside 0.1 ns to 1 us"),
    ("adamp_x1", ["--points", "2"], "--points 2: at least 3"),
    ("adamp_x1", ["--points", "seven"], "--points seven: at least 3"),
    ("adamp_x1", ["--wave", "square"], "--wave square: sine, trapezoid or both"),
    ("adamp_x1", ["--corner", "fast"], "--corner fast: not a corner"),
    ("adamp_x1", ["--coupling", "1"], "--coupling 1: outside 0 to 1"),
    ("adamp_x1", ["--coupling", "-0.1"], "--coupling -0.1: outside 0 to 1"),
    ("adamp_x1", ["--coupling", "a third"], "--coupling a third: not a number"),
    ("adamp_x1", ["--jobs", "0"], "--jobs 0: at least 1"),
])
def test_bad_argument_stops_with_one_line(arguments_only, capsys, cell, extra, words):
    build, out, command = arguments_only
    argv = [cell, "--load", "1p", "--ramp", "1n:1u", *extra, "--build", str(build), "--no-extract", "--out", str(out)]
    status = sweep.main(argv, command=command)
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 2
    assert len(error) == 1 and error[0].startswith("otadi sweep: ") and words in error[0]
    assert not out.exists()


def test_missing_netlist_names_the_cell(folders, capsys):
    build, out, _ = folders
    (build / "extracted" / "adamp_x1.spice").unlink()
    assert run(folders) == 1
    assert "adamp_x1 at typ, every figure: no extracted netlist" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("text, value", [("2p", 2e-12), ("2pF", 2e-12), ("500f", 5e-13), ("0.5p", 5e-13),
                                         ("1e-12", 1e-12)])
def test_load_with_prefix(text, value):
    assert sweep.quantity(text, "F", "--load") == pytest.approx(value)


def test_ramps_log_spaced_with_both_ends():
    ramps = sweep.spaced(0.5, 200.0, 17)
    assert len(ramps) == 17 and ramps[0] == 0.5 and ramps[-1] == 200.0
    ratios = [later / earlier for earlier, later in zip(ramps, ramps[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-6)


# Runs on the stand-in

def test_sweep_writes_table_fit_and_plot(folders, capsys):
    build, out, _ = folders
    assert run(folders, "--coupling", "0.3") == 0
    printed = capsys.readouterr().out
    assert printed.count("sweep adamp_x1 at typ, 1 pF, 0.3 coupled, sine, T = ") == 7
    rows = list(csv.DictReader((out / "adamp_x1_typ_1pF_coupled0.3.csv").read_text().splitlines()))
    assert len(rows) == 14 and {row["wave"] for row in rows} == {"sine", "trapezoid"}
    for row in rows:
        full = float(row["ramp_ns"])
        assert float(row["va_fj"]) == pytest.approx(2 * 1e-12 * 1.2 ** 2 * 1e-9 / (full * 1e-9) * 1e15, rel=1e-5)
        assert float(row["energy_fj"]) == pytest.approx(float(row["va_fj"]) + 1.0, rel=1e-6)
    (found,) = [row for row in csv.DictReader((out / "adamp_x1_typ_1pF_coupled0.3.fit.csv").read_text().splitlines())
                if row["wave"] == "trapezoid"]
    assert float(found["resistance_ohm"]) == pytest.approx(1000.0, rel=1e-4)
    assert float(found["capacitance_ff"]) == pytest.approx(1000.0, rel=1e-3)
    assert (out / "adamp_x1_typ_1pF_coupled0.3.png").stat().st_size > 0
    points = fit.read_points(out / "adamp_x1_typ_1pF_coupled0.3.csv", "adamp_x1", "typ", "sine", 0.3)
    assert [full * 1e9 for full, _ in points] == pytest.approx(sweep.spaced(1.0, 1000.0, 7), rel=1e-5)


@pytest.mark.parametrize("fault, match, words", [
    ("silent", r"trapezoid, T = 10 ns$", "adamp_x1 at typ, 1 pF, trapezoid, T = 10 ns: "),
    ("negative", r"sine, T = 1000 ns$", "adamp_x1 at typ, 1 pF, sine, T = 1000 ns: energy"),
], ids=["no energy", "energy not positive"])
def test_bad_point_stops_with_one_line_naming_it(folders, capsys, monkeypatch, fault, match, words):
    monkeypatch.setenv("FAKE_SWEEP", fault)
    monkeypatch.setenv("FAKE_SWEEP_MATCH", match)
    build, out, _ = folders
    assert run(folders) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith(f"otadi sweep: {words}")
    if fault == "negative":
        assert error[0].endswith("is not positive")
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("error, finer", [(0.2, 2), (0.8, 4)])
def test_wave_that_misses_the_step_check_runs_again_finer(folders, capsys, monkeypatch, error, finer):
    # With 0.2 the base run is 18% off its 4 times finer reference and 5% at twice the step; with 0.8 it needs 4 times
    monkeypatch.setenv("FAKE_SWEEP", "coarse")
    monkeypatch.setenv("FAKE_SWEEP_MATCH", "sine")
    monkeypatch.setenv("FAKE_SWEEP_ERROR", str(error))
    build, out, _ = folders
    assert run(folders) == 0
    printed = capsys.readouterr().out
    assert "so the sine sweep runs again at 2 times finer" in printed
    assert ("so the sine sweep runs again at 4 times finer" in printed) is (finer == 4)
    fits = {row["wave"]: row for row in csv.DictReader((out / "adamp_x1_typ_1pF.fit.csv").read_text().splitlines())}
    assert fits["sine"]["finer"] == str(finer) and fits["trapezoid"]["finer"] == "1"
    rows = list(csv.DictReader((out / "adamp_x1_typ_1pF.csv").read_text().splitlines()))
    for row in rows:
        right = 2 * 1e-12 * 1.2 ** 2 * 1e-9 / (float(row["ramp_ns"]) * 1e-9) * 1e15
        shift = 1 + error / finer ** 2 if row["wave"] == "sine" else 1
        assert float(row["va_fj"]) == pytest.approx(right * shift, rel=1e-5)


def test_wave_that_misses_the_step_check_at_four_times_finer_stops(folders, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_SWEEP", "coarse")
    monkeypatch.setenv("FAKE_SWEEP_MATCH", "sine")
    monkeypatch.setenv("FAKE_SWEEP_ERROR", "4")
    build, out, _ = folders
    assert run(folders) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "sine, T = " in error[0] and "at 4 times finer is not within 5%" in error[0]
    assert not out.exists() or not any(out.iterdir())


# Hand comparison: the energy integral against C V^2 of a static cell

def test_energy_integral_against_c_v_squared(tmp_path):
    """split_x1 switches 0.2 pF on Y and on Y_N for each edge of A, so one cycle of A takes 2 C V^2 from VDD."""
    netlist = ROOT / "build" / "extracted" / "split_x1.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist {netlist}; run signoff extract signoff/otadi.toml split_x1")
    corner = CORNERS["typ"]
    load, vdd = 0.2, corner.vdd
    setting = Setting(describe("split_x1"), corner, netlist.read_text(), (load,))
    measures = Measures(vdd)
    measures.power("pvdd", ["VDD"])
    measures.energy("vdd_energy", "pvdd", 0.0, 100.0)
    waves = {"A": [(1.0, 0.0), (1.05, vdd), (50.0, vdd), (50.05, 0.0)]}
    step = SOLVERS[SWEEP].largest_step(0.05)
    run_ = Run("split_x1 at typ, one cycle of A", SWEEP, waves, {"Y": load, "Y_N": load}, 100.0, step,
               tuple(measures.lines), tuple(measures.names))
    workers = Workers(tmp_path, 1)
    ((values,),) = workers.map([Group(setting, SWEEP, [single(run_)], [None])])
    hand = 2 * load * 1e-12 * vdd ** 2 * 1e12
    # Internal nodes and crowbar current add a few percent; a factor of 2 or a half C V^2 fails
    print(f"split_x1 one cycle of A: {values['vdd_energy']:.4g} pJ from VDD against 2 C V^2 = {hand:.4g} pJ")
    assert 1.0 <= values["vdd_energy"] / hand <= 1.10


# Limits of the arguments, just inside

@pytest.mark.parametrize("text, expected", [("0.1n:1u", (0.1, 1000.0)), ("100p:1000n", (0.1, 1000.0)),
                                            ("0.5n:200n", (0.5, 200.0))])
def test_ramp_range_just_inside(text, expected):
    assert sweep.ramp_range(text) == pytest.approx(expected)


def test_three_points_and_coupling_just_under_one(folders):
    assert run(folders, "--points", "3", "--coupling", "0.999") == 0


# Step check against finer runs

def checked_result(coarse, fine, finest):
    plan = sweep.Plan(describe("adamp_x1"), CORNERS["typ"], 0.5, 0.0, ("trapezoid",), (10.0, 20.0, 40.0), "")
    result = sweep.Result(plan)
    for full in plan.ramps:
        result.points["trapezoid", full] = (coarse, 0.0, 0.0)
    for full in sweep.checked(plan.ramps):
        result.references += [("trapezoid", full, 4.0, fine), ("trapezoid", full, 16.0, finest)]
    return result


@pytest.mark.parametrize("coarse", [104.9, 95.1])
def test_energy_within_five_percent_of_four_times_finer(coarse):
    sweep.check_references(checked_result(coarse, 100.0, 100.0))


@pytest.mark.parametrize("coarse", [105.1, 94.9])
def test_energy_past_five_percent_of_four_times_finer_stops(coarse):
    with pytest.raises(sweep.SweepError, match=r"adamp_x1 at typ, 0.5 pF, trapezoid, T = 20 ns: energy .* not within 5%"):
        sweep.check_references(checked_result(coarse, 100.0, 100.0))


@pytest.mark.parametrize("finest", [101.9, 98.1])
def test_reference_within_two_percent_of_sixteen_times_finer(finest):
    sweep.check_references(checked_result(100.0, 100.0, finest))


@pytest.mark.parametrize("finest", [102.1, 97.9])
def test_reference_past_two_percent_of_sixteen_times_finer_stops(finest):
    with pytest.raises(sweep.SweepError, match="the 4 times finer energy .* not within 2%"):
        sweep.check_references(checked_result(100.0, 100.0, finest))


def test_checked_ramps_are_the_middle_and_the_longest():
    assert sweep.checked((1.0, 2.0, 4.0, 8.0, 16.0)) == (4.0, 16.0)
    assert sweep.checked((1.0, 2.0)) == (2.0,)


# Resistance and the model ratio

def resistance_answers(currents):
    plan = sweep.Plan(describe("adamp_x1"), CORNERS["typ"], 0.5, 0.0, ("trapezoid",), (10.0,), "")
    runs = sweep.resistance_runs(plan)
    return plan, [(run, {"current_ua": current}) for run, current in zip(runs, currents)]


def test_mean_resistance_of_the_levels():
    levels = sweep.RESISTANCE_LEVELS
    # 1 kohm at every level but the first, 3 kohm there, and 0.5 uA of leakage that cancels
    currents = []
    for step in range(levels):
        resistance = 3000.0 if step == 0 else 1000.0
        currents += [0.5 + 1e6 * sweep.OFFSET / resistance, 0.5 - 1e6 * sweep.OFFSET / resistance]
    plan, answers = resistance_answers(currents)
    assert sweep.mean_resistance(plan, answers) == pytest.approx((3000.0 + 1000.0 * (levels - 1)) / levels)


def test_t_gate_that_is_not_on_stops():
    plan, answers = resistance_answers([0.1, 0.1] * sweep.RESISTANCE_LEVELS)
    with pytest.raises(sweep.SweepError, match="T-gate to Y at .* V, VA above: the T-gate carries 0 uA"):
        sweep.mean_resistance(plan, answers)


@pytest.mark.parametrize("low, high, worst", [(0.9, 1.05, 0.9), (0.95, 1.2, 1.2)])
def test_model_ratio_is_the_farthest_from_one(low, high, worst):
    plan = sweep.Plan(describe("adamp_x1"), CORNERS["typ"], 0.5, 0.0, ("trapezoid",), (10.0, 20.0, 40.0), "")
    result = sweep.Result(plan, resistance=1000.0, capacitance=1e-12)
    shape = sweep.model(result, "trapezoid")
    for full, factor in zip(plan.ramps, (low, 1.0, high)):
        result.points["trapezoid", full] = (float(shape.energy(full * 1e-9)) * 1e15 * factor, 0.0, 0.0)
    result.fits = sweep.fits(result)
    assert sweep.model_ratio(result, "trapezoid") == pytest.approx(worst)
