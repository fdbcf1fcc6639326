"""Pin access of the power-clocked cells at every offset against the Metal2 grid."""
import sys
import time
from pathlib import Path

import pytest

from otadi.block import access

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "lef" / "otadi.lef"
BEFORE = ROOT / "tests" / "cases" / "block" / "otadi_before_access.lef"
FAKE = ROOT / "tests" / "cases" / "fake_openroad.py"


@pytest.mark.parametrize("cell", ["adamp_x2", "adamp_x4", "adamp_x8", "ao21_x1"])
def test_every_copy_has_access(cell):
    assert access.run(LEF, cell) == []


def test_the_abstract_before_the_change_fails():
    """ao21_x1's A1 had no access point at any offset before its pins were given heads and feet."""
    found = access.run(BEFORE, "ao21_x1")
    assert len(found) == 2 * access.OFFSETS * 2
    assert all("A1 (ao21_x1)" in line for line in found)
    assert [access.copy_number(line) for line in found] == list(range(access.COPIES))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(access.AccessError, match="no such LEF"):
        access.run(tmp_path / "none.lef", "ao21_x1")


def test_unknown_cell_fails():
    with pytest.raises(access.AccessError, match="has no cell nocell_x1"):
        access.run(LEF, "nocell_x1")


def test_garbled_lef_fails(tmp_path):
    garbled = tmp_path / "garbled.lef"
    garbled.write_text(LEF.read_text()[:5000])
    with pytest.raises(access.AccessError):
        access.run(garbled, "ao21_x1")


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(access.AccessError, match="FLOW_HOME"):
        access.run(LEF, "ao21_x1")


# Copies split over several OpenROAD processes

@pytest.mark.parametrize("workers", [1, 2, 3, 8, 27, 28, 40])
def test_split_deals_out_every_copy_once(workers):
    parts = access.split(access.COPIES, workers)
    assert len(parts) == min(workers, access.COPIES)
    assert all(parts)
    assert sorted(copy for part in parts for copy in part) == list(range(access.COPIES))


def test_copies_are_numbered_by_row_offset_and_flip():
    places = [access.placement(copy) for copy in range(access.COPIES)]
    assert places == [(row, offset, flip) for row in range(2) for offset in range(access.OFFSETS) for flip in range(2)]
    with pytest.raises(access.AccessError, match="no copy 28"):
        access.placement(access.COPIES)


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A stand-in openroad, and a folder where each of its processes leaves its number.

    The shell stays the parent of the stand-in, as a wrapper without exec would, so that a
    stopped worker must be ended with its children."""
    script = tmp_path / "openroad"
    script.write_text(f'#!/bin/sh\n"{sys.executable}" -S -E "{FAKE}" "$@"\n')
    script.chmod(0o755)
    pids = tmp_path / "pids"
    pids.mkdir()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("FAKE_OPENROAD_PIDS", str(pids))
    return str(script), pids


def test_lines_of_every_worker_come_in_copy_order(fake):
    openroad, pids = fake
    found = access.run(LEF, "ao21_x1", openroad=openroad, workers=5)
    assert found == [f"DRT-0073 No access point for copy{copy}/A1 (ao21_x1)." for copy in range(access.COPIES)]
    assert len(list(pids.iterdir())) == 5


def test_a_failing_worker_fails_the_run(fake, monkeypatch):
    openroad, _ = fake
    monkeypatch.setenv("FAKE_OPENROAD", "fail")
    monkeypatch.setenv("FAKE_OPENROAD_COPY", "13")
    message = r"failed on copies 3, 8, 13, 18, 23: access: a fault on copies \[3, 8, 13, 18, 23\]$"
    with pytest.raises(access.AccessError, match=message):
        access.run(LEF, "ao21_x1", openroad=openroad, workers=5)


def test_a_worker_that_loses_a_copy_fails_the_run(fake, monkeypatch):
    openroad, _ = fake
    monkeypatch.setenv("FAKE_OPENROAD", "lose")
    monkeypatch.setenv("FAKE_OPENROAD_COPY", "27")
    with pytest.raises(access.AccessError, match="probed copies"):
        access.run(LEF, "ao21_x1", openroad=openroad, workers=4)


def test_a_hanging_worker_is_stopped(fake, monkeypatch):
    openroad, pids = fake
    monkeypatch.setenv("FAKE_OPENROAD", "hang")
    monkeypatch.setenv("FAKE_OPENROAD_COPY", "0")
    started = time.monotonic()
    with pytest.raises(access.AccessError, match="did not finish in 5 s"):
        access.run(LEF, "ao21_x1", openroad=openroad, timeout=5, workers=2)
    assert time.monotonic() - started < 30
    assert ended(int((pids / "0").read_text()))


def ended(pid, seconds=10):
    """Whether the process is gone, or a zombie that only waits for init to reap it."""
    deadline = time.monotonic() + seconds
    while time.monotonic() < deadline:
        try:
            state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
        except FileNotFoundError:
            return True
        if state == "Z":
            return True
        time.sleep(0.1)
    return False
