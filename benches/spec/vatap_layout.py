"""Via3 count and pad-to-track resistance of the built vatap, printed as bench figures.

Magic extracts no resistance in a cell without transistors, so these two
figures are taken from the layout with the kit's LEF values.
"""
import os
import re
import sys
from pathlib import Path

import klayout.db as kdb

CELL = "vatap"
TECH_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
METAL3, VIA3, METAL4 = (30, 0), (49, 0), (50, 0)
METAL3_TEXT, METAL4_TEXT = (30, 25), (50, 25)
CUT = 190


class LayoutFigureError(RuntimeError):
    pass


def kit_values(text: str) -> tuple[float, float]:
    """(Via3 ohm per cut, Metal3 ohm per square) from the kit's technology LEF."""
    def layer(name):
        found = re.search(rf"^LAYER {name}\s*$(.*?)^END {name}\s*$", text, re.M | re.S)
        if not found:
            raise LayoutFigureError(f"technology LEF has no layer {name}")
        return [line.split("#")[0] for line in found.group(1).splitlines()]

    cut = [re.fullmatch(r"\s*RESISTANCE\s+(\S+)\s*;\s*", line) for line in layer("Via3")]
    sheet = [re.fullmatch(r"\s*RESISTANCE\s+RPERSQ\s+(\S+)\s*;\s*", line) for line in layer("Metal3")]
    cut, sheet = [m.group(1) for m in cut if m], [m.group(1) for m in sheet if m]
    if len(cut) != 1 or len(sheet) != 1:
        raise LayoutFigureError("technology LEF does not give one Via3 RESISTANCE and one Metal3 RPERSQ")
    return float(cut[0]), float(sheet[0])


def _labelled(layout, top, shapes, text_layer, name):
    index = layout.find_layer(*text_layer)
    points = [] if index is None else [
        s.text_pos for s in top.shapes(index).each() if s.is_text() and s.text_string == name
    ]
    if not points:
        raise LayoutFigureError(f"no {name} label on {text_layer[0]}/{text_layer[1]}")
    piece = kdb.Region()
    for point in points:
        piece += shapes.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    if piece.is_empty():
        raise LayoutFigureError(f"the {name} label on {text_layer[0]}/{text_layer[1]} lies on no metal")
    return piece.merged()


def figures(gds: Path, cut_ohm: float, sheet_ohm: float) -> dict[str, float]:
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    if top is None:
        raise LayoutFigureError(f"{gds} has no cell {CELL}")

    def region(spec):
        index = layout.find_layer(*spec)
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()

    track = _labelled(layout, top, region(METAL3), METAL3_TEXT, "VA")
    pad = _labelled(layout, top, region(METAL4), METAL4_TEXT, "VA")
    cuts = [p for p in region(VIA3).each() if track.interacting(kdb.Region(p)).count() and pad.interacting(kdb.Region(p)).count()]
    if not cuts:
        raise LayoutFigureError("no Via3 joins the VA track and the VA pad")
    for polygon in cuts:
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != CUT or box.height() != CUT:
            raise LayoutFigureError(f"a Via3 at {box.center()} is not {CUT / 1000} um square")

    # Cuts in parallel, lumped at their centre, then the track to its farther end
    dbu = layout.dbu
    box = track.bbox()
    if track.count() != 1 or not next(track.each()).is_box():
        raise LayoutFigureError("the VA track is not one rectangle")
    centre = sum(p.bbox().center().x for p in cuts) / len(cuts)
    reach = max(centre - box.left, box.right - centre) * dbu
    ohm = cut_ohm / len(cuts) + sheet_ohm * reach / (box.height() * dbu)
    return {"via3": len(cuts), "r_tap_ohm": round(ohm, 4)}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1:
            raise LayoutFigureError("usage: vatap_layout.py GDS")
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise LayoutFigureError("PDK_ROOT is not set")
        lef = Path(root) / TECH_LEF
        if not lef.is_file():
            raise LayoutFigureError(f"no technology LEF {lef}")
        gds = Path(argv[0])
        if not gds.is_file():
            raise LayoutFigureError(f"no layout {gds}")
        values = figures(gds, *kit_values(lef.read_text()))
    except (LayoutFigureError, OSError, RuntimeError) as error:
        print(f"vatap_layout: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
