import dataclasses

import klayout.db as kdb
import pytest

from otadi.cells import cell
from otadi.layout import LayoutError, build, static
from otadi.layout.plan import StaticPlan
from otadi.template import template

ROW = template()
SPLIT = cell("split_x1")
STEPS = {"rails", "ties", "well", "implants", "drain contacts", "joining", "boundary"}


@pytest.fixture(scope="module")
def drawn():
    return build(SPLIT, ROW)


def region(layout, top, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()


def um(box, dbu=0.001):
    return tuple(round(value * dbu, 3) for value in (box.left, box.bottom, box.right, box.top))


def labels(layout, top):
    found = {}
    for shape in top.shapes(layout.find_layer(8, 25)).each():
        found.setdefault(shape.text_string, []).append(shape.text_pos)
    return found


def test_no_metal3_and_nothing_above_metal1_but_boundary(drawn):
    layout, top, _ = drawn
    for layer in (10, 29, 30, 49, 50):
        assert region(layout, top, layer).is_empty()


def test_width_and_boundary_follow_the_plan(drawn):
    layout, top, _ = drawn
    width = ROW.width(SPLIT.plan.sites)
    assert um(region(layout, top, 189, 4).bbox()) == pytest.approx((0, 0, width, ROW.height))


def test_rails_well_and_ties_as_the_template(drawn):
    layout, top, _ = drawn
    width = ROW.width(SPLIT.plan.sites)
    metal1 = region(layout, top, 8)
    for bottom, top_y in (ROW.vss_rail, ROW.vdd_rail):
        band = kdb.Region(kdb.Box(0, round(bottom * 1000), round(width * 1000), round(top_y * 1000)))
        assert (band - metal1).is_empty()
    outside_bottom = metal1 & kdb.Region(kdb.Box(-10000, -10000, 100000, 0))
    outside_top = metal1 & kdb.Region(kdb.Box(-10000, round(ROW.height * 1000), 100000, 10000))
    assert um(outside_bottom.bbox()) == pytest.approx((0, ROW.vss_rail[0], width, 0))
    assert um(outside_top.bbox()) == pytest.approx((0, ROW.height, width, ROW.vdd_rail[1]))
    nwell = region(layout, top, 31)
    assert nwell.count() == 1
    assert um(nwell.bbox()) == pytest.approx((-ROW.nwell_overhang, ROW.nwell[0], width + ROW.nwell_overhang, ROW.nwell[1]))
    active = region(layout, top, 1)
    for bottom, top_y in (ROW.substrate_tie, ROW.nwell_tie):
        strip = active & kdb.Region(kdb.Box(0, round(bottom * 1000), round(width * 1000), round(top_y * 1000)))
        assert um(strip.bbox()) == pytest.approx((0, bottom, width, top_y))


def test_signal_pins_on_metal1_inside_and_off_the_sides(drawn):
    layout, top, _ = drawn
    width = ROW.width(SPLIT.plan.sites)
    found = labels(layout, top)
    assert set(found) == set(SPLIT.ports)
    metal1 = region(layout, top, 8)
    for pin in ("A", "Y", "Y_N"):
        for point in found[pin]:
            piece = metal1.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            left, bottom, right, top_y = um(piece.bbox())
            assert 0 < left and right < width and 0 < bottom and top_y < ROW.height, pin


def test_inner_node_has_no_pin(drawn):
    layout, top, _ = drawn
    assert "AN" not in labels(layout, top)


def test_fallbacks_name_each_step_with_a_reason(drawn):
    _, _, fallbacks = drawn
    assert {fallback.step for fallback in fallbacks} == STEPS
    assert len(fallbacks) == len(STEPS)
    assert all(fallback.cell == "split_x1" and len(fallback.reason) > 30 for fallback in fallbacks)


# Plans that cannot be drawn

def with_plan(options, sites=None):
    return dataclasses.replace(SPLIT, plan=StaticPlan(sites=sites or SPLIT.plan.sites, options=options))


def with_device(name, **changes):
    devices = tuple(dataclasses.replace(d, **changes) if d.name == name else d for d in SPLIT.devices)
    return dataclasses.replace(SPLIT, devices=devices)


def test_plan_without_inverters_refused():
    with pytest.raises(LayoutError, match="no static plan"):
        static.inverters(with_plan(()))


def test_plan_naming_an_unknown_device_refused():
    options = (("MN1", "MP1", True), ("MN2", "MP9", False), ("MN3", "MP3", False))
    with pytest.raises(LayoutError, match="does not have"):
        static.inverters(with_plan(options))


def test_plan_leaving_a_device_out_refused():
    with pytest.raises(LayoutError, match="no inverter for device MN3"):
        static.inverters(with_plan((("MN1", "MP1", True), ("MN2", "MP2", False))))


def test_facing_columns_on_different_nets_refused():
    options = (("MN1", "MP1", False), ("MN2", "MP2", False), ("MN3", "MP3", False))
    with pytest.raises(LayoutError, match="net A has pin columns that do not face"):
        static.inverters(with_plan(options))


def test_finger_narrower_than_flexcell_draws_refused():
    with pytest.raises(LayoutError, match="MP2 is 0.39 um wide"):
        static.inverters(with_device("MP2", width=0.39))


def test_inverter_of_two_lengths_refused():
    with pytest.raises(LayoutError, match="differ in length"):
        static.inverters(with_device("MN3", length=0.5))


def test_too_few_sites_refused():
    with pytest.raises(LayoutError, match="need 9 sites, the plan gives 8"):
        build(with_plan(SPLIT.plan.options, sites=8), ROW)
