"""Fixtures shared by the bench tests."""
import stat

import pytest

from otadi import ngspice


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    folder = tmp_path / "kit" / ngspice.KIT
    (folder / ngspice.MODELS).parent.mkdir(parents=True)
    (folder / ngspice.MODELS).write_text("* models\n")
    (folder / ngspice.SPICEINIT).write_text("* spiceinit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return folder


def stub(folder, body):
    """An executable that stands in for ngspice."""
    path = folder / "stub-ngspice"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)
