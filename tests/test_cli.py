"""The otadi command line, run as the installed script."""
import csv
import os
import subprocess
import sys
from pathlib import Path

import pytest

OTADI = Path(sys.executable).parent / "otadi"


def run(arguments, cwd, prefix=()):
    return subprocess.run(
        [*prefix, str(OTADI), *arguments], cwd=cwd, capture_output=True, text=True, timeout=120
    )


@pytest.fixture
def place(tmp_path):
    """An empty working folder and an empty output folder."""
    cwd = tmp_path / "cwd"
    out = tmp_path / "out"
    cwd.mkdir()
    out.mkdir()
    return cwd, out


def assert_refused(result, cwd, out, *names):
    assert result.returncode == 2, result.stderr
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert result.stderr.endswith("\n")
    for name in names:
        assert name in lines[0]
    assert list(cwd.iterdir()) == []
    if out.exists():
        assert list(out.iterdir()) == []


def test_unknown_cell(place):
    cwd, out = place
    result = run(["build", "--cell", "nocell", "--out", str(out)], cwd)
    assert_refused(result, cwd, out, "--cell", "nocell")


def test_unknown_set(place):
    cwd, out = place
    result = run(["build", "--set", "noset", "--out", str(out)], cwd)
    assert_refused(result, cwd, out, "--set", "noset")


def test_unknown_cell_after_good_one(place):
    cwd, out = place
    result = run(["build", "--cell", "adamp_x1", "--cell", "nocell", "--out", str(out)], cwd)
    assert_refused(result, cwd, out, "--cell", "nocell")


def test_missing_output_folder(place):
    cwd, out = place
    absent = out / "absent"
    result = run(["build", "--cell", "adamp_x1", "--out", str(absent)], cwd)
    assert_refused(result, cwd, out, "--out", str(absent))
    assert not absent.exists()


def test_unwritable_output_folder(place):
    cwd, out = place
    out.chmod(0o500)
    try:
        prefix = ()
        if os.access(out, os.W_OK):
            # Root writes through mode 0o500, so the folder is bound read-only onto itself in a
            # private mount namespace, which ends with the command.
            assert os.geteuid() == 0
            script = 'mount --bind "$0" "$0" && mount -o remount,ro,bind "$0" "$0" && exec "$@"'
            prefix = ("unshare", "--mount", "sh", "-c", script, str(out))
        result = run(["build", "--cell", "adamp_x1", "--out", str(out)], cwd, prefix)
    finally:
        out.chmod(0o700)
    assert_refused(result, cwd, out, "--out", str(out), "not writable")


def test_misspelt_option(place):
    cwd, out = place
    result = run(["build", "--sett", "core", "--out", str(out)], cwd)
    assert_refused(result, cwd, out, "--sett")


def test_out_without_value(place):
    cwd, out = place
    result = run(["build", "--cell", "adamp_x1", "--out"], cwd)
    assert_refused(result, cwd, out, "--out")


def test_out_left_out(place):
    cwd, out = place
    result = run(["build", "--cell", "adamp_x1"], cwd)
    assert_refused(result, cwd, out, "--out")


def test_nothing_to_build(place):
    cwd, out = place
    result = run(["build", "--out", str(out)], cwd)
    assert_refused(result, cwd, out, "--set", "--cell")


def test_no_command(place):
    cwd, out = place
    result = run([], cwd)
    assert_refused(result, cwd, out, "command")


def test_build_one_cell(place):
    cwd, _ = place
    build = cwd.parent / "build"
    build.mkdir()
    result = run(["build", "--cell", "adamp_x1", "--out", str(build)], cwd)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert result.stdout.splitlines() == ["build adamp_x1"]
    assert list(cwd.iterdir()) == []

    written = sorted(str(path.relative_to(build)) for path in build.rglob("*") if path.is_file())
    assert written == [
        "fallback.csv",
        "gds/adamp_x1.gds",
        "lef/otadi.lef",
        "spice/adamp_x1.spice",
        "verilog/otadi.v",
    ]
    for name in written:
        assert (build / name).stat().st_size > 0, name
    assert "MACRO adamp_x1" in (build / "lef/otadi.lef").read_text()
    assert "module adamp_x1 " in (build / "verilog/otadi.v").read_text()
    assert ".subckt adamp_x1 " in (build / "spice/adamp_x1.spice").read_text()
    with open(build / "fallback.csv", newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["cell", "step", "reason"]
    assert all(row[0] == "adamp_x1" for row in rows[1:])


def test_planned_cell_refused(place):
    cwd, out = place
    result = run(["build", "--cell", "adamp2_x8", "--out", str(out)], cwd)
    assert_refused(result, cwd, out, "adamp2_x8", "not drawn yet")


def test_drive_that_does_not_exist_refused(place):
    cwd, out = place
    result = run(["build", "--cell", "adamp_x1", "--cell", "adamp_x3", "--out", str(out)], cwd)
    assert_refused(result, cwd, out, "--cell", "adamp_x3")


@pytest.mark.parametrize("nfet, pfet, fault", [
    (0.1, 1.0, "adamp_x4: MN_Y has 0.1 um fingers, below the kit's minimum of 0.15 um for sg13_lv_nmos"),
    (0.5, 0.2, "adamp_x4: MP_Y has 0.2 um fingers, narrower than the 0.3 um that a contact in a straight diffusion needs"),
    (0.97, 1.0, "adamp_x4: MN_Y has 0.97 um fingers, wider than the 0.96 um the row holds"),
    (0.5, 1.25, "adamp_x4: MP_Y has 1.25 um fingers, wider than the 1.24 um the row holds"),
])
def test_finger_that_cannot_be_drawn_writes_nothing(tmp_path, monkeypatch, capsys, nfet, pfet, fault):
    from otadi import cli
    from otadi.cells import CELLS
    from otadi.cells.adamp import adamp

    monkeypatch.setitem(CELLS, "adamp_x4", lambda: adamp(4, nfet, pfet))
    status = cli.main(["build", "--cell", "adamp_x1", "--cell", "adamp_x4", "--out", str(tmp_path)])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.err.splitlines() == [f"otadi: build: {fault}"]
    assert list(tmp_path.iterdir()) == []


def test_cell_that_cannot_be_drawn_writes_nothing(tmp_path, monkeypatch, capsys):
    from dataclasses import replace

    from otadi import cli
    from otadi.cells import CELLS
    from otadi.cells import cell as describe

    broken = replace(describe("adamp_x1"), plan=None)
    monkeypatch.setitem(CELLS, "adamp_x4", lambda: broken)
    status = cli.main(["build", "--cell", "adamp_x1", "--cell", "adamp_x4", "--out", str(tmp_path)])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.err.splitlines() == ["otadi: build: adamp_x1: no layout plan"]
    assert list(tmp_path.iterdir()) == []


def test_description_that_cannot_be_read_writes_nothing(tmp_path, monkeypatch, capsys):
    from dataclasses import replace

    from otadi import cli
    from otadi.cells import CELLS
    from otadi.cells import cell as describe
    from otadi.circuit import validate

    adamp = describe("adamp_x1")
    stages = {pin: stage for pin, stage in adamp.stages.items() if pin != "A_N"}
    monkeypatch.setitem(CELLS, "adamp_x1", lambda: validate(replace(adamp, stages=stages)))
    status = cli.main(["build", "--cell", "adamp_x1", "--out", str(tmp_path)])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.err.splitlines() == ["otadi: build: adamp_x1: data pin A_N has no phase"]
    assert list(tmp_path.iterdir()) == []


def test_sweep_refusal_through_the_script(place):
    cwd, out = place
    result = run(["sweep", "adamp_x4", "--load", "2q", "--ramp", "0.5n:200n", "--out", str(out / "study")], cwd)
    assert_refused(result, cwd, out, "--load 2q")
    result = run(["sweep", "split_x1", "--load", "2p", "--ramp", "0.5n:200n", "--out", str(out / "study")], cwd)
    assert_refused(result, cwd, out, "split_x1", "no power-clock pin")
