import json
import math
import re

import pytest

from otadi import cells, ngspice, strip
from otadi.strip import StripError
from conftest import stub

NS = 1e-9


def netlist(name, ports=None):
    ports = ports or cells.cell(name).ports
    return f"* {name}, a stand-in\n.subckt {name} {' '.join(ports)}\n.ends {name}\n"


@pytest.fixture
def folder(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for name in ("adamp_x1", "adamp_x4", "ao21_x1"):
        (extracted / f"{name}.spice").write_text(netlist(name))
    return extracted


def filled(run):
    return ngspice.render(run.deck.read_text(), run.values)


# period rule

@pytest.mark.parametrize("waveform, full", [("linear", 16.667), ("sine", 24.410)])
def test_full_ramp_of_a_10ns_transition(waveform, full):
    assert strip.full_ramp(10 * NS, waveform) == pytest.approx(full * NS, abs=0.001 * NS)


@pytest.mark.parametrize("waveform", ["linear", "sine"])
def test_shortest_period_va_alone_and_with_vp(waveform):
    full = strip.full_ramp(10 * NS, waveform)
    assert strip.shortest_period(10 * NS, waveform, 5 * NS, 1) == pytest.approx(2 * full + 5 * NS)
    assert strip.shortest_period(10 * NS, waveform, 5 * NS, 2) == pytest.approx(4 * full + 5 * NS)


def test_shortest_period_at_the_rated_ends():
    assert strip.shortest_period(10e-9, "linear", 1e-12, 1) == pytest.approx(2 * 10e-9 / 0.6 + 1e-12)
    assert strip.shortest_period(200e-9, "sine", 1e-12, 2) == pytest.approx(4 * 488.2e-9, rel=1e-3)


@pytest.mark.parametrize("transition", [9.99e-9, 200.01e-9])
def test_shortest_period_transition_past_the_rating_fails(transition):
    with pytest.raises(StripError, match="outside the rated 10 to 200 ns"):
        strip.shortest_period(transition, "linear", 5 * NS, 1)


def test_shortest_period_of_a_10ns_full_sine_ramp_fails():
    transition = strip.transition_of(10 * NS, "sine")
    assert transition == pytest.approx(4.1 * NS, abs=0.01 * NS)
    with pytest.raises(StripError, match="outside the rated"):
        strip.shortest_period(transition, "sine", 5 * NS, 1)


@pytest.mark.parametrize("window", [0.0, -1e-12])
def test_shortest_period_without_a_low_window_fails(window):
    with pytest.raises(StripError, match="no time for data"):
        strip.shortest_period(10 * NS, "sine", window, 2)


@pytest.mark.parametrize("phases", [0, 3, True, "2", 1.5])
def test_shortest_period_other_phase_counts_fail(phases):
    with pytest.raises(StripError, match="phases"):
        strip.shortest_period(10 * NS, "sine", 5 * NS, phases)


@pytest.mark.parametrize("transition, window", [("10n", 5 * NS), (None, 5 * NS), (math.nan, 5 * NS),
                                                (10 * NS, math.inf), (10 * NS, True)])
def test_shortest_period_garbled_input_fails(transition, window):
    with pytest.raises(StripError, match="not a finite number"):
        strip.shortest_period(transition, "linear", window, 1)


def test_shortest_period_unknown_waveform_fails():
    with pytest.raises(StripError, match="neither linear nor sine"):
        strip.shortest_period(10 * NS, "square", 5 * NS, 1)


def test_generated_ramps_keep_the_transition_at_10ns():
    assert strip.generated_ramp(10 * NS, "linear") == pytest.approx(16.67 * NS)
    assert strip.generated_ramp(10 * NS, "sine") == pytest.approx(24.42 * NS)
    for waveform in strip.WAVEFORMS:
        assert strip.transition_of(strip.generated_ramp(10 * NS, waveform), waveform) >= 10 * NS
    assert strip.transition_of(24.4 * NS, "sine") < 10 * NS


# strip rule

def test_drivers_per_piece_at_the_limit():
    assert strip.drivers_per_piece(0.2e-3) == 5
    assert strip.drivers_per_piece(0.2001e-3) == 4
    assert strip.drivers_per_piece(1e-3) == 1
    assert strip.drivers_per_piece(1.0001e-3) == 0


@pytest.mark.parametrize("rms", [0.0, -1e-4, math.nan])
def test_drivers_per_piece_without_current_fails(rms):
    with pytest.raises(StripError):
        strip.drivers_per_piece(rms)


def test_piece_at_a_row_end_carries_every_driver_beyond_it():
    rms = 0.1975e-3
    assert strip.piece_load([(index * 13.0, rms) for index in range(5)]) <= strip.PIECE_LIMIT
    assert strip.piece_load([(index * 13.0, rms) for index in range(7)]) == pytest.approx(7 * rms)
    assert strip.piece_load([(index * 13.0, rms) for index in range(7)]) > strip.PIECE_LIMIT


def test_piece_between_vataps_carries_more_than_its_nearer_half():
    rms = 0.2e-3
    drivers = [(10.0, rms)] * 3 + [(60.0, rms)] * 3
    assert strip.piece_load(drivers, 100.0) == pytest.approx(3 * 0.9 * rms + 3 * 0.4 * rms)
    assert strip.piece_load(drivers, 100.0) > 3 * rms
    assert strip.piece_load(drivers, 100.0) < 6 * rms


@pytest.mark.parametrize("drivers, span", [([(-1.0, 1e-4)], None), ([(101.0, 1e-4)], 100.0),
                                           ([(10.0, 0.0)], None), ([(math.nan, 1e-4)], None)])
def test_piece_with_a_driver_off_its_stretch_fails(drivers, span):
    with pytest.raises(StripError):
        strip.piece_load(drivers, span)


def test_vias_at_the_limit():
    assert strip.vias(2e-3) == 5
    assert strip.vias(2.0001e-3) == 6
    assert strip.vias(0.4e-3) == 1
    with pytest.raises(StripError):
        strip.vias(0.0)


def test_hand_rms_of_both_waveforms():
    assert strip.hand_rms(2e-12, 1.65, 16.67 * NS, "linear") == pytest.approx(0.19796e-3, rel=1e-4)
    assert strip.hand_rms(2e-12, 1.65, 24.42 * NS, "sine") == pytest.approx(0.15010e-3, rel=1e-4)
    with pytest.raises(StripError):
        strip.hand_rms(2e-12, 1.65, 16.67 * NS, "square")


def test_hand_agreement_limit():
    assert strip.agrees(1.0499, 1.0)
    assert strip.agrees(0.9501, 1.0)
    assert not strip.agrees(1.0501, 1.0)
    assert not strip.agrees(0.9499, 1.0)
    with pytest.raises(StripError):
        strip.agrees(1.0, 0.0)


def test_hand_agreement_catches_a_factor_of_two_and_the_transition_taken_for_the_ramp():
    hand = strip.hand_rms(2e-12, 1.65, 16.67 * NS, "linear")
    assert not strip.agrees(2 * hand, hand)
    assert not strip.agrees(hand / 2, hand)
    assert not strip.agrees(strip.hand_rms(2e-12, 1.65, 10 * NS, "linear"), hand)


@pytest.mark.parametrize("out, back", [(1e-3, -2e-3), (2e-3, -1e-3)])
def test_worst_peak_either_direction(out, back):
    assert strip.worst_peak(out, back) == 2e-3


@pytest.mark.parametrize("figures", [{"Y": 1.0, "Y_N": 2.0}, {"Y_N": 2.0, "Y": 1.0},
                                     {"Y": 2.0, "Y_N": 1.0}, {"Y_N": 1.0, "Y": 2.0}])
def test_worst_picks_the_largest_in_either_order(figures):
    key, value = strip.worst(figures)
    assert value == 2.0 and figures[key] == 2.0


def test_worst_of_nothing_fails():
    with pytest.raises(StripError):
        strip.worst({})


# limits

@pytest.mark.parametrize("rise, fall", [(9.9 * NS, 10.0 * NS), (10.0 * NS, 9.9 * NS),
                                        (200.1 * NS, 150 * NS), (150 * NS, 200.1 * NS)])
def test_transition_past_the_rating_fails(rise, fall):
    fault = strip.transition_fault(rise, fall)
    assert fault and "outside 10 to 200 ns" in fault


def test_transition_at_the_rated_ends_passes():
    assert strip.transition_fault(10e-9, 200e-9) is None
    assert strip.transition_fault(200e-9, 10e-9) is None


def test_bounce_limits():
    assert strip.bounce_fault(10.0, 90.0) is None
    assert "above 10%" in strip.bounce_fault(10.01, 95.0)
    assert "below 90%" in strip.bounce_fault(5.0, 89.99)


def test_switched_limits():
    assert strip.switched_fault(1.485, 0.165, 1.65) is None
    assert "driven" in strip.switched_fault(1.484, 0.0, 1.65)
    assert "undriven" in strip.switched_fault(1.65, 0.166, 1.65)


# extracted netlists and decks

def test_missing_netlist_names_the_extraction(tmp_path):
    with pytest.raises(StripError, match="signoff extract signoff/otadi.toml adamp_x4"):
        strip.extracted("adamp_x4", tmp_path)


def test_netlist_with_ports_in_another_order_fails(folder):
    (folder / "adamp_x4.spice").write_text(netlist("adamp_x4", ("A", "A_N", "Y_N", "Y", "VA", "VDD", "VSS")))
    with pytest.raises(StripError, match="ports"):
        strip.extracted("adamp_x4", folder)


def test_netlist_without_the_cell_fails(folder):
    (folder / "adamp_x4.spice").write_text(netlist("adamp_x1"))
    with pytest.raises(StripError, match="no .subckt adamp_x4"):
        strip.extracted("adamp_x4", folder)


def test_cell_without_a_bench_fails(folder):
    with pytest.raises(StripError, match="no strip bench for cell split_x1"):
        strip.extracted("split_x1", folder)


def test_every_run_fills_its_deck(folder):
    runs = (strip.strip_runs(strip.BOUNCE_DECKS, folder) + strip.bounce_runs(strip.BOUNCE_DECKS, folder)
            + strip.input_runs(folder, list(strip.CORNERS)))
    for run in runs:
        text = filled(run)
        assert "{{" not in text
        assert ".include cell.spice" in text
        for name in run.names:
            assert f'echo "{name} = $&{name}"' in text


def test_strip_runs_hold_inputs_for_one_driven_rail(folder):
    runs = {run.name: filled(run) for run in strip.strip_runs(["adamp_x4", "ao21_x1"], folder)}
    assert len(runs) == 8
    text = runs["strip_adamp_x4_linear_Y"]
    assert "X1 A A_N Y Y_N VA VDD 0 adamp_x4" in text
    assert "VA A 0 1.65" in text and "VA_N A_N 0 0" in text
    assert "CDRIVEN Y 0 2e-12" in text and "CUNDRIVEN Y_N 0 2e-12" in text
    text = runs["strip_ao21_x1_sine_Y_N"]
    for pin in ("A1", "A2", "B"):
        assert f"V{pin} {pin} 0 0\n" in text and f"V{pin}_N {pin}_N 0 1.65" in text
    assert "CDRIVEN Y_N 0 2.6e-14" in text


def test_strip_runs_are_back_to_back_at_the_rated_transition(folder):
    for run in strip.strip_runs(["adamp_x1"], folder):
        assert run.info["period"] == pytest.approx(2 * run.info["full"])
        assert strip.transition_of(run.info["full"], run.info["waveform"]) >= 10 * NS
        assert run.values["LIB"] == "mos_ff" and run.values["TEMP"] == -40 and run.values["VDD"] == 1.65


def test_bounce_runs_keep_the_specification_deck(folder):
    runs = strip.bounce_runs(["adamp_x1", "adamp_x4"], folder)
    assert [(run.info["cell"], run.info["corner"]) for run in runs] == [
        ("adamp_x1", "fast"), ("adamp_x1", "fast_1p65"), ("adamp_x4", "fast"), ("adamp_x4", "fast_1p65")]
    for run in runs:
        text = filled(run)
        assert strip.BOUNCE_DECKS[run.info["cell"]][0].read_text() in text
        assert f".param vdd={run.values['VDD']}" in text
        assert run.values["LIB"] == "mos_ff"


def test_ao21_bounce_takes_its_load_cell(folder):
    runs = strip.bounce_runs(["ao21_x1"], folder)
    assert [run.info["corner"] for run in runs] == ["fast"]
    runs = strip.bounce_runs(["ao21_x1"], folder, ["fast", "fast_1p65"])
    assert [run.info["corner"] for run in runs] == ["fast", "fast_1p65"]
    for run in runs:
        assert ".subckt ao21_x1 " in run.netlist and ".subckt adamp_x4 " in run.netlist
        assert "Xload y y_n z z_n 0 vdd 0 adamp_x4" in filled(run)


def test_ao21_bounce_without_the_load_netlist_fails(folder):
    (folder / "adamp_x4.spice").unlink()
    with pytest.raises(StripError, match="adamp_x4.spice: no extracted netlist"):
        strip.bounce_runs(["ao21_x1"], folder)


def test_ao21_load_is_the_rail_of_its_bounce_deck():
    text = strip.BOUNCE_DECKS["ao21_x1"][0].read_text()
    assert re.search(r"^Cy y 0 1\.48f$", text, re.MULTILINE)
    pair = float(re.search(r"^Cy_pair y y_n ([\d.]+)f$", text, re.MULTILINE).group(1))
    input_at_typ = 16.3
    assert pair == pytest.approx(strip.COUPLED_SHARE * strip.rail_of(input_at_typ * 1e-15) * 1e15, abs=0.05)
    assert strip.rail_of(input_at_typ * 1e-15) <= strip.AO21_LOAD


# figures

def strip_results(runs, rms_y, rms_y_n, rise=10.002 * NS):
    results = {}
    for run in runs:
        info = run.info
        hand = strip.hand_rms(info["load"], info["swing"], info["full"], info["waveform"])
        scale = rms_y if info["driven"] == "Y" else rms_y_n
        results[run.name] = {"rise": rise, "fall": 10.002 * NS, "peak_out": 1.1 * scale * hand,
                             "peak_back": -1.05 * scale * hand, "rms": scale * hand,
                             "driven": info["swing"], "undriven": 0.0}
    return results


@pytest.mark.parametrize("rms_y, rms_y_n", [(1.0, 1.02), (1.02, 1.0)])
def test_strip_figures_take_the_worse_rail_in_either_order(folder, rms_y, rms_y_n):
    runs = strip.strip_runs(["adamp_x4"], folder)
    figures, faults = strip.strip_figures(runs, strip_results(runs, rms_y, rms_y_n))
    assert faults == []
    entry = figures["adamp_x4"]["linear"]
    assert entry["rms_rail"] == ("Y" if rms_y > rms_y_n else "Y_N")
    assert entry["rms_mA"] == pytest.approx(1.02 * 0.19796, rel=1e-3)
    assert entry["peak_mA"] == pytest.approx(1.1 * 1.02 * 0.19796, rel=1e-3)
    checks, faults = strip.hand_check(figures)
    assert faults == [] and all(check["agrees"] for check in checks.values())


def test_strip_figures_flag_a_short_transition(folder):
    runs = strip.strip_runs(["adamp_x4"], folder)
    figures, faults = strip.strip_figures(runs, strip_results(runs, 1.0, 1.0, rise=9.9 * NS))
    assert len(faults) == len(runs)
    assert "VA rise transition 9.900 ns" in faults[0]
    assert figures["adamp_x4"]["sine"]["transition_ns"] == pytest.approx([9.9, 10.002])


def test_hand_check_flags_twice_the_current(folder):
    runs = strip.strip_runs(["adamp_x4"], folder)
    figures, _ = strip.strip_figures(runs, strip_results(runs, 2.0, 2.0))
    checks, faults = strip.hand_check(figures)
    assert len(faults) == 2 and not any(check["agrees"] for check in checks.values())


@pytest.mark.parametrize("linear, sine", [(0.2e-3, 0.15e-3), (0.15e-3, 0.2e-3)])
def test_strip_rule_takes_the_worse_waveform_in_either_order(linear, sine):
    figures = {"adamp_x4": {"linear": {"rms_mA": linear * 1e3}, "sine": {"rms_mA": sine * 1e3}}}
    rule = strip.strip_rule(figures)
    assert rule["waveform"] == ("linear" if linear > sine else "sine")
    assert rule["drivers_per_piece"] == 5
    assert rule["end_piece_mA"] == pytest.approx(1.0)
    assert rule["vatap_vias"] == 5
    assert rule["vatap_vias_for_drivers"] == 5


def test_strip_rule_of_one_driver_past_the_piece_limit_fails():
    with pytest.raises(StripError, match="above the piece limit"):
        strip.strip_rule({"adamp_x4": {"linear": {"rms_mA": 1.0001}, "sine": {"rms_mA": 0.5}}})


def test_input_past_the_ao21_load_fails(folder):
    runs = strip.input_runs(folder, ["fast", "fast_1p65"])
    swing = {"fast": 1.32, "fast_1p65": 1.65}
    results = {run.name: {"charge": 16.71e-15 * swing[run.info["corner"]]} for run in runs}
    figures, faults = strip.input_figures(runs, results)
    assert faults == [] and figures["fast"] == pytest.approx(16.71)
    results[runs[1].name]["charge"] = 16.73e-15 * 1.65
    figures, faults = strip.input_figures(runs, results)
    assert len(faults) == 1 and "16.73 fF makes a rail of 26.01 fF" in faults[0]
    results[runs[1].name]["charge"] = 0.0
    assert len(strip.input_figures(runs, results)[1]) == 1


# running

ALL_VALUES = ("rise = 1.0002e-08", "fall = 1.0002e-08", "peak_out = 2.1e-04", "peak_back = -2.1e-04",
              "rms = 1.98e-04", "driven = 1.65", "undriven = 0.0", "undriven_pct = 4.5", "driven_pct = 100",
              "charge = 2.6e-14")


def printing(tmp_path, lines):
    return stub(tmp_path, "echo '" + "\n".join(lines) + "'")


def test_missing_measured_value_fails_with_one_line(fake_kit, folder, tmp_path, capsys):
    command = printing(tmp_path, [line for line in ALL_VALUES if not line.startswith("rise")])
    arguments = ["--cell", "adamp_x4", "--case", "strip", "--extracted", str(folder), "--out", str(tmp_path / "out")]
    assert strip.main(arguments, command) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1
    assert error[0].startswith("strip: strip_adamp_x4_") and error[0].endswith("missing output rise")
    assert not (tmp_path / "out" / strip.RESULTS).exists()


def test_missing_bounce_value_fails_with_one_line(fake_kit, folder, tmp_path, capsys):
    command = printing(tmp_path, [line for line in ALL_VALUES if not line.startswith("undriven_pct")])
    arguments = ["--cell", "adamp_x1", "--case", "bounce", "--extracted", str(folder), "--out", str(tmp_path / "out")]
    assert strip.main(arguments, command) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].endswith("missing output undriven_pct")


def test_garbled_measured_value_fails(fake_kit, folder, tmp_path, capsys):
    lines = [line for line in ALL_VALUES if not line.startswith("rms")] + ["rms = failed"]
    arguments = ["--cell", "adamp_x4", "--case", "strip", "--extracted", str(folder), "--out", str(tmp_path / "out")]
    assert strip.main(arguments, printing(tmp_path, lines)) == 1
    assert "failed" in capsys.readouterr().err


def test_short_transition_fails_the_run(fake_kit, folder, tmp_path, capsys):
    lines = ["rise = 9.9e-09" if line.startswith("rise") else line for line in ALL_VALUES]
    arguments = ["--cell", "adamp_x4", "--case", "strip", "--extracted", str(folder), "--out", str(tmp_path / "out")]
    assert strip.main(arguments, printing(tmp_path, lines)) == 1
    error = capsys.readouterr().err
    assert "strip_adamp_x4_linear_Y: VA rise transition 9.900 ns is outside 10 to 200 ns" in error
    summary = json.loads((tmp_path / "out" / strip.RESULTS).read_text())
    assert summary["passed"] is False


def test_run_writes_the_summary_with_its_faults(fake_kit, folder, tmp_path, capsys):
    arguments = ["--cell", "adamp_x4", "--case", "strip", "--case", "bounce", "--extracted", str(folder),
                 "--out", str(tmp_path / "out")]
    lines = ["rms = 1.9796e-04" if line.startswith("rms") else line for line in ALL_VALUES]
    status = strip.main(arguments, printing(tmp_path, lines))
    output = capsys.readouterr()
    assert "sine: RMS 0.1980 mA against 0.1501 mA" in output.out
    assert status == 1
    summary = json.loads((tmp_path / "out" / strip.RESULTS).read_text())
    assert summary["rule"]["drivers_per_piece"] == 5
    assert summary["bounce"]["adamp_x4"]["fast"]["undriven_pct"] == 4.5
    assert summary["faults"] == [line[len("strip: "):] for line in output.err.strip().splitlines()]


def test_strip_without_the_reference_cell_fails(fake_kit, folder, tmp_path, capsys):
    arguments = ["--cell", "adamp_x1", "--case", "strip", "--extracted", str(folder), "--out", str(tmp_path / "out")]
    assert strip.main(arguments, printing(tmp_path, ALL_VALUES)) == 1
    assert "adamp_x4 is not in the cell list" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert strip.main(["--out", str(tmp_path / "out")]) == 1
    assert "no kit" in capsys.readouterr().err
