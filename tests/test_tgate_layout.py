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


def with_width(cell, name, width):
    return replace(cell, devices=tuple(replace(d, width=width) if d.name == name else d for d in cell.devices))


def test_finger_too_tall_for_the_row():
    cell = describe("adamp_x1")
    refused(with_width(cell, "MN_Y", tgate.N_WIDEST + 0.01), f"MN_Y has {tgate.N_WIDEST + 0.01:g} um fingers, wider than")
    refused(with_width(cell, "MP_YN", tgate.P_WIDEST + 0.01), f"MP_YN has {tgate.P_WIDEST + 0.01:g} um fingers, wider than")


def test_finger_below_the_kit_minimum():
    cell = describe("adamp_x1")
    refused(with_width(cell, "MC_Y", 0.14), "MC_Y has 0.14 um fingers, below the kit's minimum of 0.15 um for sg13_lv_nmos")
    refused(with_width(cell, "MP_Y", 0.14), "MP_Y has 0.14 um fingers, below the kit's minimum of 0.15 um for sg13_lv_pmos")


def test_finger_at_the_kit_minimum_has_no_room_for_a_contact():
    cell = describe("adamp_x1")
    refused(with_width(cell, "MC_YN", 0.15), "MC_YN has 0.15 um fingers, narrower than the 0.3 um that a contact")
    refused(with_width(cell, "MN_YN", 0.29), "MN_YN has 0.29 um fingers, narrower than the 0.3 um that a contact")


def test_kit_minimum_without_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutError, match="adamp_x1: PDK_ROOT is not set"):
        build(describe("adamp_x1"), template())


@pytest.mark.parametrize("text, match", [
    ('{"techParams": {"nmos_minW": "wide"}}', "not a length in um"),
    ('{"techParams": {"nmos_minW": "-0.15u"}}', "nmos_minW is '-0.15u'"),
    ('{"techParams": {}}', "no techParams nmos_minW"),
    ('{"techParams": ', "not a JSON file"),
])
def test_kit_minimum_garbled(tmp_path, monkeypatch, text, match):
    path = tmp_path / template().tech_parameters
    path.parent.mkdir(parents=True)
    path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LayoutError, match=match):
        build(describe("adamp_x1"), template())


# Tallest fingers

def boxes(layout, top, layer):
    return [polygon.bbox() for polygon in region(layout, top, layer).each()]


@pytest.fixture(scope="module")
def tallest():
    from otadi.cells.adamp import adamp

    cell = adamp(1, tgate.N_WIDEST, tgate.P_WIDEST)
    layout, top, _ = build(cell, template())
    return layout, top


def test_tallest_fingers_fill_the_rows(tallest):
    layout, top = tallest
    actives = [box for box in boxes(layout, top, (1, 0)) if box.height() < 2000]
    assert (480, 1440) in {(box.bottom, box.top) for box in actives}
    assert (2060, 3300) in {(box.bottom, box.top) for box in actives}


def test_tallest_fingers_keep_poly_off_the_ties(tallest):
    layout, top = tallest
    poly = region(layout, top, (5, 0))
    box = poly.bbox()
    assert box.bottom >= 150 + 70 and box.top <= 3630 - 70
    assert poly.width_check(130).is_empty()


def test_today_s_fingers_keep_the_first_plan():
    assert tgate.levels(0.5, 1.0) == tgate.Levels(1.04, 2.56, (0.42, 0.72), (3.13, 3.43))
    assert tgate.levels(0.65, 1.0).n_bar == (0.42, 0.72)


def test_tallest_levels():
    level = tgate.levels(tgate.N_WIDEST, tgate.P_WIDEST)
    assert (tgate.N_WIDEST, tgate.P_WIDEST) == (0.96, 1.24)
    assert level.n_bar == (0.22, 0.41) and level.p_bar == (3.37, 3.56)


def test_no_plan():
    refused(replace(describe("adamp_x1"), plan=None), "no layout plan")
