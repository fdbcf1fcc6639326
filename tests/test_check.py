"""otadi check: refused arguments, the signoff command line, and a planted DRC error in a second build."""
import os
import signal
import stat
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from otadi import cli
from otadi.check import command

ROOT = Path(__file__).resolve().parent.parent
METAL1 = (8, 0)

# A 0.05 um Metal1 sliver in adamp_x1, at least 0.3 um from its other Metal1 (rule M1.a asks 0.16 um width).
SLIVER = kdb.DBox(0.30, 1.60, 0.35, 2.60)


def fake_signoff(folder: Path, body: str) -> Path:
    """A signoff stand-in that records its arguments and working folder, then runs body."""
    folder.mkdir(exist_ok=True)
    path = folder / "signoff"
    record = folder / "called"
    path.write_text(f'#!/bin/sh\npwd > "{record}"\nprintf "%s\\n" "$@" >> "{record}"\n{body}\n')
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return record


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with a configuration, a build folder with gds/, and a stand-in signoff first on PATH."""
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "otadi.toml").write_text("")
    (root / "out" / "gds").mkdir(parents=True)
    monkeypatch.chdir(root)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    return root


def assert_refused(capfd, status, expected, *words):
    captured = capfd.readouterr()
    assert status == expected
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    for word in words:
        assert word in lines[0]


@pytest.mark.parametrize("arguments, words", [
    (["check", "nodrc", "out"], ["nodrc"]),
    (["check", "DRC", "out"], ["DRC"]),
    (["check", "drc"], ["folder"]),
    (["check"], ["check"]),
    (["check", "drc", "absent"], ["no folder absent"]),
    (["check", "drc", "signoff/otadi.toml"], ["no folder signoff/otadi.toml"]),
    (["check", "drc", "signoff"], ["folder signoff has no gds folder"]),
])
def test_refused_without_running_signoff(project, capfd, arguments, words):
    called = fake_signoff(project.parent / "bin", "exit 0")
    assert_refused(capfd, cli.main(arguments), 2, *words)
    assert not called.exists()


def test_outside_the_project_root(project, capfd, monkeypatch):
    called = fake_signoff(project.parent / "bin", "exit 0")
    monkeypatch.chdir(project / "out")
    assert_refused(capfd, cli.main(["check", "drc", "."]), 2, "signoff/otadi.toml", "project's root")
    assert not called.exists()


def test_signoff_missing(project, capfd, monkeypatch):
    monkeypatch.setenv("PATH", str(project.parent / "empty"))
    assert_refused(capfd, cli.main(["check", "lvs", "out"]), 1, "signoff is not on PATH")


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_command_line(project, check):
    fake_signoff(project.parent / "bin", "exit 0")
    out = (project / "out").resolve()
    assert command(check, "out/", project)[1:] == [
        "run", "signoff/otadi.toml", "--only", check, "-D", f"build={out}", "--out", f"{out}/signoff/otadi"]


def test_absolute_folder_elsewhere(project, tmp_path):
    fake_signoff(project.parent / "bin", "exit 0")
    elsewhere = tmp_path / "elsewhere"
    (elsewhere / "gds").mkdir(parents=True)
    arguments = command("drc", str(elsewhere), project)
    assert f"build={elsewhere.resolve()}" in arguments


@pytest.mark.parametrize("status", [0, 1, 2, 3])
def test_output_and_status_pass_through(project, capfd, status):
    called = fake_signoff(project.parent / "bin", f'echo "SIGNOFF line {status}"\necho "stderr line" >&2\nexit {status}')
    assert cli.main(["check", "drc", "out"]) == status
    captured = capfd.readouterr()
    assert captured.out == f"SIGNOFF line {status}\n"
    assert captured.err == "stderr line\n"
    lines = called.read_text().splitlines()
    assert Path(lines[0]).resolve() == project.resolve()
    assert lines[1:5] == ["run", "signoff/otadi.toml", "--only", "drc"]


def test_signal_gives_shell_status(project):
    fake_signoff(project.parent / "bin", "kill -TERM $$")
    assert cli.main(["check", "lvs", "out"]) == 128 + signal.SIGTERM


# A second build judged by the real signoff

def otadi(*arguments, cwd=ROOT):
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([sys.executable, "-m", "otadi.cli", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=600)


def plant_sliver(gds: Path):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    metal1 = layout.layer(*METAL1)
    sliver = kdb.Region(SLIVER.to_itype(layout.dbu))
    drawn = kdb.Region(top.begin_shapes_rec(metal1))
    assert drawn.interacting(sliver.sized(round(0.3 / layout.dbu))).is_empty()
    top.shapes(metal1).insert(SLIVER)
    layout.write(str(gds))


@pytest.mark.signoff
def test_drc_judges_the_named_folder(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    built = otadi("build", "--set", "core", "--out", f"{out}/")
    assert built.returncode == 0, built.stderr
    report = ROOT / "build" / "signoff" / "otadi" / "report.json"
    before = report.stat().st_mtime_ns if report.exists() else None

    clean = otadi("check", "drc", str(out))
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert "PASS  drc" in clean.stdout
    assert clean.stdout.splitlines()[-1].startswith("SIGNOFF PARTIAL")

    plant_sliver(out / "gds" / "adamp_x1.gds")
    planted = otadi("check", "drc", str(out))
    assert planted.returncode == 1, planted.stdout + planted.stderr
    lines = planted.stdout.splitlines()
    assert lines[-1].startswith("SIGNOFF FAIL")
    assert any(line.strip().startswith("fail adamp_x1/M1.a") for line in lines), planted.stdout
    assert f"logs in {out.resolve()}/signoff/otadi" in lines[0]
    assert (out / "signoff" / "otadi" / "report.json").is_file()
    assert (report.stat().st_mtime_ns if report.exists() else None) == before


@pytest.mark.signoff
def test_lvs_judges_the_named_folder(tmp_path):
    empty = tmp_path / "empty"
    (empty / "gds").mkdir(parents=True)
    result = otadi("check", "lvs", str(empty))
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith("SIGNOFF FAIL")
    assert f"there is no file {empty.resolve()}/gds/adamp_x1.gds" in result.stdout
