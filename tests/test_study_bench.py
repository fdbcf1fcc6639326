"""The study benches of signoff/otadi.toml, which print what make study wrote for one cell."""
import importlib.util
from pathlib import Path

import pytest

from otadi.study import fit

BENCH = Path(__file__).resolve().parent.parent / "benches" / "spec" / "study.py"
SPEC = importlib.util.spec_from_file_location("study_bench", BENCH)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

SLOPE_HEADER = "cell,corner,wave,load_pf,coupling,first_ns,last_ns,points,measured,expected,miss,finer"
RAMPS = (10.0, 20.0, 40.0)


def slopes(overrides=None):
    rows = [SLOPE_HEADER]
    for corner in ("typ", "slow"):
        for cell, cases in study.RECHECKS.items():
            for load, coupling in cases:
                for wave in study.WAVES:
                    row = {"cell": cell, "corner": corner, "wave": wave, "load_pf": f"{load:g}",
                           "coupling": f"{coupling:g}", "first_ns": "10", "last_ns": "200", "points": "7",
                           "measured": "-0.95", "expected": "-0.97", "miss": "", "finer": "1"}
                    row.update((overrides or {}).get((cell, corner, wave, coupling), {}))
                    rows.append(",".join(row[column] for column in SLOPE_HEADER.split(",")))
    return "\n".join(rows) + "\n"


def noise(peak="0.05"):
    rows = [",".join(study.NOISE_COLUMNS)]
    rows += [f"{driver},{corner},{peak},0.08" for corner in ("typ", "slow") for driver in study.DRIVERS]
    return "\n".join(rows) + "\n"


def sweep_table(cell, corner, load, coupling):
    rows = [",".join(fit.HEADER)]
    for wave in study.WAVES:
        rows += [f"{cell},{corner},{wave},{load:g},{coupling:g},{full:g},{100 / full:g},0,0,{100 / full:g}"
                 for full in RAMPS]
    return "\n".join(rows) + "\n"


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    for cell in study.RECHECKS:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} A A_N Y Y_N VA VDD VSS\n.ends\n")
    (tmp_path / "slopes.csv").write_text(slopes())
    (tmp_path / "noise.csv").write_text(noise())
    for cell, cases in study.RECHECKS.items():
        for load, coupling in cases:
            (tmp_path / f"{study.stem(cell, 'slow', load, coupling)}.csv").write_text(
                sweep_table(cell, "slow", load, coupling))
    reruns = {}
    # A point rerun at another step than the sweep's reads 10% off
    monkeypatch.setattr(study, "rerun", lambda cell, corner, load, coupling, full, finer, netlist, work:
                        reruns.get((load, coupling), 1.0) * 100 / full * (1 + 0.1 * (finer != reruns.get("finer", 1))))
    return tmp_path, reruns


def bench(folder, cell, monkeypatch):
    path, _ = folder
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path / f"{cell}.spice"))
    return study.main([cell, str(path)])


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_every_row_of_the_cell_at_the_corner(folder, capsys, monkeypatch):
    assert bench(folder, "adamp_x4", monkeypatch) == 0
    figures = printed(capsys)
    assert figures["adamp_x4_coupled_sine_slope_miss"] == "0.0200"
    assert figures["adamp_x4_trapezoid_decades"] == "1.3010"
    assert figures["peak_ratio"] == "0.05" and figures["didt_ratio"] == "0.08"
    assert figures["recheck_pct"] == "0.0000"
    assert len(figures) == 2 * 2 * 2 + 2 + 1


def test_logic_cell_has_no_noise_rows(folder, capsys, monkeypatch):
    assert bench(folder, "ao21_x1", monkeypatch) == 0
    assert set(printed(capsys)) == {"ao21_x1_sine_decades", "ao21_x1_sine_slope_miss", "ao21_x1_trapezoid_decades",
                                    "ao21_x1_trapezoid_slope_miss", "recheck_pct"}


@pytest.mark.parametrize("first, second", [(1.02, 0.995), (0.995, 1.02)])
def test_recheck_takes_the_worst_case(folder, capsys, monkeypatch, first, second):
    _, reruns = folder
    reruns.update({(2.0, 0.0): first, (2.0, 0.3): second})
    assert bench(folder, "adamp_x4", monkeypatch) == 0
    assert printed(capsys)["recheck_pct"] == "2.0000"


@pytest.mark.parametrize("family, rated", [(1.03, 0.99), (0.99, 1.03)])
def test_recheck_covers_the_family_sweep(folder, capsys, monkeypatch, family, rated):
    _, reruns = folder
    reruns.update({(0.5, 0.0): family, (2.0, 0.0): rated})
    assert bench(folder, "adamp_x4", monkeypatch) == 0
    assert printed(capsys)["recheck_pct"] == "3.0000"


@pytest.mark.parametrize("cell", ["adamp_x2", "adamp_x8"])
def test_new_drive_prints_its_recheck_and_noise(folder, capsys, monkeypatch, cell):
    _, reruns = folder
    reruns.update({(2.0, 0.0): 1.004})
    assert bench(folder, cell, monkeypatch) == 0
    assert printed(capsys) == {"peak_ratio": "0.05", "didt_ratio": "0.08", "recheck_pct": "0.4000"}


def test_recheck_runs_at_the_step_of_the_sweep(folder, capsys, monkeypatch):
    path, reruns = folder
    reruns["finer"] = 2
    (path / "slopes.csv").write_text(slopes({("adamp_x8", "slow", "trapezoid", 0.0): {"finer": "2"}}))
    assert bench(folder, "adamp_x8", monkeypatch) == 0
    assert printed(capsys)["recheck_pct"] == "0.0000"


@pytest.mark.parametrize("finer", ["", "0.5", "x"])
def test_recheck_without_a_step_fails(folder, capsys, monkeypatch, finer):
    path, _ = folder
    (path / "slopes.csv").write_text(slopes({("adamp_x8", "slow", "trapezoid", 0.0): {"finer": finer}}))
    assert bench(folder, "adamp_x8", monkeypatch) == 1
    assert capsys.readouterr().err.startswith("study: ")


def test_slope_row_of_the_rated_load_is_read(folder, capsys, monkeypatch):
    path, _ = folder
    # adamp_x4 has rows at 0.5 pF and 2 pF; only the rated load's is a slope row
    (path / "slopes.csv").write_text(slopes({("adamp_x4", "slow", "sine", 0.0): {"measured": "-0.93"}}).replace(
        "adamp_x4,slow,sine,0.5,0,10,200,7,-0.93", "adamp_x4,slow,sine,0.5,0,10,200,7,-0.5"))
    assert bench(folder, "adamp_x4", monkeypatch) == 0
    assert printed(capsys)["adamp_x4_sine_slope_miss"] == "0.0400"


def test_only_this_corner_is_read(folder, capsys, monkeypatch):
    path, _ = folder
    (path / "slopes.csv").write_text(slopes({("adamp_x1", "typ", "sine", 0.0): {"measured": "-0.5"}}))
    assert bench(folder, "adamp_x1", monkeypatch) == 0
    assert printed(capsys)["adamp_x1_sine_slope_miss"] == "0.0200"


def test_short_window_prints_its_span(folder, capsys, monkeypatch):
    path, _ = folder
    (path / "slopes.csv").write_text(slopes({("ao21_x1", "slow", "sine", 0.0): {"last_ns": "60", "miss": "short"}}))
    assert bench(folder, "ao21_x1", monkeypatch) == 0
    assert printed(capsys)["ao21_x1_sine_decades"] == "0.7782"


def test_no_window_prints_zero_decades(folder, capsys, monkeypatch):
    path, _ = folder
    empty = {"first_ns": "", "last_ns": "", "points": "0", "measured": "", "expected": "", "miss": "none"}
    (path / "slopes.csv").write_text(slopes({("ao21_x1", "slow", "sine", 0.0): empty}))
    assert bench(folder, "ao21_x1", monkeypatch) == 0
    figures = printed(capsys)
    assert figures["ao21_x1_sine_decades"] == "0" and "ao21_x1_sine_slope_miss" not in figures


@pytest.mark.parametrize("name, text", [
    ("slopes.csv", ""),
    ("slopes.csv", SLOPE_HEADER + "\n"),
    ("slopes.csv", slopes().replace("measured", "slope")),
    ("slopes.csv", slopes({("adamp_x4", "slow", "sine", 0.3): {"measured": "-0.9x"}})),
    ("slopes.csv", slopes({("adamp_x4", "slow", "sine", 0.3): {"expected": "nan"}})),
    ("slopes.csv", "\n".join(line for line in slopes().splitlines() if not line.startswith("adamp_x4,slow,sine"))),
    ("slopes.csv", slopes() + next(line for line in slopes().splitlines() if line.startswith("adamp_x4,slow,sine")) + "\n"),
    ("noise.csv", noise("")),
    ("noise.csv", ",".join(study.NOISE_COLUMNS) + "\n"),
    ("adamp_x4_slow_2pF_coupled0.3.csv", ",".join(fit.HEADER) + "\n"),
    ("adamp_x4.spice", ".subckt adamp_x1 A A_N Y Y_N VA VDD VSS\n.ends\n"),
], ids=["empty", "header only", "no measured column", "garbled", "not finite", "missing row", "twice", "no ratio",
        "no noise rows", "no sweep rows", "another cell's netlist"])
def test_bad_input_fails(folder, capsys, monkeypatch, name, text):
    path, _ = folder
    (path / name).write_text(text)
    assert bench(folder, "adamp_x4", monkeypatch) == 1
    assert capsys.readouterr().err.startswith("study: ")


@pytest.mark.parametrize("name", ["slopes.csv", "noise.csv", "adamp_x4_slow_2pF.csv"])
def test_missing_table_fails(folder, capsys, monkeypatch, name):
    path, _ = folder
    (path / name).unlink()
    assert bench(folder, "adamp_x4", monkeypatch) == 1
    assert "make study writes it" in capsys.readouterr().err


@pytest.mark.parametrize("variable, value", [("SIGNOFF_CORNER", ""), ("SIGNOFF_CORNER", "fast"),
                                             ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_NETLIST", "")])
def test_bad_environment_fails(folder, capsys, monkeypatch, variable, value):
    path, _ = folder
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path / "adamp_x4.spice"))
    monkeypatch.setenv(variable, value)
    assert study.main(["adamp_x4", str(path)]) == 1
    assert capsys.readouterr().err.startswith("study: ")


def test_unknown_cell_is_refused(folder, capsys):
    path, _ = folder
    assert study.main(["nokit_x1", str(path)]) == 2
