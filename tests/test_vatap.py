"""vatap: its layout against its plan, its LEF pin, its refused plans and the figures of its bench."""
import importlib.util
import math
import os
import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from otadi import lef, network, ngspice
from otadi.cells import cell as describe
from otadi.layout import LayoutError, build
from otadi.layout import tap
from otadi.layout.plan import TapPlan
from otadi.study import strip
from otadi.cells.vatap import PIECE_A, VIA3_A, array, plan, vatap
from otadi.template import template

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "spec" / "vatap.sp"
CONFIG = ROOT / "signoff" / "otadi.toml"

ACTIV, GATPOLY, METAL1 = (1, 0), (5, 0), (8, 0)
METAL3, VIA3, METAL4 = (30, 0), (49, 0), (50, 0)
METAL3_PIN, METAL4_PIN = (30, 2), (50, 2)
METAL3_TEXT, METAL4_TEXT = (30, 25), (50, 25)
NWELL, BOUNDARY = (31, 0), (189, 4)


def nm(value: float) -> int:
    return round(value * 1000)


def shapes(layout, top, spec) -> kdb.Region:
    index = layout.find_layer(*spec)
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()


def same(first: kdb.Region, second: kdb.Region) -> bool:
    return (first ^ second).is_empty()


def texts(layout, top, spec) -> list[str]:
    index = layout.find_layer(*spec)
    return [] if index is None else [s.text_string for s in top.shapes(index).each() if s.is_text()]


def layout_figures():
    spec = importlib.util.spec_from_file_location("vatap_layout", ROOT / "benches" / "spec" / "vatap_layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def built():
    cell = describe("vatap")
    layout, top, fallbacks = build(cell, template())
    return cell, layout, top, fallbacks


# Plan

KIT = network.Kit(cut_ohm=20.0, metal3_sheet=0.103, metal4_sheet=0.103)
PLAN = TapPlan(sites=6, via3=6, pad_width=2.34)


def test_plan_from_the_strip_budget():
    assert plan() == PLAN
    assert (PIECE_A, VIA3_A) == (strip.PIECE_LIMIT, strip.VIA_LIMIT)
    assert plan(piece_a=0.8e-3) == TapPlan(sites=5, via3=5, pad_width=2.0)
    assert plan(piece_a=1.2e-3) == TapPlan(sites=7, via3=7, pad_width=2.75)
    assert plan(strap_width=2.6).sites == 6
    assert plan(strap_width=2.65).sites == 7


def test_plan_without_the_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(LayoutError, match="vatap: no kit file /nokit/ihp-sg13g2/libs.ref"):
        plan()


# Cut currents

def test_five_cuts_at_1ma_from_each_side_fail():
    cuts = network.cut_currents(5, 1e-3, 1e-3, KIT, array())
    assert max(cuts) == pytest.approx(0.40168e-3, abs=1e-8)
    assert max(cuts) > VIA3_A
    # The two end cuts are equal by symmetry and carry the most; the solve leaves them
    # apart in the last bit, so either may be the larger.
    assert cuts[0] == pytest.approx(max(cuts), rel=1e-12)
    assert cuts[-1] == pytest.approx(max(cuts), rel=1e-12)
    assert sum(cuts) == pytest.approx(2e-3, rel=1e-12)


def test_six_cuts_at_1ma_from_each_side_pass():
    cuts = network.cut_currents(6, 1e-3, 1e-3, KIT, array())
    assert max(cuts) == pytest.approx(0.33567e-3, abs=1e-8)
    assert network.fewest_cuts(1e-3, 1e-3, VIA3_A, KIT, array()) == 6
    assert network.fewest_cuts(0.995e-3, 0.995e-3, VIA3_A, KIT, array()) == 5


def test_three_cuts_against_hand():
    # With an ideal pad, by symmetry I1 = I3 and I2 = 2 - 2 I1, and 20 (I1 - I2) / r = 1 - I1 in mA
    track = 0.103 * 0.41 / 0.5
    hand = (1 + 40 / track) / (1 + 60 / track) * 1e-3
    cuts = network.cut_currents(3, 1e-3, 1e-3, network.Kit(20.0, 0.103, 0.0), array())
    assert cuts == pytest.approx((hand, 2e-3 - 2 * hand, hand), rel=1e-9)


@pytest.mark.parametrize("left, right", [(1e-3, 0.5e-3), (0.5e-3, 1e-3)])
def test_worst_cut_on_the_side_of_the_larger_current(left, right):
    cuts = network.cut_currents(6, left, right, KIT, array())
    worst = cuts.index(max(cuts))
    assert worst == (0 if left > right else 5)
    assert sum(cuts) == pytest.approx(left + right, rel=1e-12)


@pytest.mark.parametrize("count, left, right, geometry", [
    (0, 1e-3, 1e-3, None), (True, 1e-3, 1e-3, None), (2.0, 1e-3, 1e-3, None),
    (6, -1e-3, 1e-3, None), (6, 1e-3, math.nan, None), (6, "1m", 1e-3, None),
    (6, 1e-3, 1e-3, network.Array(pitch=0.0, track_width=0.5, pad_height=3.54)),
])
def test_garbled_cut_input_fails(count, left, right, geometry):
    with pytest.raises(network.NetworkError):
        network.cut_currents(count, left, right, KIT, geometry or array())


def test_cut_limit_out_of_reach_fails():
    with pytest.raises(network.NetworkError, match="64 cuts"):
        network.fewest_cuts(1e-3, 1e-3, 0.01e-3, KIT, array())


def test_kit_values_of_the_cut_ladder():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / network.TECH_LEF
    assert network.lef_values(path.read_text()) == KIT
    rules = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / network.EXTRACT_TECH
    assert network.least_sheet(rules.read_text()) == 0.073


LEF_LAYERS = """LAYER Metal3
  RESISTANCE RPERSQ 0.103 ;
END Metal3
LAYER Via3
  #RESISTANCE 0.68 ;
  RESISTANCE 20 ;
END Via3
LAYER Metal4
  RESISTANCE RPERSQ 0.103 ;
END Metal4
"""


@pytest.mark.parametrize("text", [LEF_LAYERS.replace("LAYER Metal4", "LAYER Metal9"),
                                  LEF_LAYERS.replace("  RESISTANCE 20 ;\n", ""),
                                  LEF_LAYERS.replace("RPERSQ 0.103 ;\nEND Metal4", "RPERSQ x ;\nEND Metal4"),
                                  LEF_LAYERS.replace("RESISTANCE 20 ;", "RESISTANCE 20 ;\n  RESISTANCE 9 ;"),
                                  LEF_LAYERS.replace("RESISTANCE 20 ;", "RESISTANCE -20 ;"), ""])
def test_garbled_kit_lef_fails(text):
    with pytest.raises(network.NetworkError):
        network.lef_values(text)


def test_lef_values():
    assert network.lef_values(LEF_LAYERS) == KIT


@pytest.mark.parametrize("text", ["", " resist (allm3)/metal3 low\n", " resist (allm2)/metal2 88\n"])
def test_garbled_extraction_rules_fail(text):
    with pytest.raises(network.NetworkError):
        network.least_sheet(text)


def test_least_sheet_of_several_corners():
    text = " resist (allm3)/metal3 88\n resist (allm3)/metal3 103\n resist (allm3)/metal3 73\n"
    assert network.least_sheet(text) == 0.073


# Built layout

def test_via3_count_of_the_plan(built):
    cell, layout, top, _ = built
    cuts = shapes(layout, top, VIA3)
    assert cuts.count() == cell.plan.via3
    assert all(p.is_box() and p.bbox().width() == 190 and p.bbox().height() == 190 for p in cuts.each())
    assert (cuts - shapes(layout, top, METAL3)).is_empty()
    assert (cuts - shapes(layout, top, METAL4)).is_empty()


def test_pad_of_the_plan_width(built):
    cell, layout, top, _ = built
    row = template()
    pad = shapes(layout, top, METAL4)
    assert pad.count() == 1 and pad.is_box()
    box = pad.bbox()
    width = nm(row.width(cell.plan.sites))
    assert box.width() == nm(cell.plan.pad_width)
    assert (box.bottom, box.top) == (nm(tap.PAD_MARGIN), nm(row.height - tap.PAD_MARGIN))
    assert box.left + box.right == width


def test_va_on_metal3_and_metal4(built):
    cell, layout, top, _ = built
    row = template()
    width = nm(row.width(cell.plan.sites))
    assert texts(layout, top, METAL3_TEXT) == ["VA"]
    assert texts(layout, top, METAL4_TEXT) == ["VA"]
    track = shapes(layout, top, METAL3_PIN)
    assert track.is_box() and track.bbox() == kdb.Box(0, nm(row.track[0]), width, nm(row.track[1]))
    assert same(shapes(layout, top, METAL4_PIN), shapes(layout, top, METAL4))
    # No Metal3 but the track with its via landings
    assert (shapes(layout, top, METAL3) - track).is_empty()


def test_lef_pin_on_both_metals(built):
    cell, layout, top, _ = built
    text = lef.macro(cell, layout, top, template())
    pin = re.search(r"^  PIN VA\n(.*?)^  END VA$", text, re.M | re.S).group(1)
    assert re.findall(r"LAYER (\S+) ;", pin) == ["Metal3", "Metal4"]
    assert "USE CLOCK ;" in pin and "SHAPE ABUTMENT ;" in pin
    assert "RECT 0.27 0.12 2.61 3.66 ;" in pin
    # The only obstruction is the Metal2 under the centre track, which every power-clocked cell blocks
    obstruction = re.search(r"^  OBS\n(.*?)^  END$", text, re.M | re.S).group(1)
    assert obstruction.split() == ["LAYER", "Metal2", ";", "RECT", "0", "1.64", "2.88", "2.14", ";"]


def test_no_devices(built):
    cell, layout, top, _ = built
    row = template()
    width = nm(row.width(cell.plan.sites))
    assert cell.devices == ()
    assert shapes(layout, top, GATPOLY).is_empty()
    ties = kdb.Region()
    for bottom, top_edge in (row.substrate_tie, row.nwell_tie):
        ties.insert(kdb.Box(0, nm(bottom), width, nm(top_edge)))
    assert same(shapes(layout, top, ACTIV), ties)


def test_rails_as_the_template(built):
    cell, layout, top, fallbacks = built
    row = template()
    width = nm(row.width(cell.plan.sites))
    rails = kdb.Region()
    for bottom, top_edge in (row.vss_rail, row.vdd_rail):
        rails.insert(kdb.Box(0, nm(bottom), width, nm(top_edge)))
    assert same(shapes(layout, top, METAL1), rails)
    assert sorted(texts(layout, top, (8, 25))) == ["VDD", "VSS"]
    nwell = shapes(layout, top, NWELL).bbox()
    assert (nwell.bottom, nwell.top) == (nm(row.nwell[0]), nm(row.nwell[1]))
    assert (nwell.left, nwell.right) == (-nm(row.nwell_overhang), width + nm(row.nwell_overhang))
    assert shapes(layout, top, BOUNDARY).bbox() == kdb.Box(0, 0, width, nm(row.height))
    assert [(f.cell, f.step) for f in fallbacks] == [("vatap", "boundary")]


# Refused plans

def drawn(plan: TapPlan):
    return build(vatap(plan), template())


@pytest.mark.parametrize("plan, message", [
    (TapPlan(sites=5, via3=0, pad_width=2.0), "0 Via3"),
    (TapPlan(sites=5, via3=-1, pad_width=2.0), "-1 Via3"),
    (TapPlan(sites=5, via3=1, pad_width=2.17), "wider than the cell"),
    (TapPlan(sites=1, via3=1, pad_width=0.6), "wider than the cell"),
    (TapPlan(sites=5, via3=6, pad_width=2.0), "6 Via3 need a Metal4 pad of 2.34 um"),
    (TapPlan(sites=5, via3=1, pad_width=0.28), "1 Via3 need a Metal4 pad of 0.29 um"),
    (TapPlan(sites=5, via3=1, pad_width=0.19), "below the minimum width"),
    (TapPlan(sites=0, via3=1, pad_width=0.3), "0 sites"),
])
def test_refused_plan(plan, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        drawn(plan)


@pytest.mark.parametrize("plan", [
    TapPlan(sites=5, via3=1, pad_width=2.16),
    TapPlan(sites=5, via3=5, pad_width=1.93),
    TapPlan(sites=5, via3=1, pad_width=0.29),
])
def test_plan_at_the_limit_is_drawn(plan):
    layout, top, _ = drawn(plan)
    assert shapes(layout, top, VIA3).count() == plan.via3
    assert shapes(layout, top, METAL4).bbox().width() == nm(plan.pad_width)


def test_devices_refused():
    from dataclasses import replace

    from otadi.circuit import Device

    cell = replace(vatap(), devices=(Device("M1", "nmos", "VA", "VA", "VSS", "VSS", 0.5, 1),))
    with pytest.raises(LayoutError, match="a tap has no devices"):
        build(cell, template())


# Layout figures of the bench (via3, r_tap_ohm)

def written(tmp_path, plan: TapPlan) -> Path:
    layout, _, _ = drawn(plan)
    path = tmp_path / "vatap.gds"
    layout.write(str(path))
    return path


def limits() -> dict[str, dict]:
    return {row["figure"].split(".", 1)[1]: row for row in tomllib.loads(CONFIG.read_text()).get("spec", [])
            if row["figure"].startswith("vatap.")}


def holds(name: str, value: float) -> bool:
    row = limits()[name]
    return row.get("min", value) <= value <= row.get("max", value)


def test_layout_figures_against_hand(tmp_path):
    module = layout_figures()
    values = module.figures(written(tmp_path, PLAN), 20.0, 0.103)
    # 20 ohm / 6 cuts, and 1.44 um of 0.5 um track at 0.103 ohm a square
    assert values == {"via3": 6, "r_tap_ohm": pytest.approx(20 / 6 + 0.103 * 1.44 / 0.5, abs=1e-4)}
    assert holds("via3", values["via3"]) and holds("r_tap_ohm", values["r_tap_ohm"])


def test_one_cut_short_fails_both_rows(tmp_path):
    module = layout_figures()
    values = module.figures(written(tmp_path, TapPlan(sites=6, via3=5, pad_width=2.34)), 20.0, 0.103)
    assert values == {"via3": 5, "r_tap_ohm": pytest.approx(20 / 5 + 0.103 * 1.44 / 0.5, abs=1e-4)}
    assert not holds("via3", values["via3"])
    assert not holds("r_tap_ohm", values["r_tap_ohm"])


def test_layout_figures_of_a_broken_layout(tmp_path):
    module = layout_figures()
    layout, top, _ = drawn(PLAN)
    top.shapes(layout.find_layer(*METAL4_TEXT)).clear()
    path = tmp_path / "unlabelled.gds"
    layout.write(str(path))
    with pytest.raises(module.LayoutFigureError, match="no VA label on 50/25"):
        module.figures(path, 20.0, 0.103)
    layout.clear_layer(layout.find_layer(*VIA3))
    top.shapes(layout.find_layer(*METAL4_TEXT)).insert(kdb.Text("VA", kdb.Trans(kdb.Point(1200, 1890))))
    layout.write(str(path))
    with pytest.raises(module.LayoutFigureError, match="no Via3 joins"):
        module.figures(path, 20.0, 0.103)


def test_layout_figures_command_fails_without_input(tmp_path, capsys):
    module = layout_figures()
    assert module.main([str(tmp_path / "missing.gds")]) == 1
    assert module.main([]) == 1
    assert "vatap_layout:" in capsys.readouterr().err


# Deck figures on stand-in cells

NAMES = ("va_leak_na", "supply_leak_na", "c_va_ff")


def bench(tmp_path, body: str, vdd: float = 1.2) -> dict[str, float]:
    """The deck with a stand-in for the extracted vatap, as signoff runs it."""
    lines = DECK.read_text().splitlines()
    wrapper = tmp_path / "wrapper.sp"
    wrapper.write_text("\n".join([lines[0], ".param vdd={{vdd}}", ".include standin.spice", *lines[1:]]) + "\n")
    standin = f".subckt vatap VA VDD VSS\n{body}\n.ends\n"
    return ngspice.run(tmp_path / "run", wrapper, {"vdd": vdd}, NAMES, files={"standin.spice": standin})


def test_deck_on_the_extracted_capacitors(tmp_path):
    values = bench(tmp_path, "C1 VA VDD 0.0914f\nC2 VA VSS 0.5396f\nC3 VDD VSS 0.1769f")
    assert values["va_leak_na"] == 0 and values["supply_leak_na"] == 0
    assert values["c_va_ff"] == pytest.approx(0.0914 + 0.5396, rel=1e-3)


@pytest.mark.parametrize("body, leak", [
    # VA to VSS leaks at VA high, VDD to VA at VA low: the larger is taken in either order
    ("R1 VA VSS 1.1g\nR2 VDD VA 10g", 1.2 / 1.1),
    ("R1 VA VSS 10g\nR2 VDD VA 1.1g", 1.2 / 1.1),
    ("R1 VA VSS 1.3g\nR2 VDD VA 10g", 1.2 / 1.3),
    ("R1 VA VSS 10g\nR2 VDD VA 1.3g", 1.2 / 1.3),
])
def test_va_leak_just_past_the_limit(tmp_path, body, leak):
    values = bench(tmp_path, body + "\nC1 VA VSS 1f")
    assert values["va_leak_na"] == pytest.approx(leak, rel=1e-3)
    assert holds("va_leak_na", values["va_leak_na"]) == (leak <= 1)


@pytest.mark.parametrize("ohm, passes", [("1.1g", False), ("1.3g", True)])
def test_supply_leak_just_past_the_limit(tmp_path, ohm, passes):
    values = bench(tmp_path, f"R1 VDD VSS {ohm}\nC1 VA VSS 1f")
    assert values["va_leak_na"] == 0
    assert holds("supply_leak_na", values["supply_leak_na"]) == passes


@pytest.mark.parametrize("farad, passes", [("5.1f", False), ("4.9f", True)])
def test_capacitance_just_past_the_limit(tmp_path, farad, passes):
    values = bench(tmp_path, f"C1 VA VSS {farad}", vdd=1.08)
    assert values["c_va_ff"] == pytest.approx(float(farad[:-1]), rel=1e-3)
    assert holds("c_va_ff", values["c_va_ff"]) == passes


def test_deck_fails_on_a_broken_cell(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        bench(tmp_path, "Xmissing VA VSS nosuchcell")
