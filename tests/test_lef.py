"""LEF abstract of adamp_x1 against its built layout."""
import re

import klayout.db as kdb
import pytest

from otadi import lef
from otadi.cells import cell as describe
from otadi.layout import build as draw
from otadi.lef import LefError
from otadi.template import template

NAME = "adamp_x1"


@pytest.fixture(scope="module")
def built():
    row = template()
    cell = describe(NAME)
    layout, top, _ = draw(cell, row)
    return cell, layout, top, row


@pytest.fixture(scope="module")
def text(built):
    return lef.macro(*built)


def grid(value: str) -> int:
    return round(float(value) * 1000)


def parse_pins(text: str) -> dict[str, dict]:
    """PIN name -> {"lines": [...], "layers": {layer: Region in nm}}."""
    pins = {}
    for found in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        layers, layer = {}, None
        for line in found.group(2).splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
                layers.setdefault(layer, kdb.Region())
            elif words[:1] == ["RECT"]:
                left, bottom, right, top = (grid(word) for word in words[1:5])
                layers[layer].insert(kdb.Box(left, bottom, right, top))
            elif words[:1] == ["POLYGON"]:
                values = [grid(word) for word in words[1:-1]]
                points = [kdb.Point(x, y) for x, y in zip(values[::2], values[1::2])]
                layers[layer].insert(kdb.Polygon(points))
        pins[found.group(1)] = {"lines": [line.strip() for line in found.group(2).splitlines()], "layers": layers}
    return pins


def boundary(layout, top) -> kdb.Box:
    return kdb.Region(top.shapes(layout.find_layer(189, 4))).bbox()


def size(text: str) -> tuple[int, int]:
    found = re.findall(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M)
    assert len(found) == 1
    return grid(found[0][0]), grid(found[0][1])


def test_size_is_boundary(built, text):
    _, layout, top, row = built
    box = boundary(layout, top)
    assert (box.left, box.bottom) == (0, 0)
    assert size(text) == (box.width(), box.height())
    assert box.height() == grid(row.height)
    assert box.width() % grid(row.site_width) == 0


def test_site(text):
    assert re.findall(r"^  SITE (\S+) ;$", text, re.M) == ["CoreSite"]


def test_every_port_has_one_pin(built, text):
    cell = built[0]
    names = re.findall(r"^  PIN (\S+)$", text, re.M)
    assert sorted(names) == sorted(cell.ports)
    assert set(parse_pins(text)) == set(cell.ports)


def test_va_track(text):
    width, _ = size(text)
    pin = parse_pins(text)["VA"]
    assert list(pin["layers"]) == ["Metal3"]
    track = pin["layers"]["Metal3"]
    assert track.count() == 1 and track.is_box()
    box = track.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 1640, width, 2140)
    assert "DIRECTION INPUT ;" in pin["lines"]
    assert "USE CLOCK ;" in pin["lines"]


@pytest.mark.parametrize("port, rail, use", [("VDD", (3560, 4000), "POWER"), ("VSS", (-220, 220), "GROUND")])
def test_rails(text, port, rail, use):
    width, _ = size(text)
    pin = parse_pins(text)[port]
    assert list(pin["layers"]) == ["Metal1"]
    assert (kdb.Region(kdb.Box(0, rail[0], width, rail[1])) - pin["layers"]["Metal1"]).is_empty()
    assert pin["layers"]["Metal1"].bbox().left == 0
    assert pin["layers"]["Metal1"].bbox().right == width
    assert f"USE {use} ;" in pin["lines"]
    assert "DIRECTION INOUT ;" in pin["lines"]
    assert "SHAPE ABUTMENT ;" in pin["lines"]


@pytest.mark.parametrize("port", ["A", "A_N", "Y", "Y_N"])
def test_signal_pins_clear_of_sides(text, port):
    width, height = size(text)
    pin = parse_pins(text)[port]
    assert list(pin["layers"]) == ["Metal1"]
    box = pin["layers"]["Metal1"].bbox()
    assert 0 < box.left and box.right < width
    assert 0 < box.bottom and box.top < height


def test_pins_are_the_labelled_metal(built, text):
    _, layout, top, _ = built
    for port, pin in parse_pins(text).items():
        for layer, shapes in pin["layers"].items():
            number, datatype = lef.LAYERS[layer][:2]
            metal = kdb.Region(top.begin_shapes_rec(layout.find_layer(number, datatype))).merged()
            assert (shapes - metal).is_empty(), (port, layer)
            assert (metal.interacting(shapes) - shapes).is_empty(), (port, layer)


def test_library_wraps_macros(text):
    library = lef.library([text])
    assert library.startswith("# ")
    assert "VERSION 5.8 ;" in library
    assert library.count(f"MACRO {NAME}\n") == 1
    assert library.endswith("END LIBRARY\n")


# Broken layouts, each a copy of the built one

def copy(built):
    cell, layout, top, row = built
    duplicate = layout.dup()
    return cell, duplicate, duplicate.cell(top.name), row


def labels(layout, top, layer=(8, 25)):
    shapes = top.shapes(layout.find_layer(*layer))
    return {shape.text_string: shape for shape in shapes.each() if shape.is_text()}


def test_no_boundary_fails(built):
    cell, layout, top, row = copy(built)
    top.shapes(layout.find_layer(189, 4)).clear()
    with pytest.raises(LefError, match="prBoundary"):
        lef.macro(cell, layout, top, row)


def test_wrong_height_fails(built):
    cell, layout, top, row = copy(built)
    shapes = top.shapes(layout.find_layer(189, 4))
    width = boundary(layout, top).right
    shapes.clear()
    shapes.insert(kdb.Box(0, 0, width, 3500))
    with pytest.raises(LefError, match="height"):
        lef.macro(cell, layout, top, row)


def test_label_naming_no_port_fails(built):
    cell, layout, top, row = copy(built)
    y = labels(layout, top)["Y"]
    top.shapes(layout.find_layer(8, 25)).insert(kdb.Text("NOPORT", kdb.Trans(y.text_pos)))
    with pytest.raises(LefError, match="NOPORT"):
        lef.macro(cell, layout, top, row)


def test_label_on_no_metal_fails(built):
    cell, layout, top, row = copy(built)
    point = kdb.Point(100, 1890)
    metal1 = kdb.Region(top.begin_shapes_rec(layout.find_layer(8, 0)))
    assert metal1.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()
    layer = top.shapes(layout.find_layer(8, 25))
    layer.erase(labels(layout, top)["A"])
    layer.insert(kdb.Text("A", kdb.Trans(point)))
    with pytest.raises(LefError, match="label A on Metal1 lies on no metal"):
        lef.macro(cell, layout, top, row)


def test_port_without_label_fails(built):
    cell, layout, top, row = copy(built)
    top.shapes(layout.find_layer(8, 25)).erase(labels(layout, top)["Y_N"])
    with pytest.raises(LefError, match="no pin shape for Y_N"):
        lef.macro(cell, layout, top, row)


def test_copies_leave_the_built_layout_alone(built, text):
    assert lef.macro(*built) == text
