"""Figures of a routed block: core area, utilisation per band, wirelength and router violations."""
import json
import re
from pathlib import Path

FILL = re.compile(r"^sg13g2_(fill|decap)_")


class FiguresError(Exception):
    pass


def _rows(dump):
    rows = sorted(dump["rows"], key=lambda row: row["box"][1])
    if not rows:
        raise FiguresError("the database has no rows")
    return rows


def bands(dump) -> dict[str, list[int]]:
    """Row indices, counted from the bottom, of each power-clock's band, as the final checks find them."""
    from .final import Block

    block = Block(dump)
    found, _ = block.bands()
    rows = {}
    for index, row in enumerate(block.rows):
        if found[row.name]:
            rows.setdefault(found[row.name], []).append(index)
    return rows


def utilisation(dump, indices) -> float:
    """Cell area over row area in the given rows, fill cells left out."""
    rows = _rows(dump)
    area = 0.0
    cells = 0.0
    for index in indices:
        left, bottom, right, top = rows[index]["box"]
        area += (right - left) * (top - bottom)
        for instance in dump["instances"]:
            if FILL.match(instance["master"]):
                continue
            x1, y1, x2, y2 = instance["box"]
            if y1 < top and y2 > bottom and x1 < right and x2 > left:
                cells += (min(x2, right) - max(x1, left)) * (min(y2, top) - max(y1, bottom))
    if area <= 0:
        raise FiguresError("the rows have no area")
    return cells / area


def core_area(dump) -> float:
    rows = _rows(dump)
    left = min(row["box"][0] for row in rows)
    right = max(row["box"][2] for row in rows)
    return (right - left) * (rows[-1]["box"][3] - rows[0]["box"][1])


def wirelength(log: Path) -> float:
    """The detailed router's total wire length in um."""
    if not log.is_file():
        raise FiguresError(f"no detailed-route log {log}")
    found = re.findall(r"Total wire length = ([0-9.]+) um", log.read_text(errors="replace"))
    if not found:
        raise FiguresError(f"{log.name}: no total wire length")
    return float(found[-1])


def figures(dump_path: Path, flow, violations: int, result) -> dict:
    dump = json.loads(Path(dump_path).read_text())
    found = bands(dump)
    for name in ("VA", "VP"):
        if name not in found:
            raise FiguresError(f"no band of rows carries a {name} strip")
    static = [index for index in range(len(dump["rows"])) if all(index not in rows for rows in found.values())]
    values = {
        "core_area_um2": round(core_area(dump), 2),
        "rows": len(dump["rows"]),
        "va_rows": found["VA"],
        "vp_rows": found["VP"],
        "utilisation_va": round(utilisation(dump, found["VA"]), 4),
        "utilisation_vp": round(utilisation(dump, found["VP"]), 4),
        "utilisation_static": round(utilisation(dump, static), 4) if static else None,
        "wirelength_um": wirelength(flow.logs / "5_2_route.log"),
        "route_violations": violations,
    }
    values.update({f"{name}_current": figure for name, figure in result.figures.items()})
    return values


def lines(values: dict) -> list[str]:
    text = [
        f"core area: {values['core_area_um2']:.1f} um2 in {values['rows']} rows",
        f"utilisation: VA band {100 * values['utilisation_va']:.1f}% (rows {values['va_rows']}), "
        f"VP band {100 * values['utilisation_vp']:.1f}% (rows {values['vp_rows']})",
    ]
    if values["utilisation_static"] is not None:
        text.append(f"utilisation: other rows {100 * values['utilisation_static']:.1f}%")
    text += [
        f"wirelength: {values['wirelength_um']:.0f} um",
        f"detailed-route violations: {values['route_violations']}",
    ]
    return text
