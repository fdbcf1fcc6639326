"""The finger study: candidates, the choice, the drawn checks' report and the command line."""
import json
import subprocess

import pytest

from otadi.study import fingers
from otadi.study.fingers import Candidate, FingerError, Figures


def figures(total_typ, total_slow=100.0):
    return {"typ": Figures(split_vdd=total_typ - 60.0, va_bit=60.0), "slow": Figures(split_vdd=total_slow - 80.0,
                                                                                       va_bit=80.0)}


def found_of(totals: dict) -> dict:
    return {(candidate, corner): value for candidate, total in totals.items()
            for corner, value in figures(total).items()}


FIRST = Candidate(4, 0.5, 1.0, 8)
TALL = Candidate(4, 0.96, 1.24, 8)
NARROW = Candidate(4, 0.96, 1.24, 6)


@pytest.mark.parametrize("order", [(FIRST, TALL, NARROW), (FIRST, NARROW, TALL)])
def test_choice_is_the_lowest_total_in_either_order(order):
    widths = {FIRST: 12.96, TALL: 12.96, NARROW: 11.04}
    assert fingers.choose(list(order), widths, found_of({FIRST: 84.0, TALL: 75.0, NARROW: 76.0}))[4] == TALL
    assert fingers.choose(list(order), widths, found_of({FIRST: 84.0, TALL: 76.0, NARROW: 75.0}))[4] == NARROW


def test_choice_skips_a_candidate_wider_than_the_first():
    widths = {FIRST: 12.96, TALL: 12.96 + 0.48, NARROW: 11.04}
    found = found_of({FIRST: 84.0, TALL: 70.0, NARROW: 76.0})
    assert fingers.choose([FIRST, TALL, NARROW], widths, found)[4] == NARROW
    assert not fingers.eligible(TALL, [FIRST, TALL, NARROW], widths)
    assert fingers.eligible(NARROW, [FIRST, TALL, NARROW], widths)


def test_choice_at_equal_energy_takes_the_narrower():
    widths = {FIRST: 12.96, TALL: 12.96, NARROW: 11.04}
    assert fingers.choose([FIRST, TALL, NARROW], widths, found_of({FIRST: 84.0, TALL: 75.0, NARROW: 75.0}))[4] == NARROW


def test_choice_per_drive():
    small = Candidate(1, 0.5, 1.0, 2)
    tall = Candidate(1, 0.96, 1.24, 2)
    widths = {FIRST: 12.96, TALL: 12.96, small: 5.76, tall: 5.76}
    chosen = fingers.choose([FIRST, TALL, small, tall], widths, found_of({FIRST: 84.0, TALL: 75.0, small: 26.0,
                                                                        tall: 27.0}))
    assert chosen == {4: TALL, 1: small}


def test_candidate_names_and_description():
    assert TALL.name == "adamp_x4-n0.96-p1.24-f8" and TALL.cell == "adamp_x4"
    cell = NARROW.describe()
    assert cell.name == "adamp_x4" and cell.device("MP_YN").width == 1.24 and cell.device("MN_Y").fingers == 6


def test_config_takes_the_limits_and_the_candidate_views(tmp_path):
    text = fingers.config(tmp_path, ["adamp_x4"]).read_text()
    assert f'include = "{fingers.LIMITS}"' in text
    assert f'layout = "{tmp_path}/gds/{{cell}}.gds"' in text and 'cells = ["adamp_x4"]' in text


def test_candidate_that_cannot_be_drawn_stops(tmp_path):
    tall = Candidate(4, 0.97, 1.0, 8)
    with pytest.raises(FingerError, match="adamp_x4-n0.97-p1-f8: drawing: adamp_x4: MN_Y has 0.97 um fingers"):
        fingers.draw(tall.name, tmp_path / "tall", lambda name: tall.describe(), [tall.cell])


# The drawn checks' report

def fake_signoff(monkeypatch, report, returncode=0):
    def run(arguments, name, step):
        out = arguments[arguments.index("--out") + 1]
        if report is not None:
            (fingers.Path(out)).mkdir(parents=True, exist_ok=True)
            (fingers.Path(out) / "report.json").write_text(report if isinstance(report, str) else json.dumps(report))
        return subprocess.CompletedProcess(arguments, returncode, "", "SIGNOFF FAIL")
    monkeypatch.setattr(fingers, "signoff", run)


def report(failing=(), area=41.7):
    return {"checks": {name: {"status": "fail" if name in failing else "pass"} for name in fingers.DRAWN.split(",")},
            "figures": {"adamp_x4.area_um2": area}}


def test_drawn_checks_give_the_area(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, report())
    assert fingers.checked(TALL, tmp_path) == 41.7


@pytest.mark.parametrize("failing", [("drc",), ("abutment", "lvs")])
def test_a_failed_drawn_check_stops(tmp_path, monkeypatch, failing):
    fake_signoff(monkeypatch, report(failing), returncode=1)
    with pytest.raises(FingerError, match=f"drawn checks: {', '.join(sorted(failing))} failed"):
        fingers.checked(TALL, tmp_path)


def test_a_check_left_out_of_the_report_stops(tmp_path, monkeypatch):
    partial = report()
    del partial["checks"]["original"]
    fake_signoff(monkeypatch, partial)
    with pytest.raises(FingerError, match="drawn checks: original failed"):
        fingers.checked(TALL, tmp_path)


@pytest.mark.parametrize("text", [None, "{", json.dumps({"checks": {}, "figures": {}}),
                                  json.dumps({"checks": {}, "figures": {"adamp_x4.area_um2": "wide"}})])
def test_missing_or_garbled_report_stops(tmp_path, monkeypatch, text):
    fake_signoff(monkeypatch, text, returncode=2)
    with pytest.raises(FingerError, match="drawn checks: no report"):
        fingers.checked(TALL, tmp_path)


def test_width_from_the_lef(tmp_path):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "otadi.lef").write_text("MACRO adamp_x4\n  SIZE 11.04 BY 3.78 ;\nEND adamp_x4\n")
    assert fingers.width(tmp_path, "adamp_x4") == 11.04
    (tmp_path / "lef" / "otadi.lef").write_text("MACRO adamp_x4\nEND adamp_x4\n")
    with pytest.raises(FingerError, match="adamp_x4: no SIZE"):
        fingers.width(tmp_path, "adamp_x4")


# Command line

@pytest.mark.parametrize("argv, words", [
    (["--jobs", "0"], "--jobs 0"),
    (["--jobs", "two"], "--jobs two"),
    (["--drive", "3"], "invalid choice"),
    (["--bogus"], "unrecognized"),
])
def test_bad_argument_stops_with_one_line(tmp_path, capsys, argv, words):
    assert fingers.main(["--out", str(tmp_path / "out"), *argv]) == 2
    error = capsys.readouterr().err
    assert words in error and len(error.strip().splitlines()) == 1
    assert not (tmp_path / "out").exists()


def test_out_is_needed(capsys):
    assert fingers.main([]) == 2
    assert "--out" in capsys.readouterr().err


def test_wrong_kit_stops_before_drawing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert fingers.main(["--out", str(tmp_path / "out")]) == 1
    assert "no kit" in capsys.readouterr().err
    assert not (tmp_path / "out" / fingers.CSV).exists() and not (tmp_path / "out" / "candidates").exists()
