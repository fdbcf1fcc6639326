"""Via3 count and pad-to-track resistance of the built vatap, printed as bench figures.

Magic extracts no resistance in a cell without transistors, so these two
figures are taken from the layout with the kit's LEF values.
"""
import sys
from pathlib import Path

import klayout.db as kdb

# signoff starts post scripts from the project's root with the script's own folder on the path.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from otadi import network  # noqa: E402

CELL = "vatap"
METAL3, VIA3, METAL4 = (30, 0), (49, 0), (50, 0)
METAL3_TEXT, METAL4_TEXT = (30, 25), (50, 25)
CUT = 190


class LayoutFigureError(RuntimeError):
    pass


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
        kit = network.kit()
        gds = Path(argv[0])
        if not gds.is_file():
            raise LayoutFigureError(f"no layout {gds}")
        values = figures(gds, kit.cut_ohm, kit.metal3_sheet)
    except (LayoutFigureError, network.NetworkError, OSError, RuntimeError) as error:
        print(f"vatap_layout: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
