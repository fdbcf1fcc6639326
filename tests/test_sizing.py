import dataclasses
import math

import pytest

from otadi import ngspice
from otadi.study import sizing
from otadi.cells import adamp
from otadi.schematic import spice
from otadi.study.sizing import CORNERS, Clamp, Run, SizingError
from conftest import stub


# Running

RUN = Run("tgate_dc", "adamp_x1", CORNERS["typ"])


def test_run_writes_the_tgate_netlist(fake_kit, tmp_path):
    body = "echo 'r_avg = 561\nr_peak = 1396\nvc_peak = 0.59\nr_mid = 1390'"
    values = sizing.run_deck(RUN, tmp_path / "runs", command=stub(tmp_path, body))
    assert values == {"r_avg": 561.0, "r_peak": 1396.0, "vc_peak": 0.59, "r_mid": 1390.0}
    assert ".subckt adamp_x1_tgate " in (tmp_path / "runs" / RUN.name / sizing.NETLIST).read_text()


def test_run_refuses_cell_bench_without_clamp(tmp_path):
    run = Run("bounce", "adamp_x1", CORNERS["slow"])
    with pytest.raises(SizingError, match="bounce-adamp_x1-slow: bench bounce needs a clamp"):
        sizing.run_deck(run, tmp_path / "runs", command=stub(tmp_path, "exit 0"))
    assert not (tmp_path / "runs").exists()


def test_main_without_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert sizing.main(["--out", str(tmp_path / "out")]) == 1
    assert "no kit" in capsys.readouterr().err


def test_tgate_dc_deck_runs_on_the_kit(tmp_path):
    values = sizing.run_deck(Run("tgate_dc", "adamp_x4", CORNERS["typ"]), tmp_path)
    # 561 ohm with the first 4 um / 8 um T-gate, and about 1.5 times the conductance with 7.68 um / 9.92 um
    assert 300 < values["r_avg"] < 450
    assert values["r_avg"] < values["r_peak"]


def test_cell_decks_run_on_the_kit(tmp_path):
    slow = CORNERS["slow"]
    bounce = sizing.run_deck(Run("bounce", "adamp_x1", slow, Clamp(1, 0.3)), tmp_path)
    assert bounce["driven"] == pytest.approx(slow.vdd, abs=0.01)
    assert 0.02 < bounce["bounce"] < 0.3
    clamp = sizing.run_deck(Run("clamp_dc", "adamp_x4", slow, Clamp(2, 0.5)), tmp_path)
    assert 500 < clamp["r_clamp"] < 5000


# Circuit from the description

def test_design_read_from_description():
    for drive in (1, 2, 4, 8):
        cell = sizing.description(f"adamp_x{drive}")
        assert sizing.design_clamp(cell) == Clamp(*adamp.CLAMPS[drive])
        assert sizing.rated_load(cell) == pytest.approx(adamp.RATED_LOAD_PF[drive] * 1e-12)


def test_tgate_netlist_holds_only_the_y_tgate():
    text = Run("tgate_dc", "adamp_x4", CORNERS["typ"]).netlist()
    cell_text = spice(sizing.description("adamp_x4"))
    assert ".subckt adamp_x4_tgate A A_N Y VA VDD VSS" in text
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert [line.split()[0] for line in devices] == ["XMN_Y", "XMP_Y"]
    assert all(line in cell_text for line in devices)


def test_bounce_netlist_takes_the_candidate_clamp():
    text = Run("bounce", "adamp_x4", CORNERS["slow"], Clamp(2, 0.4)).netlist()
    cell_text = spice(sizing.description("adamp_x4"))
    clamps = [line for line in text.splitlines() if line.startswith("XMC_")]
    assert len(clamps) == 2 and all(line.endswith("w=0.4u l=0.13u ng=1 m=2") for line in clamps)
    tgates = [line for line in text.splitlines() if line.startswith(("XMN_", "XMP_"))]
    assert len(tgates) == 4 and all(line in cell_text for line in tgates)


def test_description_change_reaches_the_decks(monkeypatch):
    monkeypatch.setattr(adamp, "NFET_FINGER", 0.6)
    monkeypatch.setitem(adamp.RATED_LOAD_PF, 4, 3.0)
    run = Run("tgate_step", "adamp_x4", CORNERS["typ"])
    assert "XMN_Y Y A VA VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=8" in run.netlist()
    assert run.values()["load"] == "3e-12"


def test_narrow_design_clamp_refused(monkeypatch, capsys):
    monkeypatch.setitem(adamp.CLAMPS, 1, (1, 0.29))
    with pytest.raises(SizingError, match="adamp_x1: clamp 1 x 0.29 um is not drawable"):
        sizing.plan(["slow"])
    assert sizing.main(["--corner", "slow"]) == 1
    assert "not drawable" in capsys.readouterr().err


def test_unequal_clamps_refused():
    cell = sizing.description("adamp_x1")
    devices = tuple(dataclasses.replace(d, width=0.4) if d.name == "MC_YN" else d for d in cell.devices)
    with pytest.raises(SizingError, match="differ"):
        sizing.design_clamp(dataclasses.replace(cell, devices=devices))


def test_missing_clamp_refused():
    cell = sizing.description("adamp_x1")
    devices = tuple(d for d in cell.devices if d.name != "MC_Y")
    with pytest.raises(SizingError, match="no device MC_Y"):
        sizing.design_clamp(dataclasses.replace(cell, devices=devices))


def test_tgate_reaching_another_net_refused():
    cell = sizing.description("adamp_x1")
    devices = tuple(dataclasses.replace(d, drain="Y_N") if d.name == "MP_Y" else d for d in cell.devices)
    with pytest.raises(SizingError, match="MP_Y reaches Y_N"):
        sizing.tgate(dataclasses.replace(cell, devices=devices))


def test_cell_without_rated_load_refused():
    cell = dataclasses.replace(sizing.description("adamp_x1"), rated_load_pf=0.0)
    with pytest.raises(SizingError, match="no rated load"):
        sizing.rated_load(cell)


def test_unknown_cell_refused():
    with pytest.raises(SizingError, match="unknown cell 'adamp_x3'"):
        Run("tgate_dc", "adamp_x3", CORNERS["typ"]).netlist()


def test_design_clamp_swept_when_not_listed(monkeypatch):
    monkeypatch.setitem(sizing.CLAMP_CANDIDATES, "adamp_x1", [Clamp(1, 0.5), Clamp(1, 0.4)])
    assert sizing.candidates("adamp_x1") == [Clamp(1, 0.3), Clamp(1, 0.4), Clamp(1, 0.5)]


# Decks

def test_every_planned_deck_renders():
    runs = sizing.plan(list(CORNERS))
    for run in runs:
        template = (sizing.BENCH_DIR / f"{run.bench}.cir").read_text()
        deck = ngspice.render(template, run.values())
        assert "{{" not in deck
        assert f".include {sizing.NETLIST}" in deck
        assert f".subckt {run.values()['subckt']} " in run.netlist()
    assert len({run.name for run in runs}) == len(runs)


# Clamp choice

SLOW, FAST = CORNERS["slow"].vdd, CORNERS["fast"].vdd


def sweep(*entries):
    return {clamp: {"slow": (slow, SLOW), "fast": (fast, FAST)} for clamp, slow, fast in entries}


def test_bounce_just_past_limit_fails():
    assert sizing.bounce_passes(0.108, 1.08)
    assert not sizing.bounce_passes(0.1081, 1.08)


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_smallest_passing_in_either_order(reverse):
    entries = [
        (Clamp(1, 0.74), 0.125, 0.07),
        (Clamp(2, 0.5), 0.105, 0.06),
        (Clamp(2, 0.74), 0.075, 0.04),
    ]
    if reverse:
        entries.reverse()
    assert sizing.choose_clamp(sweep(*entries)) == Clamp(2, 0.5)


def test_choose_rejects_bounce_just_past_limit_at_one_corner():
    entries = [(Clamp(1, 0.5), 0.05, 0.1321), (Clamp(1, 0.74), 0.05, 0.1319)]
    assert sizing.choose_clamp(sweep(*entries)) == Clamp(1, 0.74)


def test_choose_skips_narrow_pass_below_a_failure():
    entries = [(Clamp(1, 0.3), 0.106, 0.05), (Clamp(1, 0.35), 0.113, 0.05), (Clamp(1, 0.4), 0.103, 0.05)]
    assert sizing.choose_clamp(sweep(*entries)) == Clamp(1, 0.4)


@pytest.mark.parametrize("fingers, width", [(1, 0.75), (1, 0.29), (0, 0.5)])
def test_clamp_outside_finger_rule_refused(fingers, width):
    with pytest.raises(ValueError):
        Clamp(fingers, width)


@pytest.mark.parametrize("width", [0.3, 0.74])
def test_clamp_at_finger_limits_accepted(width):
    assert Clamp(1, width).width == width


def test_choose_needs_both_corners():
    partial = {Clamp(1, 0.5): {"slow": (0.01, SLOW)}}
    assert sizing.choose_clamp(partial) is None


def test_choose_none_when_widest_fails():
    entries = [(Clamp(1, 0.5), 0.05, 0.05), (Clamp(2, 0.74), 0.2, 0.05)]
    assert sizing.choose_clamp(sweep(*entries)) is None


def bounce_results(name, bounce_of):
    results = {}
    for clamp in sizing.candidates(name):
        for corner in sizing.BOUNCE_CORNERS:
            results[Run("bounce", name, CORNERS[corner], clamp)] = {"bounce": bounce_of(clamp), "driven": 1.0}
    return results


@pytest.mark.parametrize("name", sizing.SIZED_CELLS)
def test_report_fails_when_sweep_differs_from_design(name):
    design = sizing.design_clamp(sizing.description(name))
    widest = sizing.candidates(name)[-1]
    assert design.width < widest.width
    results = bounce_results(name, lambda clamp: 0.05 if clamp.width >= widest.width else 0.2)
    _, failures = sizing.report(results, list(CORNERS))
    assert failures == [f"{name}: sweep chose {widest}, the design has {design}"]


@pytest.mark.parametrize("name, text", [
    ("adamp_x1", "adamp_x1 clamp: 1 x 0.3 um (0.30 um), as in the design"),
    ("adamp_x2", "adamp_x2 clamp: 1 x 0.5 um (0.50 um), as in the design"),
    ("adamp_x4", "adamp_x4 clamp: 2 x 0.5 um (1.00 um), as in the design"),
    ("adamp_x8", "adamp_x8 clamp: 4 x 0.5 um (2.00 um), as in the design"),
])
def test_report_passes_when_sweep_picks_design(name, text):
    design = sizing.design_clamp(sizing.description(name))
    results = bounce_results(name, lambda clamp: 0.05 if clamp.width >= design.width else 0.2)
    report, failures = sizing.report(results, list(CORNERS))
    assert failures == []
    assert text in report


@pytest.mark.parametrize("reverse", [False, True])
def test_adamp_x8_sweep_of_the_run_chooses_its_design_in_either_order(reverse):
    # Slow and fast peaks of python -m otadi.study.sizing at commit 50735ee, where
    # 3 x 0.5 um bounces more than the narrower 2 x 0.74 um
    entries = [(Clamp(2, 0.5), 0.1630, 0.1049), (Clamp(2, 0.74), 0.1252, 0.0725), (Clamp(3, 0.5), 0.1278, 0.0727),
               (Clamp(4, 0.4), 0.1237, 0.0684), (Clamp(3, 0.6), 0.1114, 0.0612), (Clamp(4, 0.45), 0.1136, 0.0615),
               (Clamp(4, 0.5), 0.1048, 0.0558), (Clamp(3, 0.74), 0.0940, 0.0499), (Clamp(4, 0.6), 0.0903, 0.0469)]
    if reverse:
        entries.reverse()
    assert sizing.choose_clamp(sweep(*entries)) == Clamp(4, 0.5)
    entries = [(clamp, 0.1081 if clamp == Clamp(4, 0.5) else slow, fast) for clamp, slow, fast in entries]
    assert sizing.choose_clamp(sweep(*entries)) == Clamp(3, 0.74)


@pytest.mark.parametrize("ratio, fails", [(1.24, False), (1.26, True), (1 / 1.24, False), (1 / 1.26, True)])
def test_report_checks_bounce_against_hand_figure(ratio, fails):
    name, corner = "adamp_x4", CORNERS["slow"]
    design = sizing.design_clamp(sizing.description(name))
    expected = sizing.bounce_by_hand(1000.0, 2e-12, corner.vdd, sizing.BOUNCE_RAMP)
    results = {
        Run("clamp_dc", name, corner, design): {"r_clamp": 1000.0},
        Run("bounce", name, corner, design): {"bounce": ratio * expected, "driven": corner.vdd},
    }
    _, failures = sizing.report(results, ["slow"])
    assert any("not within 1.25 of the hand figure" in failure for failure in failures) == fails


@pytest.mark.parametrize("name, load, fails", [("adamp_x1", 0.5e-12, False), ("adamp_x2", 1e-12, True),
                                              ("adamp_x4", 2e-12, True), ("adamp_x8", 4e-12, True)])
def test_listed_bounce_miss_is_reported_not_failed(name, load, fails):
    corner = CORNERS["slow"]
    design = sizing.design_clamp(sizing.description(name))
    expected = sizing.bounce_by_hand(1000.0, load, corner.vdd, sizing.BOUNCE_RAMP)
    results = {
        Run("clamp_dc", name, corner, design): {"r_clamp": 1000.0},
        Run("bounce", name, corner, design): {"bounce": 1.3 * expected, "driven": corner.vdd},
    }
    text, failures = sizing.report(results, ["slow"])
    assert any("hand figure" in failure for failure in failures) == fails
    assert ("listed miss" in text) != fails


# Second-simulation limits

@pytest.mark.parametrize("factor", [
    sizing.FULL_STEP_FACTOR, sizing.SMALL_STEP_FACTOR, sizing.ENERGY_FACTOR, sizing.BOUNCE_FACTOR,
])
def test_within_factor_just_past_limit_fails(factor):
    assert sizing.within_factor(factor * 0.999, 1.0, factor)
    assert sizing.within_factor(1.0, factor * 0.999, factor)
    assert not sizing.within_factor(factor * 1.001, 1.0, factor)
    assert not sizing.within_factor(1.0, factor * 1.001, factor)
    assert not sizing.within_factor(-1.0, 1.0, factor)


def test_energy_by_hand_matches_ramp_formula():
    r, c, v, t = 561.0, 2e-12, 1.2, 100e-9
    x = r * c / t
    ramp = c * v**2 * x * (1 - x * (1 - math.exp(-1 / x)))
    assert sizing.energy_by_hand(r, c, v, t) == pytest.approx(2 * ramp, rel=0.02)


def test_bounce_by_hand_matches_stepped_solution():
    r, c, v, t = 1359.0, 2e-12, 1.08, 10e-9
    coupled, steps = sizing.COUPLED_SHARE * c, 100000
    rail, dt = 0.0, t / steps
    for _ in range(steps):
        rail += dt * (coupled * v / t - rail / r) / c
    assert sizing.bounce_by_hand(r, c, v, t) == pytest.approx(rail, rel=1e-3)
    assert 0.080 < rail < 0.090


def test_main_refuses_unknown_corner(capsys):
    with pytest.raises(SystemExit) as stop:
        sizing.main(["--corner", "nominal"])
    assert stop.value.code == 2
