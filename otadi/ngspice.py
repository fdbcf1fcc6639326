"""ngspice decks, kit lookup, batch runs and printed values for the benches."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
SPICEINIT = Path("libs.tech") / "ngspice" / ".spiceinit"
MODELS = Path("libs.tech") / "ngspice" / "models" / "cornerMOSlv.lib"
DECK = "deck.cir"
LOG = "ngspice.log"

PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
VALUE_LINE = re.compile(r"^(\w+) = (\S*)$")
FIRST_WORD = re.compile(r"^\s*(\w+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FAILURE_LINE = re.compile(r"\b(error|failed)\b", re.IGNORECASE)

# ngspice prints every meas result itself, padded to 20 characters and with two
# spaces after the '=', for example "peak_out            =  5.1e-04 at=  1.2e-07".
# A deck may echo the same name afterwards in the form we read.
MEASURE_LINE = re.compile(r"^\w+\s*=  \S+(\s+\w+=\s+\S+)*$")


class NgspiceError(Exception):
    pass


# Deck templating

def render(template: str, values: dict[str, str | int | float]) -> str:
    used = set(PLACEHOLDER.findall(template))
    missing = sorted(used - set(values))
    if missing:
        raise NgspiceError(f"deck placeholders without a value: {', '.join(missing)}")
    unused = sorted(set(values) - used)
    if unused:
        raise NgspiceError(f"values the deck does not use: {', '.join(unused)}")

    text = PLACEHOLDER.sub(lambda match: deck_text(match.group(1), values[match.group(1)]), template)
    if "{{" in text or "}}" in text:
        raise NgspiceError("deck has a malformed placeholder")
    return text


def deck_text(name: str, value: str | int | float) -> str:
    if isinstance(value, str):
        return value
    if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
        return str(value)
    raise NgspiceError(f"deck value {name} = {value!r} is neither text nor a finite number")


# Kit lookup

def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    folder = Path(root) / KIT
    if not folder.is_dir():
        raise NgspiceError(f"no kit {KIT} under PDK_ROOT {root}")
    for path in (folder / SPICEINIT, folder / MODELS):
        if not path.is_file():
            raise NgspiceError(f"kit file {path} is missing")
    return folder


# Running

def run(folder: Path, bench: Path, values: dict[str, str | int | float], names: tuple[str, ...],
        files: dict[str, str] | None = None, command: str = "ngspice") -> dict[str, float]:
    """Run bench filled with values in an emptied folder and read the named outputs."""
    folder = Path(folder)
    kit_folder = kit()
    try:
        deck = render(Path(bench).read_text(), values)
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(kit_folder / SPICEINIT, folder / ".spiceinit")
        (folder / DECK).write_text(deck)
        for name, text in (files or {}).items():
            (folder / name).write_text(text)
    except (OSError, NgspiceError) as error:
        raise NgspiceError(f"{folder.name}: {error}") from None

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_folder.parent), OMP_NUM_THREADS="1")
    with open(folder / LOG, "w") as log:
        try:
            status = subprocess.run([command, "-b", DECK], cwd=folder, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise NgspiceError(f"{folder.name}: cannot start {command}: {error}") from None
    if status != 0:
        raise NgspiceError(f"{folder.name}: ngspice exited with status {status}")

    try:
        return parse((folder / LOG).read_text(errors="replace"), names)
    except (OSError, NgspiceError) as error:
        raise NgspiceError(f"{folder.name}: {error}") from None


# Output parsing

def parse(text: str, names: tuple[str, ...]) -> dict[str, float]:
    """Values printed as 'name = value', each exactly once."""
    if not names:
        raise NgspiceError("no output names to read")
    found: dict[str, list[str]] = {name: [] for name in names}
    for line in text.splitlines():
        line = line.rstrip()
        if FAILURE_LINE.search(line):
            raise NgspiceError(f"ngspice reported: {line.strip()}")
        value = VALUE_LINE.match(line)
        first = FIRST_WORD.match(line)
        if value and value.group(1) in found:
            found[value.group(1)].append(value.group(2))
        elif first and first.group(1) in found and not MEASURE_LINE.match(line):
            raise NgspiceError(f"garbled output line: {line.strip()}")

    values = {}
    for name, texts in found.items():
        if not texts:
            raise NgspiceError(f"missing output {name}")
        if len(texts) > 1:
            raise NgspiceError(f"output {name} printed {len(texts)} times")
        if not NUMBER.match(texts[0]):
            raise NgspiceError(f"output {name} = {texts[0]!r} is not a number")
        value = float(texts[0])
        if not math.isfinite(value):
            raise NgspiceError(f"output {name} = {texts[0]!r} is not finite")
        values[name] = value
    return values
