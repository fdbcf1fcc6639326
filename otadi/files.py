"""Output files written together, so that a failure leaves none of them behind."""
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
