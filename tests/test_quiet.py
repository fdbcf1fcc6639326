import dataclasses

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
    "out_of_band": 0.0, "split_peak": 3.7e-05, "split_didt": 6.4e05,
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
    assert ".subckt split_x1 A Y Y_N VDD VSS" in netlist and ".subckt adamp_x4 " in netlist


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


# Choice

QUIET, LOUD = uniform(0.4, 0.3), uniform(0.4, 0.13)


def sized(didt, **changes):
    """Figures whose score is set by dI/dt."""
    return values(**{"split_peak": 1e-5, "split_didt": didt, **changes})


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_least_score_in_either_order(reverse):
    entries = [(QUIET, sized(5e5)), (LOUD, sized(9e5))]
    if reverse:
        entries.reverse()
    assert quiet.choose(dict(entries)) == QUIET


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_takes_the_larger_ratio(reverse):
    # QUIET has the lower dI/dt but the higher peak, which sets its score.
    entries = [(QUIET, sized(3e5, split_peak=8e-5)), (LOUD, sized(6e5, split_peak=3e-5))]
    if reverse:
        entries.reverse()
    assert quiet.choose(dict(entries)) == LOUD


def test_equal_scores_go_to_the_smaller_gate():
    small, large = uniform(0.4, 0.2), uniform(0.4, 0.5)
    results = {large: sized(6.0e5), small: sized(6.2e5)}
    assert quiet.choose(results) == small
    results[small] = sized(6.4e5)
    assert quiet.choose(results) == large


def test_choose_skips_candidates_that_do_not_settle():
    results = {QUIET: sized(5e5, settle_y_fall=8.5e-9), LOUD: sized(9e5)}
    assert quiet.choose(results) == LOUD


def test_choose_skips_fingers_narrower_than_drawn():
    narrow = uniform(0.15, 0.3)
    assert not narrow.drawn
    assert quiet.choose({narrow: sized(1e5), LOUD: sized(9e5)}) == LOUD


def test_choose_none_when_nothing_settles():
    assert quiet.choose({QUIET: values(out_of_band=1.0)}) is None


def test_report_fails_when_the_design_is_not_the_choice():
    runs = {Run(DESIGN, CORNERS[corner]): sized(9e5) for corner in ("typ", "slow")}
    runs[Run(QUIET, CORNERS["slow"])] = sized(3e5)
    _, failures = quiet.report(runs)
    assert any("the sweep chose" in failure for failure in failures)
