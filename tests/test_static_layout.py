import dataclasses
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from otadi.cells import cell
from otadi.layout import LayoutError, build, static
from otadi.layout.plan import StaticPlan
from otadi.template import template
from otadi import cli
from otadi.cells import CELLS

ROW = template()
SPLIT = cell("split_x1")
STEPS = {"devices", "contacts", "gates", "joining", "rails", "ties", "well", "implants", "boundary"}
CASES = Path(__file__).parent / "cases"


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


def test_narrow_fingers_named_in_the_devices_fallback(drawn):
    _, _, fallbacks = drawn
    reason = next(fallback.reason for fallback in fallbacks if fallback.step == "devices")
    narrow = min(SPLIT.devices, key=lambda device: device.width)
    assert narrow.width < static.FLEXCELL_FINGER
    assert f"{narrow.width:g} um wide" in reason


def test_every_finger_drawn_at_its_size(drawn):
    layout, top, _ = drawn
    channels = region(layout, top, 1) & region(layout, top, 5)
    found = sorted((round(box.height() * 0.001, 3), round(box.width() * 0.001, 3))
                   for box in (polygon.bbox() for polygon in channels.each()))
    assert found == sorted((device.width, device.length) for device in SPLIT.devices)


def test_contacts_keep_from_the_gate_where_the_pad_jogs(drawn):
    layout, top, _ = drawn
    gates = region(layout, top, 1) & region(layout, top, 5)
    contacts = region(layout, top, 6) & region(layout, top, 1)
    assert not gates.is_empty() and not contacts.is_empty()
    assert gates.separation_check(contacts, round(static.JOG_GATE * 1000)).is_empty()


def test_inverters_share_the_supply_column_of_their_input():
    found = static.arrange(SPLIT, ROW)
    assert len(found.pads) == 5
    assert found.gates[0].supply is found.gates[1].supply
    assert found.gates[2].supply is not found.gates[1].supply
    assert ROW.sites_for(found.width) == SPLIT.plan.sites


# Plans that cannot be drawn

def with_plan(options, sites=None):
    return dataclasses.replace(SPLIT, plan=StaticPlan(sites=sites or SPLIT.plan.sites, options=options))


def with_device(name, **changes):
    devices = tuple(dataclasses.replace(d, **changes) if d.name == name else d for d in SPLIT.devices)
    return dataclasses.replace(SPLIT, devices=devices)


def test_plan_without_inverters_refused():
    with pytest.raises(LayoutError, match="no static plan"):
        static.inverters(with_plan(()), ROW)


def test_plan_naming_an_unknown_device_refused():
    options = (("MN1", "MP1", True), ("MN2", "MP9", False), ("MN3", "MP3", False))
    with pytest.raises(LayoutError, match="does not have"):
        static.inverters(with_plan(options), ROW)


def test_plan_leaving_a_device_out_refused():
    with pytest.raises(LayoutError, match="no inverter for device MN3"):
        static.inverters(with_plan((("MN1", "MP1", True), ("MN2", "MP2", False))), ROW)


def test_gates_of_one_net_over_two_supply_columns_refused():
    options = (("MN1", "MP1", False), ("MN2", "MP2", False), ("MN3", "MP3", False))
    with pytest.raises(LayoutError, match="the gates on A do not share a supply column"):
        build(with_plan(options, sites=12), ROW)


def test_gates_of_two_nets_over_one_supply_column_refused():
    options = (("MN2", "MP2", True), ("MN3", "MP3", False), ("MN1", "MP1", False))
    with pytest.raises(LayoutError, match="gates on A and AN share a supply column"):
        build(with_plan(options, sites=12), ROW)


def test_bridge_past_another_column_refused():
    options = (("MN1", "MP1", True), ("MN2", "MP2", False), ("MN3", "MP3", True))
    with pytest.raises(LayoutError, match="net AN cannot reach its gate contact"):
        build(with_plan(options, sites=12), ROW)


def test_finger_at_the_kit_minimum_drawn():
    least = ROW.minimum("pmos")
    layout, top, _ = build(with_device("MP2", width=least), ROW)
    assert not region(layout, top, 1).is_empty()


@pytest.mark.parametrize("name, kind", [("MP2", "pmos"), ("MN3", "nmos")])
def test_finger_just_below_the_kit_minimum_refused(name, kind):
    narrow = round(ROW.minimum(kind) - 0.005, 3)
    with pytest.raises(LayoutError, match=f"{name} is {narrow:g} um wide, below the kit's minimum of 0.15 um"):
        build(with_device(name, width=narrow), ROW)


@pytest.mark.parametrize("name, widest", [("MN1", static.N_WIDEST), ("MP1", static.P_WIDEST)])
def test_finger_just_wider_than_the_row_refused(name, widest):
    static.inverters(with_device(name, width=widest), ROW)
    with pytest.raises(LayoutError, match=f"{name} is {widest + 0.005:g} um wide, the .FET row holds"):
        static.inverters(with_device(name, width=widest + 0.005), ROW)


def test_channel_just_below_the_kit_minimum_refused():
    cell = with_device("MN2", length=0.125)
    cell = dataclasses.replace(cell, devices=tuple(dataclasses.replace(d, length=0.125) if d.name == "MP2" else d
                                                   for d in cell.devices))
    with pytest.raises(LayoutError, match="MN2 is 0.125 um long, below the kit's minimum of 0.13 um"):
        build(cell, ROW)


def test_inverter_of_two_lengths_refused():
    with pytest.raises(LayoutError, match="differ in length"):
        static.inverters(with_device("MN3", length=0.5), ROW)


def test_too_few_sites_refused():
    sites = SPLIT.plan.sites
    build(with_plan(SPLIT.plan.options, sites=sites), ROW)
    with pytest.raises(LayoutError, match=f"need {sites} sites, the plan gives {sites - 1}"):
        build(with_plan(SPLIT.plan.options, sites=sites - 1), ROW)


def test_channels_one_site_longer_need_one_site_more():
    longer = dataclasses.replace(SPLIT, devices=tuple(
        dataclasses.replace(d, length=round(d.length + ROW.site_width, 3)) if d.name in ("MN3", "MP3") else d
        for d in SPLIT.devices))
    assert static.sites(longer, ROW) == static.sites(SPLIT, ROW) + 1


# The kit's minimum

def test_kit_minimum_read_from_the_kit():
    assert {ROW.minimum(kind) for kind in ("nmos", "pmos")} == {0.15}
    assert ROW.minimum("nmos", "L") == 0.13


def kit_with(tmp_path, monkeypatch, case):
    target = tmp_path / "kit" / ROW.tech_parameters
    target.parent.mkdir(parents=True)
    if case is not None:
        shutil.copy(CASES / case, target)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


@pytest.mark.parametrize("case, message", [
    (None, "no kit parameter file"),
    ("tech_parameters_truncated.json", "not a JSON file"),
    ("tech_parameters_no_minimum.json", "no techParams nmos_minW"),
    ("tech_parameters_unitless.json", "nmos_minW is '0.15', not a length in um"),
])
def test_missing_or_garbled_kit_minimum_stops_the_layout(tmp_path, monkeypatch, case, message):
    kit_with(tmp_path, monkeypatch, case)
    with pytest.raises(LayoutError, match=message):
        build(SPLIT, ROW)


def test_no_kit_stops_the_layout(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(LayoutError, match="PDK_ROOT is not set"):
        build(SPLIT, ROW)


# The cell builder

@pytest.mark.parametrize("change, message", [
    ({"width": 0.14}, "split_x1: MN2 is 0.14 um wide, below the kit's minimum of 0.15 um"),
    ({"width": 0.80}, "split_x1: MN2 is 0.8 um wide, the nFET row holds 0.74 um"),
])
def test_builder_stops_with_one_line_and_writes_nothing(tmp_path, monkeypatch, capsys, change, message):
    broken = with_device("MN2", **change)
    monkeypatch.setitem(CELLS, "split_x1", lambda: broken)
    status = cli.main(["build", "--cell", "adamp_x1", "--cell", "split_x1", "--out", str(tmp_path)])
    assert status == 1
    assert capsys.readouterr().err.splitlines() == [f"otadi: build: {message}"]
    assert list(tmp_path.iterdir()) == []


def test_builder_stops_when_the_fingers_do_not_fit_the_plan(tmp_path, monkeypatch, capsys):
    sites = SPLIT.plan.sites
    broken = with_plan(SPLIT.plan.options, sites=sites - 1)
    monkeypatch.setitem(CELLS, "split_x1", lambda: broken)
    status = cli.main(["build", "--cell", "split_x1", "--out", str(tmp_path)])
    assert status == 1
    assert capsys.readouterr().err.splitlines() == [
        f"otadi: build: split_x1: the inverters need {sites} sites, the plan gives {sites - 1}"]
    assert list(tmp_path.iterdir()) == []
