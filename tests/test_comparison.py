"""The comparison buffer read from the kit's Liberty and from small cases."""
from pathlib import Path

import pytest

from otadi.comparison import ComparisonError, buffer_for, kit_liberty
from otadi.liberty import LibertyError

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("load, buffer", [
    (1.21, "sg13g2_buf_8"),
    (1.20, "sg13g2_buf_4"),
    (1.2001, "sg13g2_buf_8"),
    (0.3, "sg13g2_buf_1"),
    (0.3001, "sg13g2_buf_2"),
    (4.8, "sg13g2_buf_16"),
])
def test_kit_limits(load, buffer):
    assert buffer_for(load) == buffer


@pytest.mark.parametrize("rated, buffer", [
    (0.5, "sg13g2_buf_2"),
    (1, "sg13g2_buf_4"),
    (2, "sg13g2_buf_8"),
    (4, "sg13g2_buf_16"),
])
def test_architecture_table(rated, buffer):
    assert buffer_for(rated) == buffer


def test_kit_path_is_the_typical_liberty():
    assert kit_liberty().is_file()
    assert kit_liberty().name == "sg13g2_stdcell_typ_1p20V_25C.lib"


def test_load_past_the_largest_buffer():
    with pytest.raises(ComparisonError, match="no buffer covers 4.81 pF, sg13g2_buf_16 is rated for 4.8 pF"):
        buffer_for(4.81)


@pytest.mark.parametrize("load", [0.3, 0.3001, 0.5, 1.2, 1.21, 2.4, 2.41, 4.8])
def test_order_in_file_does_not_matter(load):
    assert buffer_for(load, CASES / "buffers_descending.lib") == buffer_for(load)


@pytest.mark.parametrize("name", ["buffers_uneven.lib", "buffers_uneven_reversed.lib"])
@pytest.mark.parametrize("load, buffer", [(0.9, "sg13g2_buf_2"), (1.2, "sg13g2_buf_2"), (1.5, "sg13g2_buf_2")])
def test_smallest_drive_strength_wins(name, load, buffer):
    assert buffer_for(load, CASES / name) == buffer


@pytest.mark.parametrize("name", ["buffers_uneven.lib", "buffers_uneven_reversed.lib"])
def test_uneven_past_every_limit(name):
    with pytest.raises(ComparisonError, match="no buffer covers 1.51 pF"):
        buffer_for(1.51, CASES / name)


@pytest.mark.parametrize("load, buffer", [(1.2, "sg13g2_buf_4"), (1.21, "sg13g2_buf_8")])
def test_femtofarad_unit(load, buffer):
    assert buffer_for(load, CASES / "buffers_femtofarad.lib") == buffer


@pytest.mark.parametrize("name, error, message", [
    ("buffers_unclosed.lib", LibertyError, "is not closed"),
    ("buffers_garbled_value.lib", LibertyError, r"sg13g2_buf_4: pin \(X\) max_capacitance: '1.2x' is not a number"),
    ("buffers_no_limit.lib", LibertyError, r"sg13g2_buf_4: pin \(X\): no max_capacitance"),
    ("buffers_none.lib", ComparisonError, "no sg13g2_buf cells"),
    ("buffers_no_unit.lib", ComparisonError, "no single capacitive_load_unit"),
    ("absent.lib", LibertyError, "No such file"),
])
def test_bad_liberty(name, error, message):
    with pytest.raises(error, match=message) as raised:
        buffer_for(0.5, CASES / name)
    assert "\n" not in str(raised.value)
    assert name in str(raised.value)


def test_unreadable_liberty(tmp_path):
    folder = tmp_path / "folder.lib"
    folder.mkdir()
    with pytest.raises(LibertyError, match="folder.lib"):
        buffer_for(0.5, folder)


@pytest.mark.parametrize("load", [0, -0.5, float("nan"), float("inf"), "2p", None])
def test_bad_load(load):
    with pytest.raises(ComparisonError, match="is not a positive number"):
        buffer_for(load)


def test_kit_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ComparisonError, match="PDK_ROOT"):
        buffer_for(0.5)
