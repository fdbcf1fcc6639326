import dataclasses
from pathlib import Path

import pytest

from otadi import ngspice
from otadi.study import quiet
from otadi.cells.split import STAGES
from otadi.study.quiet import Candidate, QuietError, Run, Stage
from otadi.study.sizing import CORNERS
from conftest import stub

DESIGN = quiet.design(quiet.description())
PRINTED = {
    "edge_rise": 4.8e-11, "edge_fall": 3.6e-11,
    "settle_y_rise": 9.1e-10, "settle_y_n_fall": 4.0e-10, "settle_y_fall": 4.8e-10, "settle_y_n_rise": 8.7e-10,
    "out_of_band": 0.0, "charge_y": 3.1e-14, "charge_y_n": 3.0e-14, "split_peak": 3.7e-05, "split_didt": 6.4e05,
    "buffer_peak": 1.06e-03, "buffer_didt": 1.95e07, "ramp_peak": 1e-04, "ramp_didt": 1e06,
}


def values(**changes):
    return {**PRINTED, **changes}


def uniform(width, length):
    return Candidate((Stage(width, length),) * 3)


# Running and parsing

def echo(printed):
    return "\n".join(f"echo '{name} = {value}'" for name, value in printed.items())


def test_run_reads_every_figure(fake_kit, tmp_path):
    run = Run(DESIGN, CORNERS["slow"])
    result = quiet.run_deck(run, tmp_path / "runs", command=stub(tmp_path, echo(PRINTED)))
    assert result == PRINTED
    netlist = (tmp_path / "runs" / run.name / quiet.NETLIST).read_text()
    assert ".subckt split_x1 A Y Y_N VDD VSS" in netlist and ".subckt adamp_x8 " in netlist


def test_missing_figure_fails(fake_kit, tmp_path):
    printed = {name: value for name, value in PRINTED.items() if name != "settle_y_n_rise"}
    with pytest.raises(ngspice.NgspiceError, match="missing output settle_y_n_rise"):
        quiet.run_deck(Run(DESIGN, CORNERS["slow"]), tmp_path / "runs", command=stub(tmp_path, echo(printed)))


def test_garbled_figure_fails(fake_kit, tmp_path):
    printed = values(split_didt="6.4e+05A/s")
    with pytest.raises(ngspice.NgspiceError, match="split_didt"):
        quiet.run_deck(Run(DESIGN, CORNERS["slow"]), tmp_path / "runs", command=stub(tmp_path, echo(printed)))


def test_failed_measure_fails(fake_kit, tmp_path):
    body = echo(PRINTED) + "\necho 'Error: measure  y_in_rise  :  failed!'"
    with pytest.raises(ngspice.NgspiceError, match="failed"):
        quiet.run_deck(Run(DESIGN, CORNERS["slow"]), tmp_path / "runs", command=stub(tmp_path, body))


def test_main_without_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert quiet.main(["--out", str(tmp_path / "out")]) == 1
    assert "no kit" in capsys.readouterr().err


def test_deck_runs_on_the_kit(tmp_path):
    result = quiet.run_deck(Run(DESIGN, CORNERS["typ"]), tmp_path)
    assert quiet.settles(result)
    assert 1.5e-3 < result["buffer_peak"] < 2.5e-3
    assert quiet.ramp_error(result) < 0.01
    assert result["split_didt"] < 0.1 * result["buffer_didt"]


# Deck values and netlist

def test_candidate_sizes_reach_the_netlist():
    candidate = Candidate((Stage(0.4, 0.3), Stage(0.5, 0.2), Stage(0.4, 1.0)))
    text = Run(candidate, CORNERS["slow"]).netlist()
    assert "XMN1 Y_N A VSS VSS sg13_lv_nmos w=0.4u l=0.3u" in text
    assert "XMP2 AN A VDD VDD sg13_lv_pmos w=0.5u l=0.2u" in text
    assert "XMP3 Y AN VDD VDD sg13_lv_pmos w=0.4u l=1u" in text


def test_deck_renders_with_wire_from_kit_figures(fake_kit):
    run = Run(DESIGN, CORNERS["slow"])
    rendered = run.values(fake_kit)
    assert float(rendered["wire_half_r"]) == pytest.approx(2.53519 * 20 / 2)
    assert float(rendered["wire_c"]) == pytest.approx(1.69121e-16 * 20)
    deck = ngspice.render(quiet.BENCH.read_text(), rendered)
    assert "{{" not in deck and "sg13g2_stdcell.spice" in deck


def test_design_read_from_description():
    stages = [Stage(*STAGES[name]) for name in ("1", "2", "3")]
    assert DESIGN == Candidate(tuple(stages))
    assert DESIGN.drawn


def test_unequal_stage_devices_refused():
    cell = quiet.description()
    devices = tuple(dataclasses.replace(d, length=0.5) if d.name == "MP2" else d for d in cell.devices)
    with pytest.raises(QuietError, match="MN2 and MP2 differ"):
        quiet.design(dataclasses.replace(cell, devices=devices))


def test_missing_stage_device_refused():
    cell = quiet.description()
    devices = tuple(d for d in cell.devices if d.name != "MN3")
    with pytest.raises(QuietError, match="no device MN3"):
        quiet.design(dataclasses.replace(cell, devices=devices))


def test_sweep_holds_design_once_and_names_are_unique():
    runs = quiet.plan()
    assert len({run.name for run in runs}) == len(runs)
    assert sum(1 for run in runs if run.candidate == DESIGN and run.corner.name == "slow") == 1
    assert all(run.margin == 1.0 for run in runs)


def test_sweep_starts_at_the_kit_minimum():
    widths = {candidate.stages[0].width for candidate in quiet.candidates()}
    assert min(widths) == 0.15
    assert quiet.previous() in quiet.candidates()


def test_sweep_without_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(QuietError, match="no kit parameter file"):
        quiet.candidates()


def test_load_read_from_its_description_and_widened_for_the_margin():
    rated, wide = quiet.load_cell(), quiet.load_cell(quiet.LOAD_MARGIN)
    assert rated.name == wide.name == "adamp_x8" and rated.ports == wide.ports
    for device, widened in zip(rated.devices, wide.devices):
        assert widened.width == pytest.approx(1.3 * device.width)
        assert (widened.length, widened.fingers) == (device.length, device.fingers)
    assert "w=0.65u" in Run(DESIGN, CORNERS["slow"], quiet.LOAD_MARGIN).netlist()
    assert "w=0.65u" not in Run(DESIGN, CORNERS["slow"]).netlist()
    assert float(Run(DESIGN, CORNERS["slow"]).values(Path("/kit"))["rated_load"]) == pytest.approx(4e-12)


def test_margin_load_first_runs_on_every_candidate_that_settles_best_first():
    late = uniform(0.15, 1.0)
    sweep = {QUIET: sized(5e5), LOUD: sized(9e5), late: sized(1e5, settle_y_rise=8.5e-9)}
    assert quiet.margin_needed(sweep, set(), {}) == [QUIET, LOUD]


def test_margin_load_then_runs_only_within_the_spread_of_the_best_that_settles():
    close, far = uniform(0.15, 0.3), uniform(0.15, 0.2)
    sweep = {QUIET: sized(5.0e5), close: sized(5.25e5), far: sized(5.26e5)}
    margins = {QUIET: sized(5e5)}
    assert quiet.margin_needed(sweep, {QUIET}, margins) == [close]
    margins[QUIET] = sized(5e5, settle_y_rise=8.1e-9)
    assert quiet.margin_needed(sweep, {QUIET}, margins) == [close, far]
    assert quiet.margin_needed(sweep, {QUIET, close}, margins) == [far]


# Limits

def test_settle_just_past_limit_fails():
    assert quiet.settles(values(settle_y_rise=8.0e-9))
    assert not quiet.settles(values(settle_y_rise=8.001e-9))


@pytest.mark.parametrize("slowest", quiet.SETTLES)
def test_worst_settle_taken_from_any_rail_and_edge(slowest):
    printed = values(**{name: 1e-9 for name in quiet.SETTLES})
    printed[slowest] = 9e-9
    assert quiet.settle(printed) == 9e-9
    assert not quiet.settles(printed)


def test_rail_ending_out_of_band_fails_however_fast():
    assert not quiet.settles(values(out_of_band=1.0))


def test_ratios_against_the_buffer():
    peak, didt = quiet.ratios(values(split_peak=1e-4, buffer_peak=1e-3, split_didt=2e6, buffer_didt=1e7))
    assert (peak, didt) == pytest.approx((0.1, 0.2))
    assert quiet.score(values(split_peak=1e-4, buffer_peak=1e-3, split_didt=2e6, buffer_didt=1e7)) == pytest.approx(0.2)
    assert quiet.score(values(split_peak=3e-4, buffer_peak=1e-3, split_didt=2e6, buffer_didt=1e7)) == pytest.approx(0.3)


def test_buffer_that_did_not_switch_fails():
    with pytest.raises(QuietError, match="buffer_didt"):
        quiet.ratios(values(buffer_didt=0.0))


def test_known_ramp_checks_the_method():
    assert quiet.ramp_error(PRINTED) == 0
    assert quiet.ramp_error(values(ramp_didt=1.03e6)) > quiet.RAMP_TOLERANCE
    assert quiet.ramp_error(values(ramp_didt=0.5e6)) > quiet.RAMP_TOLERANCE
    assert quiet.ramp_error(values(ramp_peak=0.97e-4)) > quiet.RAMP_TOLERANCE


def test_report_fails_a_run_whose_ramp_reads_off():
    runs = {Run(DESIGN, CORNERS[corner]): values(ramp_didt=1.05e6) for corner in ("typ", "slow")}
    _, failures = quiet.report(runs)
    assert any("known ramp" in failure for failure in failures)


def test_input_capacitance_from_the_larger_charge():
    assert quiet.input_capacitance(values(charge_y=2.4e-14, charge_y_n=3.6e-14), 1.2) == pytest.approx(3e-14)
    assert quiet.input_capacitance(values(charge_y=3.6e-14, charge_y_n=2.4e-14), 1.2) == pytest.approx(3e-14)


def test_load_that_took_no_charge_fails():
    with pytest.raises(QuietError, match="took a charge"):
        quiet.input_capacitance(values(charge_y=0.0, charge_y_n=-1e-15), 1.2)


# Choice

QUIET, LOUD = uniform(0.15, 0.4), uniform(0.15, 0.13)


def sized(didt, **changes):
    """Figures whose score is set by dI/dt."""
    return values(**{"split_peak": 1e-5, "split_didt": didt, **changes})


def both(entries):
    """The same figures with the rated and the margin load."""
    return dict(entries), dict(entries)


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_least_score_in_either_order(reverse):
    entries = [(QUIET, sized(5e5)), (LOUD, sized(9e5))]
    if reverse:
        entries.reverse()
    assert quiet.choose(*both(entries)) == QUIET


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_takes_the_larger_ratio(reverse):
    # QUIET has the lower dI/dt but the higher peak, which sets its score.
    entries = [(QUIET, sized(3e5, split_peak=8e-5)), (LOUD, sized(6e5, split_peak=3e-5))]
    if reverse:
        entries.reverse()
    assert quiet.choose(*both(entries)) == LOUD


def test_equal_scores_go_to_the_smaller_gate():
    small, large = uniform(0.15, 0.2), uniform(0.15, 0.25)
    assert small.sites == large.sites and small.gate_area < large.gate_area
    results = {large: sized(6.0e5), small: sized(6.2e5)}
    assert quiet.choose(results, results) == small
    results[small] = sized(6.4e5)
    assert quiet.choose(results, results) == large


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_scores_go_to_fewer_sites_before_the_smaller_gate(reverse):
    compact, long = uniform(0.4, 0.13), uniform(0.15, 0.3)
    assert compact.sites < long.sites and compact.gate_area > long.gate_area
    entries = [(long, sized(6.0e5)), (compact, sized(6.2e5))]
    if reverse:
        entries.reverse()
    assert quiet.choose(*both(entries)) == compact


def test_choose_skips_candidates_that_do_not_settle():
    entries = [(QUIET, sized(5e5, settle_y_fall=8.5e-9)), (LOUD, sized(9e5))]
    assert quiet.choose(*both(entries)) == LOUD


def test_choose_skips_candidates_that_miss_with_the_margin_load():
    results = {QUIET: sized(5e5), LOUD: sized(9e5)}
    margins = {QUIET: sized(5e5, settle_y_n_rise=8.001e-9), LOUD: sized(9e5)}
    assert quiet.choose(results, margins) == LOUD
    margins[QUIET] = sized(5e5, settle_y_n_rise=8.0e-9)
    assert quiet.choose(results, margins) == QUIET


def test_choose_skips_candidates_without_a_margin_run():
    results = {QUIET: sized(5e5), LOUD: sized(9e5)}
    assert quiet.choose(results, {LOUD: sized(9e5)}) == LOUD


def test_choose_skips_fingers_below_the_kit_minimum():
    narrow = uniform(0.14, 0.3)
    assert not narrow.drawn
    assert quiet.choose(*both([(narrow, sized(1e5)), (LOUD, sized(9e5))])) == LOUD


def test_choose_none_when_nothing_settles():
    assert quiet.choose(*both([(QUIET, values(out_of_band=1.0))])) is None


def reported_with(extra):
    """The design and the previous sizing at both corners, the design with the margin load too, and extra runs."""
    runs = {}
    for corner in ("typ", "slow"):
        for candidate in (DESIGN, quiet.previous()):
            runs[Run(candidate, CORNERS[corner])] = sized(9e5)
        runs[Run(DESIGN, CORNERS[corner], quiet.LOAD_MARGIN)] = sized(9e5)
    runs.update(extra)
    return quiet.report(runs)


def test_report_fails_when_the_design_is_not_the_choice():
    better = {Run(QUIET, CORNERS["slow"]): sized(3e5), Run(QUIET, CORNERS["slow"], quiet.LOAD_MARGIN): sized(3e5)}
    _, failures = reported_with(better)
    assert any("the sweep chose" in failure for failure in failures)


def test_report_fails_when_the_design_misses_with_the_margin_load():
    late = {Run(DESIGN, CORNERS["typ"], quiet.LOAD_MARGIN): sized(9e5, settle_y_rise=8.2e-9)}
    _, failures = reported_with(late)
    assert "the design does not settle within 8 ns at typ" in failures


def test_report_of_the_design_alone_passes():
    text, failures = reported_with({})
    assert failures == []
    assert "Input capacitance of adamp_x8" in text
