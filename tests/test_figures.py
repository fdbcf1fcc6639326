"""Figures of the routed block against hand sums."""
import json
from pathlib import Path

import pytest

from otadi.block import figures

CASES = Path(__file__).resolve().parent / "cases" / "block"


def dump():
    return json.loads((CASES / "row_end.json").read_text())


def test_utilisation_is_cell_area_over_row_area():
    case = dump()
    rows = sorted(case["rows"], key=lambda row: row["box"][1])
    left, bottom, right, top = rows[0]["box"]
    cells = sum((entry["box"][2] - entry["box"][0]) * (entry["box"][3] - entry["box"][1])
                for entry in case["instances"]
                if entry["box"][1] >= bottom - 1e-6 and entry["box"][3] <= top + 1e-6
                and not figures.FILL.match(entry["master"]))
    assert figures.utilisation(case, [0]) == pytest.approx(cells / ((right - left) * (top - bottom)))


def test_fill_cells_are_left_out():
    case = dump()
    before = figures.utilisation(case, [0])
    row = sorted(case["rows"], key=lambda row: row["box"][1])[0]["box"]
    master = next(iter(case["masters"]))
    case["masters"]["sg13g2_fill_2"] = dict(case["masters"][master], width=0.96)
    case["instances"].append({"name": "fill", "master": "sg13g2_fill_2", "orient": "R0", "status": "PLACED",
                              "box": [row[0], row[1], row[0] + 0.96, row[3]], "pins": {}, "shapes": {}})
    assert figures.utilisation(case, [0]) == pytest.approx(before)


def test_bands_follow_the_strips():
    found = figures.bands(dump())
    assert found and all(rows for rows in found.values())


def test_no_rows_fails():
    case = dump()
    case["rows"] = []
    with pytest.raises(figures.FiguresError):
        figures.core_area(case)


def test_wirelength_takes_the_last_total(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("Total wire length = 2000 um.\nTotal wire length = 1823 um.\n")
    assert figures.wirelength(log) == 1823
    log.write_text("Total wire length = 1823 um.\nTotal wire length = 2000 um.\n")
    assert figures.wirelength(log) == 2000


def test_wirelength_missing_or_unparsed_fails(tmp_path):
    with pytest.raises(figures.FiguresError, match="no detailed-route log"):
        figures.wirelength(tmp_path / "none.log")
    log = tmp_path / "5_2_route.log"
    log.write_text("routing done\n")
    with pytest.raises(figures.FiguresError, match="no total wire length"):
        figures.wirelength(log)
