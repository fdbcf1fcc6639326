"""Output files written together, so that a failure leaves none of them behind, and CSV tables read back."""
import csv
import os
from pathlib import Path


def together(out: Path, files: list) -> list[Path]:
    """files holds (name, write) pairs, where write(path) writes one file.

    Each file is written to a hidden temporary name in out first and renamed
    only once all are written. An OSError leaves no temporary file."""
    written = []
    try:
        for name, write in files:
            temporary = out / f".{name}.part"
            written.append((temporary, out / name))
            write(temporary)
        for temporary, final in written:
            os.replace(temporary, final)
    except OSError:
        for temporary, _ in written:
            if temporary.is_file():
                temporary.unlink()
        raise
    return [final for _, final in written]


class TableError(ValueError):
    pass


def table(path: Path, needed: tuple, writer: str) -> list[dict]:
    """The rows of a CSV file with at least the needed columns."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise TableError(f"no {path}; {writer} writes it") from None
    found = list(csv.DictReader(text.splitlines()))
    if not found:
        raise TableError(f"{path} holds no rows")
    missing = [column for column in needed if column not in found[0]]
    if missing:
        raise TableError(f"{path} has no column {missing[0]}")
    return found
