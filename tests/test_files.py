"""Output files written together, and tables read back."""
import pytest

from otadi import files
from otadi.files import together


def test_all_files_written_and_no_temporary_left(tmp_path):
    written = together(tmp_path, [("a.csv", lambda path: path.write_text("a")), ("b.png", lambda path: path.write_text("b"))])
    assert written == [tmp_path / "a.csv", tmp_path / "b.png"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["a.csv", "b.png"]


@pytest.mark.parametrize("failing", [0, 1])
def test_a_failed_file_leaves_none(tmp_path, failing):
    (tmp_path / "a.csv").write_text("earlier")

    def fail(path):
        path.write_text("part")
        raise OSError(28, "No space left on device", str(path))

    writers = [lambda path: path.write_text("new a"), lambda path: path.write_text("new b")]
    writers[failing] = fail
    with pytest.raises(OSError):
        together(tmp_path, [("a.csv", writers[0]), ("b.csv", writers[1])])
    assert sorted(path.name for path in tmp_path.iterdir()) == ["a.csv"]
    assert (tmp_path / "a.csv").read_text() == "earlier"


# Reading a table back

def test_table_rows(tmp_path):
    path = tmp_path / "slopes.csv"
    path.write_text("cell,corner\nadamp_x1,typ\nadamp_x2,slow\n")
    assert files.table(path, ("cell",), "make study") == [{"cell": "adamp_x1", "corner": "typ"},
                                                          {"cell": "adamp_x2", "corner": "slow"}]


@pytest.mark.parametrize("text, words", [
    (None, "no .*slopes.csv; make study writes it"),
    ("", "holds no rows"),
    ("cell,corner\n", "holds no rows"),
    ("cell\nadamp_x1\n", "has no column corner"),
])
def test_table_missing_or_garbled(tmp_path, text, words):
    path = tmp_path / "slopes.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(files.TableError, match=words):
        files.table(path, ("cell", "corner"), "make study")
