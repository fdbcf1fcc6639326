"""Output files written together."""
import pytest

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
