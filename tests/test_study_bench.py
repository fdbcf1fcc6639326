"""The study bench of signoff/otadi.toml, which prints what make study wrote."""
import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "spec" / "study.py"
SPEC = importlib.util.spec_from_file_location("study_bench", BENCH)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

SLOPE_HEADER = "cell,corner,wave,load_pf,coupling,first_ns,last_ns,points,measured,expected,miss"


def slopes(overrides=None):
    rows = [SLOPE_HEADER]
    for corner in ("typ", "slow"):
        for cell, coupling in study.SWEEPS:
            for wave in study.WAVES:
                row = {"cell": cell, "corner": corner, "wave": wave, "load_pf": "1", "coupling": f"{coupling:g}",
                       "first_ns": "10", "last_ns": "200", "points": "7", "measured": "-0.95", "expected": "-0.97",
                       "miss": ""}
                row.update((overrides or {}).get((cell, corner, wave, coupling), {}))
                rows.append(",".join(row[column] for column in SLOPE_HEADER.split(",")))
    return "\n".join(rows) + "\n"


def noise(peak="0.05"):
    rows = [",".join(study.NOISE_COLUMNS)]
    for corner in ("typ", "slow"):
        for driver in study.DRIVERS:
            rows.append(f"{driver},{corner},{peak},0.08")
    return "\n".join(rows) + "\n"


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    (tmp_path / "slopes.csv").write_text(slopes())
    (tmp_path / "noise.csv").write_text(noise())
    return tmp_path


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_every_row_at_the_corner(folder, capsys):
    assert study.main([str(folder)]) == 0
    figures = printed(capsys)
    assert figures["adamp_x4_coupled_sine_slope_miss"] == "0.0200"
    assert figures["ao21_x1_trapezoid_decades"] == "1.3010"
    assert figures["adamp_x1_peak_ratio"] == "0.05" and figures["adamp_x4_didt_ratio"] == "0.08"
    assert len(figures) == 2 * len(study.SWEEPS) * len(study.WAVES) + 2 * len(study.DRIVERS)


def test_only_this_corner_is_read(folder, capsys):
    (folder / "slopes.csv").write_text(slopes({("adamp_x1", "typ", "sine", 0.0): {"measured": "-0.5"}}))
    assert study.main([str(folder)]) == 0
    assert printed(capsys)["adamp_x1_sine_slope_miss"] == "0.0200"


def test_short_window_prints_its_span(folder, capsys):
    (folder / "slopes.csv").write_text(slopes({("ao21_x1", "slow", "sine", 0.0): {"last_ns": "60", "miss": "short"}}))
    assert study.main([str(folder)]) == 0
    assert printed(capsys)["ao21_x1_sine_decades"] == "0.7782"


def test_no_window_prints_zero_decades(folder, capsys):
    empty = {"first_ns": "", "last_ns": "", "points": "0", "measured": "", "expected": "", "miss": "none"}
    (folder / "slopes.csv").write_text(slopes({("ao21_x1", "slow", "sine", 0.0): empty}))
    assert study.main([str(folder)]) == 0
    figures = printed(capsys)
    assert figures["ao21_x1_sine_decades"] == "0" and "ao21_x1_sine_slope_miss" not in figures


@pytest.mark.parametrize("name, text", [
    ("slopes.csv", ""),
    ("slopes.csv", SLOPE_HEADER + "\n"),
    ("slopes.csv", slopes().replace("measured", "slope")),
    ("slopes.csv", slopes({("adamp_x4", "slow", "sine", 0.3): {"measured": "-0.9x"}})),
    ("slopes.csv", slopes({("adamp_x4", "slow", "sine", 0.3): {"expected": "nan"}})),
    ("slopes.csv", "\n".join(line for line in slopes().splitlines() if not line.startswith("adamp_x1,slow,sine"))),
    ("slopes.csv", slopes() + slopes().splitlines()[-1] + "\n"),
    ("noise.csv", noise("")),
    ("noise.csv", ",".join(study.NOISE_COLUMNS) + "\n"),
], ids=["empty", "header only", "no measured column", "garbled", "not finite", "missing row", "twice", "no ratio",
        "no noise rows"])
def test_bad_table_fails(folder, capsys, name, text):
    (folder / name).write_text(text)
    assert study.main([str(folder)]) == 1
    assert capsys.readouterr().err.startswith("study: ")


@pytest.mark.parametrize("name", ["slopes.csv", "noise.csv"])
def test_missing_table_fails(folder, capsys, name):
    (folder / name).unlink()
    assert study.main([str(folder)]) == 1
    assert "make study writes it" in capsys.readouterr().err


def test_no_corner_fails(folder, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert study.main([str(folder)]) == 1
