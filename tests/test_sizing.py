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
def test_report_fails_when_design_lies_below_the_pick(name):
    design = sizing.design_clamp(sizing.description(name))
    widest = sizing.candidates(name)[-1]
    assert design.width < widest.width
    results = bounce_results(name, lambda clamp: 0.05 if clamp.width >= widest.width else 0.2)
    _, failures = sizing.report(results, list(CORNERS))
    assert failures == [f"{name}: the design's {design} lies below the sweep's pick {widest}"]


@pytest.mark.parametrize("name", sizing.SIZED_CELLS)
def test_report_without_extracted_step_takes_the_pick_as_lower_bound(name):
    design = sizing.design_clamp(sizing.description(name))
    narrowest = sizing.candidates(name)[0]
    results = bounce_results(name, lambda clamp: 0.05)
    report, failures = sizing.report(results, list(CORNERS))
    assert failures == []
    assert (f"{name} clamp: the sweep picks {narrowest} as the lower bound, the design's {design} lies at or "
            f"above it, and --extracted makes the choice") in report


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


@pytest.mark.parametrize("name, load", [("adamp_x1", 0.5e-12), ("adamp_x2", 1e-12), ("adamp_x4", 2e-12),
                                        ("adamp_x8", 4e-12)])
def test_hand_bounce_miss_fails_every_cell(name, load):
    corner = CORNERS["slow"]
    design = sizing.design_clamp(sizing.description(name))
    expected = sizing.bounce_by_hand(1000.0, load, corner.vdd, sizing.BOUNCE_RAMP)
    results = {
        Run("clamp_dc", name, corner, design): {"r_clamp": 1000.0},
        Run("bounce", name, corner, design): {"bounce": 1.3 * expected, "driven": corner.vdd},
    }
    text, failures = sizing.report(results, ["slow"])
    assert any(f"{name} slow" in failure and "hand figure" in failure for failure in failures)
    assert "listed miss" not in text


# Extracted step

X4 = [Clamp(2, 0.45), Clamp(2, 0.5), Clamp(2, 0.6), Clamp(2, 0.74)]


def extracted(*entries):
    return {clamp: {"slow": slow, "typ": typ} for clamp, slow, typ in entries}


@pytest.mark.parametrize("slow, chosen", [(10.0, Clamp(2, 0.45)), (10.0001, Clamp(2, 0.5))])
def test_extracted_choice_just_past_the_limit(slow, chosen):
    figures = extracted((Clamp(2, 0.45), slow, 6.5), (Clamp(2, 0.5), 9.35, 6.0), (Clamp(2, 0.6), 8.1, 5.2),
                        (Clamp(2, 0.74), 6.9, 4.4))
    assert sizing.choose_extracted(Clamp(2, 0.45), X4, figures) == chosen


def test_extracted_choice_just_past_the_limit_at_typ():
    figures = extracted((Clamp(2, 0.45), 9.9, 10.0001), (Clamp(2, 0.5), 9.35, 6.0), (Clamp(2, 0.6), 8.1, 5.2),
                        (Clamp(2, 0.74), 6.9, 4.4))
    assert sizing.choose_extracted(Clamp(2, 0.45), X4, figures) == Clamp(2, 0.5)


@pytest.mark.parametrize("reverse", [False, True])
def test_extracted_choice_in_either_order(reverse):
    # The colleague's signoff figures at slow: 10.16% with 2 x 0.45 um, 9.35% with 2 x 0.5 um
    entries = [(Clamp(2, 0.45), 10.16, 6.6), (Clamp(2, 0.5), 9.35, 6.1), (Clamp(2, 0.6), 8.2, 5.3),
               (Clamp(2, 0.74), 7.0, 4.5)]
    swept = list(X4)
    if reverse:
        entries.reverse()
        swept.reverse()
    assert sizing.choose_extracted(Clamp(2, 0.45), swept, extracted(*entries)) == Clamp(2, 0.5)


@pytest.mark.parametrize("reverse", [False, True])
def test_extracted_choice_of_unequal_corners_in_either_order(reverse):
    first, second = (Clamp(2, 0.45), 9.0, 10.2), (Clamp(2, 0.5), 10.2, 9.0)
    rest = [(Clamp(2, 0.6), 8.0, 5.0), (Clamp(2, 0.74), 7.0, 4.0)]
    entries = [second, first] + rest if reverse else [first, second] + rest
    assert sizing.choose_extracted(Clamp(2, 0.45), X4, extracted(*entries)) == Clamp(2, 0.6)


def test_extracted_choice_skips_a_pass_below_a_failing_wider_clamp():
    figures = extracted((Clamp(2, 0.45), 9.0, 6.0), (Clamp(2, 0.5), 10.1, 6.0), (Clamp(2, 0.6), 8.0, 5.0),
                        (Clamp(2, 0.74), 7.0, 4.0))
    assert sizing.choose_extracted(Clamp(2, 0.45), X4, figures) == Clamp(2, 0.6)


def test_extracted_choice_starts_at_the_pick():
    figures = extracted((Clamp(2, 0.5), 9.0, 6.0), (Clamp(2, 0.6), 8.0, 5.0), (Clamp(2, 0.74), 7.0, 4.0))
    assert sizing.choose_extracted(Clamp(2, 0.5), X4, figures) == Clamp(2, 0.5)


def test_extracted_choice_none_when_widest_fails():
    figures = extracted((Clamp(2, 0.45), 9.0, 6.0), (Clamp(2, 0.5), 9.0, 6.0), (Clamp(2, 0.6), 8.0, 5.0),
                        (Clamp(2, 0.74), 10.5, 4.0))
    assert sizing.choose_extracted(Clamp(2, 0.45), X4, figures) is None


@pytest.mark.parametrize("figures, words", [
    (extracted((Clamp(2, 0.5), 9.0, 6.0), (Clamp(2, 0.74), 7.0, 4.0)), "2 x 0.6 um has no extracted figure at slow"),
    ({**extracted((Clamp(2, 0.5), 9.0, 6.0), (Clamp(2, 0.74), 7.0, 4.0)), Clamp(2, 0.6): {"slow": 8.0}},
     "2 x 0.6 um has no extracted figure at typ"),
    (extracted((Clamp(2, 0.5), 9.0, 6.0), (Clamp(2, 0.6), "8.0x", 5.0), (Clamp(2, 0.74), 7.0, 4.0)),
     "extracted figure '8.0x' is not a number"),
    (extracted((Clamp(2, 0.5), 9.0, 6.0), (Clamp(2, 0.6), 8.0, math.nan), (Clamp(2, 0.74), 7.0, 4.0)),
     "extracted figure nan is not a number"),
])
def test_extracted_choice_refuses_a_missing_or_garbled_figure(figures, words):
    with pytest.raises(SizingError, match=words):
        sizing.choose_extracted(Clamp(2, 0.5), X4, figures)


def extracted_results(name, pick, slow_of, driven=100.0):
    return {sizing.Variant(name, clamp): {corner: {"undriven_pct": slow_of(clamp) * (0.65 if corner == "typ" else 1),
                                                   "driven_pct": driven} for corner in sizing.EXTRACTED_CORNERS}
            for clamp in sizing.upward(name, pick)}


def test_report_with_extracted_step_keeps_the_design_above_the_pick():
    name, design, pick = "adamp_x4", Clamp(2, 0.5), Clamp(2, 0.45)
    results = bounce_results(name, lambda clamp: 0.05 if clamp.width >= pick.width else 0.2)
    figures = extracted_results(name, pick, lambda clamp: 10.16 if clamp == pick else 9.35)
    text, failures = sizing.report(results, list(CORNERS), figures)
    assert failures == []
    assert "adamp_x4 clamp: 2 x 0.5 um (1.00 um), the sweep's pick 2 x 0.45 um and the extracted step" in text


def test_report_with_extracted_step_fails_when_the_choice_differs_from_the_design():
    name, pick = "adamp_x4", Clamp(2, 0.45)
    results = bounce_results(name, lambda clamp: 0.05 if clamp.width >= pick.width else 0.2)
    figures = extracted_results(name, pick, lambda clamp: 9.9)
    _, failures = sizing.report(results, list(CORNERS), figures)
    assert failures == ["adamp_x4: the extracted step chose 2 x 0.45 um above the sweep's pick 2 x 0.45 um, "
                        "the design has 2 x 0.5 um"]


def test_report_with_extracted_step_fails_on_a_missing_variant():
    name, pick = "adamp_x4", Clamp(2, 0.45)
    results = bounce_results(name, lambda clamp: 0.05 if clamp.width >= pick.width else 0.2)
    figures = extracted_results(name, pick, lambda clamp: 9.0)
    del figures[sizing.Variant(name, Clamp(2, 0.6))]
    _, failures = sizing.report(results, list(CORNERS), figures)
    assert failures == ["adamp_x4: clamp not chosen, 2 x 0.6 um has no extracted figure at slow"]


def test_report_with_extracted_step_fails_when_the_driven_rail_stays_low():
    name, pick = "adamp_x4", Clamp(2, 0.45)
    results = bounce_results(name, lambda clamp: 0.05 if clamp.width >= pick.width else 0.2)
    figures = extracted_results(name, pick, lambda clamp: 10.16 if clamp == pick else 9.35, driven=89.9)
    _, failures = sizing.report(results, list(CORNERS), figures)
    assert "adamp_x4-clamp2x0.5 slow: driven rail at 89.9% of VDD, below 90%" in failures


def test_upward_starts_at_the_pick():
    assert sizing.upward("adamp_x4", Clamp(2, 0.45)) == X4
    with pytest.raises(SizingError, match="not a candidate"):
        sizing.upward("adamp_x4", Clamp(3, 0.45))


def test_variant_draws_the_candidate_clamp_under_the_cell_name():
    variant = sizing.Variant("adamp_x8", Clamp(3, 0.6))
    assert variant.name == "adamp_x8-clamp3x0.6"
    cell = variant.describe()
    assert cell.name == "adamp_x8"
    assert {(device.fingers, device.width) for device in sizing.devices(cell, sizing.CLAMP_DEVICES)} == {(3, 0.6)}


def fake_checks(monkeypatch, ports="A A_N Y Y_N VA VDD VSS"):
    from otadi.study import fingers

    def extract(name, folder, cell, target):
        target.mkdir(parents=True, exist_ok=True)
        (target / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends\n")
        return target / f"{cell}.spice"
    monkeypatch.setattr(fingers, "checked", lambda variant, folder: 100.0)
    monkeypatch.setattr(fingers, "extract", extract)


def test_extracted_runs_draw_extract_and_read_both_corners(tmp_path, monkeypatch):
    fake_checks(monkeypatch)
    command = stub(tmp_path, "echo 'undriven_pct = 9.35'; echo 'driven_pct = 100'")
    variants = [sizing.Variant("adamp_x1", Clamp(1, 0.3)), sizing.Variant("adamp_x1", Clamp(1, 0.35))]
    results, failures = sizing.run_extracted(variants, tmp_path / "out", 2, command)
    assert failures == []
    assert results == {variant: {corner: {"undriven_pct": 9.35, "driven_pct": 100.0}
                                 for corner in sizing.EXTRACTED_CORNERS} for variant in variants}
    deck = (tmp_path / "out" / "extracted" / "adamp_x1-clamp1x0.35" / "bounce" / "bounce_adamp_x1_slow"
            / "deck.cir").read_text()
    assert ".lib cornerMOSlv.lib mos_ss" in deck and "Xdut a a_n y y_n va vdd 0 adamp_x1" in deck
    spice_text = (tmp_path / "out" / "extracted" / "adamp_x1-clamp1x0.35" / "spice" / "adamp_x1.spice").read_text()
    assert "w=0.35u" in spice_text


@pytest.mark.parametrize("body, words", [
    ("echo 'driven_pct = 100'", "missing output undriven_pct"),
    ("echo 'undriven_pct = 9.3x'; echo 'driven_pct = 100'", "is not a number"),
])
def test_extracted_run_with_missing_or_garbled_figure_fails(tmp_path, monkeypatch, body, words):
    fake_checks(monkeypatch)
    variant = sizing.Variant("adamp_x1", Clamp(1, 0.3))
    results, failures = sizing.run_extracted([variant], tmp_path / "out", 1, stub(tmp_path, body))
    assert results == {}
    assert len(failures) == 1 and failures[0].startswith("adamp_x1-clamp1x0.3: ") and words in failures[0]


def test_extracted_run_with_failed_checks_names_the_variant_once(tmp_path, monkeypatch):
    from otadi.study import fingers

    def checked(variant, folder):
        raise fingers.FingerError(f"{variant.name}: drawn checks: drc failed, see {folder}")
    monkeypatch.setattr(fingers, "checked", checked)
    variant = sizing.Variant("adamp_x2", Clamp(2, 0.3))
    results, failures = sizing.run_extracted([variant], tmp_path / "out", 1, stub(tmp_path, "exit 0"))
    assert results == {}
    assert len(failures) == 1 and failures[0].startswith("adamp_x2-clamp2x0.3: drawn checks: drc failed")


def test_extracted_run_with_wrong_ports_fails(tmp_path, monkeypatch):
    fake_checks(monkeypatch, ports="A A_N Y VA VDD VSS")
    variant = sizing.Variant("adamp_x1", Clamp(1, 0.3))
    results, failures = sizing.run_extracted([variant], tmp_path / "out", 1, stub(tmp_path, "exit 0"))
    assert results == {} and "ports" in failures[0]


def test_extracted_needs_both_sweep_corners(capsys):
    with pytest.raises(SystemExit) as stop:
        sizing.main(["--extracted", "--corner", "slow"])
    assert stop.value.code == 2
    assert "--extracted needs the sweep at slow and fast" in capsys.readouterr().err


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
