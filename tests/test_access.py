"""Pin access of the power-clocked cells at every offset against the Metal2 grid."""
from pathlib import Path

import pytest

from otadi.block import access

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "lef" / "otadi.lef"
BEFORE = ROOT / "tests" / "cases" / "block" / "otadi_before_access.lef"


@pytest.mark.parametrize("cell", ["adamp_x4", "ao21_x1"])
def test_every_copy_has_access(cell):
    assert access.run(LEF, cell) == []


def test_the_abstract_before_the_change_fails():
    """ao21_x1's A1 had no access point at any offset before its pins were given heads and feet."""
    found = access.run(BEFORE, "ao21_x1")
    assert len(found) == 2 * access.OFFSETS * 2
    assert all("A1 (ao21_x1)" in line for line in found)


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
