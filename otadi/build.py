"""Builds the views of a cell set."""
import csv
import io
from pathlib import Path

from . import lef, liberty, schematic, verilog
from .cells import cell as describe
from .layout import build as draw
from .template import template

TYPICAL = Path(__file__).resolve().parent.parent / "lib" / "otadi_typ_1p20V_25C.lib"


def build(names: tuple[str, ...], out: Path, progress=print, typical: Path = TYPICAL, make=describe) -> dict:
    """Every view is made in memory first, so a cell that cannot be drawn leaves out untouched.

    The Verilog delays come from the committed typ Liberty; a cell that it does not
    hold gets no specify block, which signoff's liberty check then reports."""
    row = template()
    timing = liberty.read(typical) if typical.exists() else None
    if timing is None:
        progress(f"build: no {typical.name}, so the Verilog models carry no delays")
    cells, layouts, macros, fallbacks = [], [], [], []
    for name in names:
        progress(f"build {name}")
        cell = make(name)
        layout, top, cell_fallbacks = draw(cell, row)
        cells.append(cell)
        layouts.append((name, layout))
        macros.append(lef.macro(cell, layout, top, row))
        fallbacks += cell_fallbacks

    table = io.StringIO()
    writer = csv.writer(table, lineterminator="\n")
    writer.writerow(["cell", "step", "reason"])
    for fallback in fallbacks:
        writer.writerow([fallback.cell, fallback.step, fallback.reason])

    models = verilog.library(cells, timing)
    for folder in ("gds", "lef", "spice", "verilog"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for cell, (name, layout) in zip(cells, layouts):
        (out / "spice" / f"{name}.spice").write_text(schematic.spice(cell))
        layout.write(str(out / "gds" / f"{name}.gds"))
    (out / "lef" / "otadi.lef").write_text(lef.library(macros))
    (out / "verilog" / "otadi.v").write_text(models)
    (out / "fallback.csv").write_text(table.getvalue())
    return {"cells": [cell.name for cell in cells], "fallbacks": len(fallbacks)}
