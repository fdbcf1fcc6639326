import dataclasses
import math

import pytest

from otadi import cells, ngspice
from otadi.study import review
from otadi.study.review import ReviewError
from otadi.schematic import spice
from conftest import stub


def strip_run():
    return review.strip_runs()[0]


# decks

def test_every_run_fills_its_deck():
    for run in review.powerup_runs() + review.strip_runs():
        text = filled(run)
        assert "{{" not in text
        for name in run.names:
            assert f"echo \"{name} = $&{name}\"" in text


# circuit description

def filled(run):
    return ngspice.render((review.BENCHES / run.deck).read_text(), run.values)


def test_runs_take_the_described_netlist():
    netlist = spice(cells.cell("adamp_x4"))
    for run in review.powerup_runs() + review.strip_runs():
        assert run.netlist == netlist
        assert ".include cell.spice" in filled(run)
    assert not (review.BENCHES / "adamp.spice").exists()


def test_x4_runs_instantiate_the_cell_itself():
    for run in review.powerup_runs() + review.strip_runs():
        if run.info["drive"] != 4:
            continue
        text = filled(run)
        assert ".subckt" not in text
        assert [line.split()[-1] for line in text.splitlines() if line.startswith("X")] == ["adamp_x4"]
        if run.deck != "overdrive.cir":
            assert float(run.values["LOAD"]) == pytest.approx(2e-12)


def test_x8_runs_are_two_x4_in_parallel():
    runs = [run for run in review.strip_runs() if run.info["drive"] == 8]
    assert len(runs) == 2
    for run in runs:
        text = filled(run)
        lines = text.splitlines()
        start = lines.index(".subckt adamp_x8 A A_N Y Y_N VA VDD VSS")
        stop = lines.index(".ends adamp_x8")
        assert lines[start + 1:stop] == ["X1 A A_N Y Y_N VA VDD VSS adamp_x4",
                                         "X2 A A_N Y Y_N VA VDD VSS adamp_x4"]
        assert "2 adamp_x4 in parallel" in lines[0]
        assert "X1 A A_N Y Y_N VA VDD 0 adamp_x8" in lines
        assert float(run.values["LOAD"]) == pytest.approx(4e-12)


@pytest.mark.parametrize("drive", [2, 6, 16])
def test_drive_not_built_fails(drive):
    with pytest.raises(ReviewError, match=f"adamp_x{drive}"):
        review.copies(drive, review.described())


def test_unknown_described_cell_fails(monkeypatch):
    monkeypatch.setattr(review, "DESCRIBED", "adamp_x3")
    with pytest.raises(ReviewError, match="unknown cell"):
        review.strip_runs()


def test_described_ports_in_other_order_fail(monkeypatch):
    cell = cells.cell("adamp_x4")
    ports = ("A", "A_N", "Y_N", "Y", "VA", "VDD", "VSS")
    monkeypatch.setattr(review.cells, "cell", lambda name: dataclasses.replace(cell, ports=ports))
    with pytest.raises(ReviewError, match="ports"):
        review.powerup_runs()


def test_described_cell_without_load_fails(monkeypatch):
    cell = cells.cell("adamp_x4")
    monkeypatch.setattr(review.cells, "cell", lambda name: dataclasses.replace(cell, rated_load_pf=0.0))
    with pytest.raises(ReviewError, match="rated load"):
        review.strip_runs()


# waveform

@pytest.mark.parametrize("shape", ["sine", "linear"])
def test_ramp_times_increase(shape):
    text, windows, period = review.ramp_pwl(1.65, 10e-9, 0.36, shape)
    numbers = [float(word) for word in text.split()]
    times, volts = numbers[0::2], numbers[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert max(volts) == pytest.approx(1.65)
    assert min(volts) == 0
    assert period == pytest.approx(20e-9 / 0.36)
    assert float(windows["RSTOP"]) - float(windows["RSTART"]) == pytest.approx(10e-9)


def test_back_to_back_period_is_two_ramps():
    text, windows, period = review.ramp_pwl(1.2, 10e-9, 1.0)
    assert period == pytest.approx(20e-9)
    assert float(windows["PSTOP"]) == pytest.approx(3 * period)


@pytest.mark.parametrize("duty", [0, 1.01, -0.5])
def test_ramp_duty_outside_range_fails(duty):
    with pytest.raises(ReviewError):
        review.ramp_pwl(1.2, 10e-9, duty)


def test_ramp_unknown_shape_fails():
    with pytest.raises(ReviewError):
        review.ramp_pwl(1.2, 10e-9, 1.0, "square")


# figures and limits

def test_hand_figures_sine():
    hand = review.hand_figures(2e-12, 1.2, 10e-9, 1.0)
    assert hand["mean"] == pytest.approx(0.24e-3)
    assert hand["peak"] == pytest.approx(math.pi / 2 * 0.24e-3)
    assert hand["rms_period"] == pytest.approx(0.2666e-3, rel=1e-3)


def test_hand_figures_linear_with_idle_time():
    hand = review.hand_figures(2e-12, 1.2, 10e-9, 0.25, "linear")
    assert hand["peak"] == pytest.approx(0.24e-3)
    assert hand["rms_period"] == pytest.approx(0.12e-3)


def test_worst_peak_either_order():
    assert review.worst_peak(1e-3, -2e-3) == 2e-3
    assert review.worst_peak(2e-3, -1e-3) == 2e-3


def test_segment_limit():
    assert review.segment_passes(0.5e-3)
    assert not review.segment_passes(0.5001e-3)


def test_floating_rail_limit():
    assert not review.floats_up(0.12, 1.2)
    assert review.floats_up(0.1201, 1.2)


def test_hand_agreement_limit():
    assert review.agrees(1.149, 1.0)
    assert review.agrees(0.851, 1.0)
    assert not review.agrees(1.151, 1.0)
    assert not review.agrees(0.849, 1.0)
    with pytest.raises(ReviewError):
        review.agrees(1.0, 0.0)


def test_duty_from_case_figures():
    assert review.duty_from(0.16e-3, 0.267e-3) == pytest.approx(0.36, abs=0.005)
    with pytest.raises(ReviewError):
        review.duty_from(0.3e-3, 0.267e-3)
    with pytest.raises(ReviewError):
        review.duty_from(0.1e-3, 0.0)


# running

def test_simulate_writes_deck_and_netlist(fake_kit, tmp_path):
    run = strip_run()
    text = "\n".join(f"{name} = 1e-3" for name in run.names)
    values = review.simulate(run, tmp_path / "out", stub(tmp_path, f"echo '{text}'"))
    assert values == {name: 1e-3 for name in run.names}
    folder = tmp_path / "out" / run.name
    assert (folder / "deck.cir").read_text() == filled(run)
    assert (folder / "cell.spice").read_text() == spice(cells.cell("adamp_x4"))


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert review.main(["--out", str(tmp_path / "out")]) == 1
    assert "no kit" in capsys.readouterr().err


def strip_results(scale):
    results = {}
    for run in review.strip_runs():
        hand = review.hand_figures(run.info["load"], run.info["swing"], review.RAMP,
                                   run.info["duty"], run.info["shape"])
        results[run.name] = {"peak_out": hand["peak"], "peak_back": -hand["peak"],
                             "rms_period": hand["rms_period"], "rms_ramp": hand["rms_ramp"],
                             "charge_ramp": scale * hand["mean"] * review.RAMP}
    return results


def test_strip_report_accepts_hand_figures():
    lines, disagreements = review.report_strip(review.strip_runs(), strip_results(1.0))
    assert disagreements == []
    assert any("case 4 holds" in line for line in lines)
    assert "  adamp_x8 as 2 adamp_x4 in parallel" in lines


def test_strip_report_flags_charge_off_by_two():
    lines, disagreements = review.report_strip(review.strip_runs(), strip_results(2.0))
    assert len(disagreements) == len(review.strip_runs())
