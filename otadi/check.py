"""otadi check: the sign-off's drc or lvs on a named build folder."""

from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

CHECKS = ("drc", "lvs")
CONFIG = Path("signoff/otadi.toml")
VARIABLE = "build"


class CheckRefused(ValueError):
    pass


def command(check: str, folder: str, root: Path) -> list[str]:
    """The signoff command line that judges folder, run from root."""
    if check not in CHECKS:
        raise CheckRefused(f"unknown check {check}, expected one of {', '.join(CHECKS)}")
    if not (root / CONFIG).is_file():
        raise CheckRefused(f"no {CONFIG} in {root}, run from the project's root")
    built = (root / folder).resolve()
    if not built.is_dir():
        raise CheckRefused(f"no folder {folder}")
    if not (built / "gds").is_dir():
        raise CheckRefused(f"folder {folder} has no gds folder")
    signoff = shutil.which("signoff")
    if signoff is None:
        raise FileNotFoundError("signoff is not on PATH")

    # The logs go beside the layouts judged, so that a check of another folder never takes
    # build/signoff/otadi, which a concurrent whole run holds.
    return [signoff, "run", str(CONFIG), "--only", check, "-D", f"{VARIABLE}={built}",
            "--out", str(built / "signoff" / CONFIG.stem)]


def run(check: str, folder: str, root: Path | None = None) -> int:
    """Runs the check with signoff's output and exit status unchanged."""
    root = Path.cwd() if root is None else root
    try:
        arguments = command(check, folder, root)
    except CheckRefused as refusal:
        print(f"otadi: check: {refusal}", file=sys.stderr)
        return 2
    except FileNotFoundError as error:
        print(f"otadi: check: {error}", file=sys.stderr)
        return 1
    sys.stdout.flush()
    status = subprocess.run(arguments, cwd=root).returncode
    return status if status >= 0 else 128 - status
