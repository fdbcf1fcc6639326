"""The T-gate layout generator: built cells, track assignment and plans that must be refused."""
from dataclasses import replace

import klayout.db as kdb
import pytest

from otadi.cells import cell as describe
from otadi.cells.ao21 import PLAN as AO21_PLAN
from otadi.layout import LayoutError, build
from otadi.layout import tgate
from otadi.layout.plan import TGatePlan, Unit
from otadi.template import template

METAL1, METAL1_LABEL, METAL2, METAL3 = (8, 0), (8, 25), (10, 0), (30, 0)


@pytest.fixture(scope="module")
def ao21():
    cell = describe("ao21_x1")
    layout, top, fallbacks = build(cell, template())
    return cell, layout, top, fallbacks


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    return kdb.Region(top.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()


def labels(layout, top, layer=METAL1_LABEL):
    index = layout.find_layer(*layer)
    return {shape.text_string: shape.text_pos for shape in top.shapes(index).each() if shape.is_text()}


def test_ao21_pins_on_metal1(ao21):
    cell, layout, top, _ = ao21
    found = labels(layout, top)
    assert set(found) == set(cell.inputs) | set(cell.outputs) | {"VDD", "VSS"}
    metal1 = region(layout, top, METAL1)
    for name, point in found.items():
        assert not metal1.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty(), name


def test_ao21_metal3_is_the_track(ao21):
    _, layout, top, _ = ao21
    row = template()
    metal3 = region(layout, top, METAL3)
    width = round(top.bbox().width() - 2 * row.nwell_overhang * 1000)
    assert metal3.count() == 1
    box = metal3.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 1640, width, 2140)


def test_ao21_size_on_the_site_grid(ao21):
    _, layout, top, _ = ao21
    boundary = kdb.Region(top.shapes(layout.find_layer(189, 4))).bbox()
    assert boundary.height() == 3780
    assert boundary.width() % 480 == 0


def test_ao21_fallback_is_the_boundary_only(ao21):
    *_, fallbacks = ao21
    assert [(f.cell, f.step) for f in fallbacks] == [("ao21_x1", "boundary")]


def test_ao21_every_metal2_piece_is_large_enough(ao21):
    _, layout, top, _ = ao21
    for polygon in region(layout, top, METAL2).each():
        assert polygon.area() >= 144000, polygon


# Track assignment

def test_tracks_disjoint_spans_share_a_track():
    chosen = tgate._assign_tracks(describe("adamp_x1"), {"Y": (0.5, 2.0), "Y_N": (2.0 + 2 * tgate.VIA_REACH + tgate.TRACK_SPACE, 5.0)})
    assert chosen["Y"] == chosen["Y_N"]


def test_tracks_just_too_close_take_two_tracks():
    low = 2.0 + 2 * tgate.VIA_REACH + tgate.TRACK_SPACE - 0.01
    chosen = tgate._assign_tracks(describe("adamp_x1"), {"Y": (0.5, 2.0), "Y_N": (low, 5.0)})
    assert chosen["Y"] != chosen["Y_N"]
    chosen = tgate._assign_tracks(describe("adamp_x1"), {"Y_N": (low, 5.0), "Y": (0.5, 2.0)})
    assert chosen["Y"] != chosen["Y_N"]


def test_tracks_one_more_net_than_tracks_fails():
    spans = {f"N{index}": (1.0, 5.0) for index in range(len(tgate.TRACKS))}
    assert len(set(tgate._assign_tracks(describe("adamp_x1"), spans).values())) == len(tgate.TRACKS)
    spans["EXTRA"] = (1.0, 5.0)
    with pytest.raises(LayoutError, match="no Metal2 track is free for net"):
        tgate._assign_tracks(describe("adamp_x1"), spans)


# Plans that cannot be drawn

def refused(cell, match):
    with pytest.raises(LayoutError, match=match):
        build(cell, template())


def test_unit_names_no_input():
    cell = describe("ao21_x1")
    units = (replace(AO21_PLAN.units[0], true="C"), *AO21_PLAN.units[1:])
    refused(replace(cell, plan=TGatePlan(units)), "plan unit names pin C, which is not an input")


def test_string_names_no_device():
    cell = describe("adamp_x1")
    plan = TGatePlan((Unit("A", "A_N", left=("MC_Y", ("MN_Y", "MP_Y")), right=(("MN_YN", "MP_YN"), "MC_NONE")),))
    refused(replace(cell, plan=plan), "device MC_NONE, which the circuit does not have")


def test_device_left_out():
    cell = describe("adamp_x1")
    plan = TGatePlan((Unit("A", "A_N", left=(("MN_Y", "MP_Y"),), right=(("MN_YN", "MP_YN"), "MC_YN")),))
    refused(replace(cell, plan=plan), "places no group for device MC_Y")


def test_device_twice():
    cell = describe("adamp_x1")
    plan = TGatePlan((Unit("A", "A_N", left=("MC_Y", ("MN_Y", "MP_Y")), right=(("MN_YN", "MP_YN"), "MC_YN", "MC_Y")),))
    refused(replace(cell, plan=plan), "places device MC_Y twice")


def test_tgate_on_the_wrong_bar():
    cell = describe("adamp_x1")
    plan = TGatePlan((Unit("A", "A_N", left=("MC_Y", ("MN_YN", "MP_YN")), right=(("MN_Y", "MP_Y"), "MC_YN")),))
    refused(replace(cell, plan=plan), "its half's bars are A/A_N")


def test_run_up_not_outermost():
    cell = describe("adamp_x1")
    plan = TGatePlan((Unit("A", "A_N", left=(("MN_Y", "MP_Y"), "MC_Y"), right=(("MN_YN", "MP_YN"), "MC_YN")),))
    refused(replace(cell, plan=plan), "MC_Y runs its gate up to the pFET bar, so it must be outermost")


def test_finger_too_wide():
    cell = describe("adamp_x1")
    devices = tuple(replace(d, width=0.7) if d.name == "MN_Y" else d for d in cell.devices)
    refused(replace(cell, devices=devices), "wider than the row holds")


def test_no_plan():
    refused(replace(describe("adamp_x1"), plan=None), "no layout plan")
