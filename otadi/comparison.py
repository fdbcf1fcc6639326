"""The comparison buffer: the smallest kit buffer whose max_capacitance covers a load."""

from __future__ import annotations

import math
import os
import re
from pathlib import Path

from .liberty import Group, LibertyError, read, to_number

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
BUFFER = re.compile(r"sg13g2_buf_([1-9][0-9]*)")
UNITS_PF = {"pf": 1.0, "ff": 1e-3}


class ComparisonError(ValueError):
    pass


def kit_liberty() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ComparisonError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    return Path(root) / KIT_LIBERTY


def buffer_for(load_pf: float, liberty_path: Path | str | None = None) -> str:
    """Name of the smallest sg13g2_buf_N whose output max_capacitance is at least load_pf."""
    if not isinstance(load_pf, (int, float)) or not math.isfinite(load_pf) or load_pf <= 0:
        raise ComparisonError(f"load {load_pf!r} pF is not a positive number")
    path = Path(liberty_path) if liberty_path is not None else kit_liberty()
    library = read(path)
    scale = unit_pf(library, path)

    # Every buffer, by drive strength
    buffers = {}
    for cell in library.children("cell"):
        match = BUFFER.fullmatch(cell.name)
        if not match:
            continue
        strength = int(match.group(1))
        if strength in buffers:
            raise ComparisonError(f"{path}: two cells {cell.name}")
        try:
            limit = output_pin(cell, path).number("max_capacitance") * scale
        except LibertyError as error:
            raise LibertyError(f"{path}: {cell.name}: {error}") from None
        if limit <= 0:
            raise ComparisonError(f"{path}: {cell.name} has max_capacitance {limit:g} pF")
        buffers[strength] = (cell.name, limit)
    if not buffers:
        raise ComparisonError(f"{path}: no sg13g2_buf cells")

    # Smallest that covers the load
    for strength in sorted(buffers):
        name, limit = buffers[strength]
        if limit >= load_pf:
            return name
    largest, limit = buffers[max(buffers)]
    raise ComparisonError(f"{path}: no buffer covers {load_pf:g} pF, {largest} is rated for {limit:g} pF")


def unit_pf(library: Group, path: Path) -> float:
    entries = library.complex.get("capacitive_load_unit")
    if not entries or len(entries) != 1 or len(entries[0]) != 2:
        raise ComparisonError(f"{path}: no single capacitive_load_unit")
    factor, unit = entries[0]
    if unit.strip('"').lower() not in UNITS_PF:
        raise ComparisonError(f"{path}: capacitive_load_unit {unit} is neither pf nor ff")
    value = to_number(factor, f"{path}: capacitive_load_unit")
    if value <= 0:
        raise ComparisonError(f"{path}: capacitive_load_unit factor {factor} is not positive")
    return value * UNITS_PF[unit.strip('"').lower()]


def output_pin(cell: Group, path: Path) -> Group:
    outputs = [pin for pin in cell.children("pin") if pin.attributes.get("direction", "").strip('"') == "output"]
    if len(outputs) != 1:
        raise ComparisonError(f"{path}: {cell.name} has {len(outputs)} output pins, expected one")
    return outputs[0]
