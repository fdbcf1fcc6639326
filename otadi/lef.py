"""LEF abstract writer, read from the built layout with klayout.db."""
import klayout.db as kdb

from .circuit import Cell
from .template import RowTemplate

LAYERS = {"Metal1": (8, 0, 2, 25), "Metal2": (10, 0, 2, 25), "Metal3": (30, 0, 2, 25), "Metal4": (50, 0, 2, 25)}
SUPPLIES = ("VDD", "VSS")


class LefError(RuntimeError):
    pass


def _number(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".") if value % 1 else f"{value:.0f}"


def _shape_lines(region: kdb.Region, dbu: float, indent: str) -> list[str]:
    lines = []
    for polygon in region.merged().each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(
                f"{indent}RECT {_number(box.left * dbu)} {_number(box.bottom * dbu)} "
                f"{_number(box.right * dbu)} {_number(box.top * dbu)} ;"
            )
        else:
            points = " ".join(f"{_number(p.x * dbu)} {_number(p.y * dbu)}" for p in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def _labels(layout: kdb.Layout, top: kdb.Cell, layer: int, datatype: int) -> list[tuple[str, kdb.Point]]:
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    found = []
    for shape in top.shapes(index).each():
        if shape.is_text():
            found.append((shape.text_string, shape.text_pos))
    return found


def macro(cell: Cell, layout: kdb.Layout, top: kdb.Cell, row: RowTemplate) -> str:
    dbu = layout.dbu
    boundary_index = layout.find_layer(189, 4)
    if boundary_index is None or top.shapes(boundary_index).is_empty():
        raise LefError(f"{cell.name}: no prBoundary (189/4) in the layout")
    boundary = kdb.Region(top.shapes(boundary_index)).bbox()
    width = boundary.width() * dbu
    height = boundary.height() * dbu
    if abs(height - row.height) > 1e-6:
        raise LefError(f"{cell.name}: height {height} differs from the row's {row.height}")

    pins: dict[str, dict[str, kdb.Region]] = {}
    obstructions: dict[str, kdb.Region] = {}
    for name, (layer, datatype, _pin_datatype, label_datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        metal = kdb.Region(top.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()
        taken = kdb.Region()
        for label, point in _labels(layout, top, layer, label_datatype):
            if label not in cell.ports:
                raise LefError(f"{cell.name}: label {label} on {name} is not a port")
            probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            piece = metal.interacting(probe)
            if piece.is_empty():
                raise LefError(f"{cell.name}: label {label} on {name} lies on no metal")
            pins.setdefault(label, {}).setdefault(name, kdb.Region())
            pins[label][name] += piece
            taken += piece
        rest = metal - taken
        if not rest.is_empty():
            obstructions[name] = rest

    # Metal2 under the power-clock track is blocked: a via there cannot reach Metal3, which the
    # track fills, and in ao21_x1 the cell's own Metal2 tracks leave a pin no other way out.
    if cell.power_clocks:
        bottom, top = row.track
        under = kdb.Region(kdb.Box(0, round(bottom / dbu), boundary.width(), round(top / dbu)))
        obstructions["Metal2"] = (obstructions.get("Metal2", kdb.Region()) + under).merged()

    missing = [port for port in cell.ports if port not in pins]
    if missing:
        raise LefError(f"{cell.name}: no pin shape for {', '.join(missing)}")

    lines = [
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {_number(width)} BY {_number(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {row.site} ;",
    ]
    for port in cell.ports:
        if port in SUPPLIES:
            direction, use, shape = "INOUT", "POWER" if port == "VDD" else "GROUND", "  SHAPE ABUTMENT ;"
        elif port in cell.power_clocks:
            direction, use, shape = "INPUT", "CLOCK", "  SHAPE ABUTMENT ;"
        elif port in cell.outputs:
            direction, use, shape = "OUTPUT", "SIGNAL", ""
        else:
            direction, use, shape = "INPUT", "SIGNAL", ""
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if shape:
            lines.append("  " + shape)
        lines.append("    PORT")
        for name, region in pins[port].items():
            lines.append(f"      LAYER {name} ;")
            lines += _shape_lines(region, dbu, "        ")
        lines += ["    END", f"  END {port}"]
    if obstructions:
        lines.append("  OBS")
        for name, region in obstructions.items():
            lines.append(f"    LAYER {name} ;")
            lines += _shape_lines(region, dbu, "      ")
        lines.append("  END")
    lines += [f"END {cell.name}", ""]
    return "\n".join(lines)


def library(macros: list[str]) -> str:
    header = [
        "# otadi cell abstracts. Written by otadi.lef from the built layouts.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]
    return "\n".join(header) + "\n".join(macros) + "END LIBRARY\n"
