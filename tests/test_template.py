"""Row template against the kit's sg13g2_stdcell layout and LEF."""
import os
import re
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from otadi.template import UnknownKit, template

# The template is compared with these kit cells. The site width is checked on every cell.
CELLS = ("sg13g2_inv_1", "sg13g2_buf_2", "sg13g2_buf_8", "sg13g2_nand2_1", "sg13g2_dfrbp_1")

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

ITEMS = (
    "boundary",
    "site_width",
    "vss_rail",
    "vdd_rail",
    "substrate_tie",
    "substrate_tie_psd",
    "nwell_tie",
    "nwell_tie_psd_area",
    "nwell",
    "nwell_overhang",
    "pfet_psd",
    "tie_contact_first",
    "tie_contact_pitch",
)


def kit_file(relative: str) -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / relative


def read_gds(path) -> kdb.Layout:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no kit GDS at {path}")
    layout = kdb.Layout()
    layout.read(str(path))
    if not any(True for _ in layout.each_cell()):
        raise ValueError(f"no cells in {path}")
    return layout


def read_site(path) -> tuple[str, float, float]:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no kit LEF at {path}")
    found = re.search(r"^SITE\s+(\S+)(.*?)^END\s+\1", path.read_text(), re.M | re.S)
    size = found and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", found.group(2))
    if not size:
        raise ValueError(f"no SITE with a SIZE in {path}")
    return found.group(1), float(size.group(1)), float(size.group(2))


def region(layout: kdb.Layout, cell: kdb.Cell, layer: tuple[int, int]) -> kdb.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def band(shapes: kdb.Region, left: int, right: int, seed: int, window: tuple[int, int]):
    """Extent in y around seed over which shapes cover all of x from left to right, or None."""
    low, high = window
    holes = kdb.Region(kdb.Box(left, low, right, high)) - shapes
    for hole in holes.each():
        box = hole.bbox()
        if box.top <= seed:
            low = max(low, box.top)
        elif box.bottom >= seed:
            high = min(high, box.bottom)
        else:
            return None
    return low, high


def middle(pair: tuple[float, float]) -> float:
    return (pair[0] + pair[1]) / 2


def measure(layout: kdb.Layout, cell: kdb.Cell, row) -> dict:
    """Template items as drawn in one kit cell, in um."""
    dbu = layout.dbu

    def um(value):
        if value is None:
            return None
        if isinstance(value, (tuple, list)):
            return tuple(um(item) for item in value)
        return round(value * dbu, 3)

    def grid(value: float) -> int:
        return round(value / dbu)

    boundary_index = layout.find_layer(*BOUNDARY)
    boxes = [shape.bbox() for shape in cell.shapes(boundary_index).each()] if boundary_index is not None else []
    width = boxes[0].right if boxes else cell.bbox().right
    height = grid(row.height)
    window = (-grid(1.0), height + grid(1.0))

    metal1 = region(layout, cell, METAL1)
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)

    def across(shapes, pair):
        return um(band(shapes, 0, width, grid(middle(pair)), window))

    # Well and pFET pSD are read on the cell sides, where a neighbour meets them. Flip-flops
    # pull both up inside the cell.
    def sides(shapes, pair):
        seed = grid(middle(pair))
        return (um(band(shapes, -1, 1, seed, window)), um(band(shapes, width - 1, width + 1, seed, window)))

    well_left, well_right = sides(nwell, row.nwell)
    overhang = (None, None)
    if well_left is not None:
        swapped = nwell.transformed(kdb.Trans(kdb.Trans.M45))
        across_x = (-grid(1.0), width + grid(1.0))
        left = band(swapped, grid(well_left[0]), grid(well_left[1]), 0, across_x)
        right = band(swapped, grid(well_left[0]), grid(well_left[1]), width, across_x)
        overhang = (um(-left[0]) if left else None, um(right[1] - width) if right else None)

    tie_psd = psd & kdb.Region(kdb.Box(0, grid(row.nwell_tie[0]), width, grid(row.nwell_tie[1])))
    contacts = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*CONT)))
    firsts, pitches = [], []
    for strip in (row.substrate_tie, row.nwell_tie):
        low, high = grid(strip[0]), grid(strip[1])
        lefts = sorted({shape.bbox().left for shape in contacts.each() if low < shape.bbox().center().y < high})
        firsts.append(um(lefts[0]) if lefts else None)
        pitches.append(um(tuple(sorted({b - a for a, b in zip(lefts, lefts[1:])}))))

    return {
        "boundary": tuple(um((box.left, box.bottom, box.right, box.top)) for box in boxes),
        "site_width": um(width),
        "vss_rail": across(metal1, row.vss_rail),
        "vdd_rail": across(metal1, row.vdd_rail),
        "substrate_tie": across(activ, row.substrate_tie),
        "substrate_tie_psd": across(psd, row.substrate_tie_psd),
        "nwell_tie": across(activ, row.nwell_tie),
        "nwell_tie_psd_area": round(tie_psd.area() * dbu * dbu, 6),
        "nwell": (well_left, well_right),
        "nwell_overhang": overhang,
        "pfet_psd": sides(psd, row.pfet_psd),
        "tie_contact_first": tuple(firsts),
        "tie_contact_pitch": tuple(pitches),
    }


def expect(row, width: float) -> dict:
    sites = round(width / row.site_width)
    return {
        "boundary": ((0.0, 0.0, width, row.height),),
        "site_width": row.width(sites),
        "vss_rail": row.vss_rail,
        "vdd_rail": row.vdd_rail,
        "substrate_tie": row.substrate_tie,
        "substrate_tie_psd": row.substrate_tie_psd,
        "nwell_tie": row.nwell_tie,
        "nwell_tie_psd_area": 0.0,
        "nwell": (row.nwell, row.nwell),
        "nwell_overhang": (row.nwell_overhang, row.nwell_overhang),
        "pfet_psd": (row.pfet_psd, row.pfet_psd),
        "tie_contact_first": (row.tie_contact_first, row.tie_contact_first),
        "tie_contact_pitch": ((row.tie_contact_pitch,), (row.tie_contact_pitch,)),
    }


def differences(layout: kdb.Layout, names, row, items=ITEMS) -> list[str]:
    found = []
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            found.append(f"{name}: not in the kit GDS")
            continue
        measured = measure(layout, cell, row)
        expected = expect(row, measured["site_width"])
        for item in items:
            if measured[item] != expected[item]:
                found.append(f"{name}: {item} is {measured[item]} in the kit, {expected[item]} in the template")
    return found


@pytest.fixture(scope="module")
def kit() -> kdb.Layout:
    return read_gds(kit_file(template().stdcell_gds))


@pytest.mark.parametrize("item", ITEMS)
def test_template_matches_kit_cells(kit, item):
    assert differences(kit, CELLS, template(), (item,)) == []


def test_every_kit_cell_is_whole_sites(kit):
    names = [cell.name for cell in kit.each_cell() if cell.name.startswith("sg13g2_")]
    assert len(names) >= len(CELLS)
    assert set(CELLS) <= set(names)
    assert differences(kit, names, template(), ("boundary", "site_width")) == []


def test_site_matches_kit_lef():
    row = template()
    gds = kit_file(row.stdcell_gds)
    lef = gds.parent.parent / "lef" / f"{gds.stem}.lef"
    assert read_site(lef) == (row.site, row.site_width, row.height)


def test_track_on_row_centre_line():
    row = template()
    assert row.track_centre == round(row.height / 2, 3)
    assert row.track == (1.64, 2.14)


@pytest.mark.parametrize(
    "change, item",
    [
        ({"vss_rail": (-0.22, 0.225)}, "vss_rail"),
        ({"vdd_rail": (3.555, 4.00)}, "vdd_rail"),
        ({"substrate_tie_psd": (-0.18, 0.175)}, "substrate_tie_psd"),
        ({"nwell": (1.745, 4.17)}, "nwell"),
        ({"nwell_overhang": 0.25}, "nwell_overhang"),
        ({"pfet_psd": (1.765, 3.60)}, "pfet_psd"),
        ({"tie_contact_first": 0.165}, "tie_contact_first"),
        ({"tie_contact_pitch": 0.96}, "tie_contact_pitch"),
        ({"site_width": 0.46}, "site_width"),
        ({"height": 3.75}, "boundary"),
    ],
)
def test_changed_template_value_is_named(kit, change, item):
    found = differences(kit, CELLS, replace(template(), **change))
    assert found
    assert all(f": {item} is " in line for line in found)
    assert any(line.startswith("sg13g2_inv_1: ") for line in found)


def test_cell_missing_from_kit_fails(kit):
    assert differences(kit, ("sg13g2_nocell_1",), template()) == ["sg13g2_nocell_1: not in the kit GDS"]


def test_unknown_kit_is_named():
    with pytest.raises(UnknownKit, match="'nokit'"):
        template("nokit")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.gds"):
        read_gds(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n")
    with pytest.raises(RuntimeError):
        read_gds(garbled)


def test_lef_without_site_fails(tmp_path):
    lef = tmp_path / "nosite.lef"
    lef.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(ValueError, match="no SITE"):
        read_site(lef)
