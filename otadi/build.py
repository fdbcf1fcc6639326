"""Builds the views of a cell set."""
import csv
from pathlib import Path

from . import lef, schematic, verilog
from .cells import cell as describe
from .layout import build_amplifier
from .template import template


def build(names: tuple[str, ...], out: Path, progress=print) -> dict:
    row = template()
    for folder in ("gds", "lef", "spice", "verilog"):
        (out / folder).mkdir(parents=True, exist_ok=True)

    cells, macros, fallbacks = [], [], []
    for name in names:
        progress(f"build {name}")
        cell = describe(name)
        cells.append(cell)
        (out / "spice" / f"{name}.spice").write_text(schematic.spice(cell))
        layout, top, cell_fallbacks = build_amplifier(cell, row)
        layout.write(str(out / "gds" / f"{name}.gds"))
        macros.append(lef.macro(cell, layout, top, row))
        fallbacks += cell_fallbacks

    (out / "lef" / "otadi.lef").write_text(lef.library(macros))
    (out / "verilog" / "otadi.v").write_text(verilog.library(cells))
    with open(out / "fallback.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "step", "reason"])
        for fallback in fallbacks:
            writer.writerow([fallback.cell, fallback.step, fallback.reason])
    return {"cells": [cell.name for cell in cells], "fallbacks": len(fallbacks)}
