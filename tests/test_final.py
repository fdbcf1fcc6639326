"""Final-database checks on small dumps, and the dump on databases that OpenROAD builds."""
import json
import stat
import subprocess
from pathlib import Path

import pytest

from otadi import network
from otadi.study import strip
from otadi.block import database, final
from otadi.block.database import DatabaseError
from otadi.block.final import FinalError
from otadi.cells.vatap import array as vatap_array

CASES = Path(__file__).parent / "cases" / "block"
BUILD = CASES / "build.py"
BUS8 = Path(__file__).parent / "cases" / "bus8.v"
BUS8_SDC = Path(__file__).parent.parent / "flow" / "bus8" / "constraint.sdc"
SDC = CASES / "row_end.sdc"

# RMS VA current per cell in the strip figures of the cases
X4 = 0.1975e-3
X1 = 0.0495e-3
AO21 = 0.0071e-3

BUFFER = {"width": 1.92, "height": 3.78, "pins": {
    "A": {"direction": "INPUT", "use": "SIGNAL"}, "X": {"direction": "OUTPUT", "use": "SIGNAL"},
    "VDD": {"direction": "INOUT", "use": "POWER"}, "VSS": {"direction": "INOUT", "use": "GROUND"}}}
FILL = {"width": 0.48, "height": 3.78, "pins": {
    "VDD": {"direction": "INOUT", "use": "POWER"}, "VSS": {"direction": "INOUT", "use": "GROUND"}}}


def case(name):
    return database.load(CASES / f"{name}.json")


def figures():
    return json.loads((CASES / "strip.json").read_text())


def names_of(dump):
    return {entry["name"]: entry["master"] for entry in dump["instances"]}


def rated_loads(dump):
    """Each output port of the dump at the rated load of the otadi cell that drives it."""
    block = final.Block(dump)
    loads = {}
    for port in dump["ports"]:
        for name, pin in block.pins.get(port["net"], []) if port["direction"] == "OUTPUT" else []:
            description = block.descriptions.get(block.instances[name]["master"])
            if description is not None and pin in description.outputs:
                loads[port["name"]] = description.rated_load_pf
    return loads


def check(dump, names=None, loaded=None, loads=None):
    """The checks with the case's ports at their drivers' rated loads, unless loads are given."""
    names = names_of(case(dump["block"])) if names is None else names
    loads = rated_loads(case(dump["block"])) if loads is None else loads
    return final.check(dump, names, final.setting(loaded or figures()), loads)


def of(result, prefix):
    return [fault for fault in result.faults if fault.startswith(prefix + ":")]


def instance(dump, name):
    return next(entry for entry in dump["instances"] if entry["name"] == name)


def net(dump, name):
    return next(entry for entry in dump["nets"] if entry["name"] == name)


def add(dump, name, master, box, pins, description=None):
    if description is not None:
        dump["masters"].setdefault(master, description)
    dump["instances"].append({"name": name, "master": master, "orient": "R0", "status": "PLACED", "box": box,
                              "pins": pins, "shapes": {}})


def remove(dump, name):
    dump["instances"] = [entry for entry in dump["instances"] if entry["name"] != name]


def strip_box(dump, name, row):
    """The Metal3 strip of a net over the row."""
    centre = (row["box"][1] + row["box"][3]) / 2
    return next(shape["box"] for shape in net(dump, name)["swires"]
                if shape["layer"] == "Metal3" and shape["box"][1] < centre < shape["box"][3])


def strap_box(dump, name):
    return next(shape["box"] for shape in net(dump, name)["swires"] if shape["layer"] == "Metal4")


def row(dump, name):
    return next(entry for entry in dump["rows"] if entry["name"] == name)


def heavy_ao21():
    """ao21_x1 drawing 0.99 mA, so that the VP row and its strap outweigh the VA ones."""
    loaded = figures()
    loaded["strip"]["ao21_x1"]["linear"]["rms_mA"] = 0.99
    return loaded


def mirrored(dump, name, feed):
    """The row's instances and the feed net's strap and port mirrored about the row's middle."""
    low, _, high, _ = row(dump, name)["box"]

    def flip(box):
        return [low + high - box[2], box[1], low + high - box[0], box[3]]

    block = final.Block(dump)
    for entry in dump["instances"]:
        if (found := block.row_of(entry["name"])) and found.name == name:
            entry["box"] = flip(entry["box"])
            entry["shapes"] = {pin: [[layer, flip(box)] for layer, box in shapes]
                               for pin, shapes in entry["shapes"].items()}
    for shape in net(dump, feed)["swires"]:
        if shape["layer"] == "Metal4":
            shape["box"] = flip(shape["box"])
    port = next(port for port in dump["ports"] if port["name"] == feed)
    port["shapes"] = [[layer, flip(box)] for layer, box in port["shapes"]]
    return dump


def cut(current_left, current_right):
    """The worst of the vatap's six cuts, the count the via cases are set for."""
    return max(network.cut_currents(6, current_left, current_right, network.kit(), vatap_array()))


# The cases as built

def test_row_end_passes_with_its_figures():
    result = check(case("row_end"))
    assert result.faults == []
    piece, via, strap = result.figures["piece"], result.figures["via"], result.figures["strap"]
    assert (piece["row"], piece["left_um"], piece["right_um"]) == ("ROW_0", 6.24, 14.16)
    assert piece["current_mA"] == pytest.approx(5 * X4 * 1e3)
    assert piece["limit_mA"] == pytest.approx(1.0)
    assert via["vatap"] == "tap_va0"
    assert via["cut_mA"] == pytest.approx(cut(0.0, 5 * X4) * 1e3)
    assert (strap["net"], strap["width_um"]) == ("VA", pytest.approx(2.34))
    assert strap["current_mA"] == pytest.approx(5 * X4 * 1e3)
    assert strap["limit_mA"] == pytest.approx(4.68)


def test_vias_case_passes():
    result = check(case("vias"))
    assert result.faults == []
    assert result.figures["via"]["cut_mA"] == pytest.approx(cut(6 * X4, 6 * X4) * 1e3)


# 1. Output ports

def test_output_port_driven_by_a_kit_buffer_fails():
    dump = case("row_end")
    instance(dump, "drv0")["pins"]["Y"] = "net1"
    add(dump, "output1", "sg13g2_buf_1", [72.48, 3.78, 74.4, 7.56],
        {"A": "net1", "X": "y[0]", "VDD": "VDD", "VSS": "VSS"}, BUFFER)
    result = check(dump)
    assert of(result, "ports") == ["ports: output y[0] is driven by output1 (sg13g2_buf_1) pin X, "
                                   "not by an otadi output"]


def test_output_port_without_a_driver_fails():
    dump = case("row_end")
    instance(dump, "drv3")["pins"]["Y_N"] = None
    assert of(check(dump), "ports") == ["ports: output y_n[3] on net y_n[3] has no driver"]


def test_output_port_fed_by_an_input_port_fails():
    dump = case("row_end")
    next(port for port in dump["ports"] if port["name"] == "clk")["net"] = "y[1]"
    assert "ports: output y[1] is driven by port clk" in of(check(dump), "ports")


def test_a_block_without_output_ports_fails():
    dump = case("row_end")
    dump["ports"] = [port for port in dump["ports"] if port["direction"] != "OUTPUT"]
    assert of(check(dump), "ports") == ["ports: the block has no output port"]


# 2. Instances the netlist does not name

def test_inserted_buffer_on_an_otadi_net_fails():
    dump = case("row_end")
    instance(dump, "drv0")["pins"]["A"] = "net5"
    add(dump, "rebuffer1", "sg13g2_buf_1", [72.48, 3.78, 74.4, 7.56],
        {"A": "s_t[0]", "X": "net5", "VDD": "VDD", "VSS": "VSS"}, BUFFER)
    assert of(check(dump), "netlist") == [
        "netlist: net net5 reaches rebuffer1 (sg13g2_buf_1), which the netlist does not name",
        "netlist: net s_t[0] reaches rebuffer1 (sg13g2_buf_1), which the netlist does not name"]


def test_buffer_on_va_fails():
    dump = case("row_end")
    add(dump, "input1", "sg13g2_buf_1", [72.48, 3.78, 74.4, 7.56],
        {"A": "VA", "X": "net9", "VDD": "VDD", "VSS": "VSS"}, BUFFER)
    assert of(check(dump), "netlist") == [
        "netlist: net VA reaches input1 (sg13g2_buf_1), which the netlist does not name"]


def test_fill_on_the_supplies_alone_does_not_matter():
    dump = case("row_end")
    add(dump, "FILLER_0_0", "sg13g2_fill_1", [86.88, 3.78, 87.36, 7.56], {"VDD": "VDD", "VSS": "VSS"}, FILL)
    assert check(dump).faults == []


def test_otadi_instance_missing_or_swapped_fails():
    dump = case("row_end")
    remove(dump, "drv4")
    instance(dump, "drv3")["master"] = "adamp_x1"
    dump["masters"]["adamp_x1"] = dump["masters"]["adamp_x4"]
    faults = of(check(dump), "netlist")
    assert "netlist: drv4 (adamp_x4) of the netlist is not in the database" in faults
    assert "netlist: drv3 is adamp_x1 in the database, adamp_x4 in the netlist" in faults


def test_instances_of_bus8_by_the_netlist_reader():
    names = final.instances(BUS8)
    assert len(names) == 58
    assert [names[f"drv{bit}"] for bit in range(8)] == [
        "adamp_x8", "adamp_x8", "adamp_x4", "adamp_x4", "adamp_x2", "adamp_x2", "adamp_x1", "adamp_x1"]
    assert (names["sel3"], names["tap_vp3"], names["reg_tst"]) == ("ao21_x1", "vatap", "sg13g2_dfrbpq_1")


def test_unreadable_netlist_fails(tmp_path):
    with pytest.raises(FinalError, match="missing.v"):
        final.instances(tmp_path / "missing.v")


# 3. Power-clock wiring

def test_va_with_a_routed_wire_fails():
    dump = case("row_end")
    net(dump, "VA")["wire"] = True
    assert of(check(dump), "wiring") == ["wiring: net VA has routed signal wiring"]


@pytest.mark.parametrize("width, fails", [(0.48, True), (0.50, False)])
def test_metal3_strip_width(width, fails):
    dump = case("row_end")
    box = strip_box(dump, "VA", row(dump, "ROW_0"))
    box[1], box[3] = 5.67 - width / 2, 5.67 + width / 2
    faults = of(check(dump), "wiring")
    assert faults == ([f"wiring: net VA has Metal3 at 4.8 {5.67 - width / 2:.2f} 87.36 {5.67 + width / 2:.2f} "
                       f"0.48 um wide, below 0.5 um"] if fails else [])


def test_power_clock_net_not_special_fails():
    dump = case("row_end")
    net(dump, "VP")["special"] = False
    assert of(check(dump), "wiring") == ["wiring: net VP is not special"]


def test_via_metal3_outside_a_strip_fails_and_inside_passes():
    dump = case("row_end")
    for y in (5.67, 2.0):
        net(dump, "VA")["swires"] += [
            {"layer": "Metal3", "box": [6.095, y - 0.105, 6.385, y + 0.105], "shape": "STRIPE", "via": "Via3_XX"},
            {"layer": "Via3", "box": [6.145, y - 0.095, 6.335, y + 0.095], "shape": "STRIPE", "via": "Via3_XX"},
            {"layer": "Metal4", "box": [6.095, y - 0.1, 6.385, y + 0.1], "shape": "STRIPE", "via": "Via3_XX"}]
    assert of(check(dump), "wiring") == [
        "wiring: net VA has a via's Metal3 at 6.095 1.895 6.385 2.105 0.21 um wide outside any strip"]


def test_special_wiring_on_another_layer_fails():
    dump = case("row_end")
    net(dump, "VA")["swires"].append({"layer": "Metal2", "box": [10, 5.57, 40, 5.77], "shape": "STRIPE", "via": None})
    assert of(check(dump), "wiring") == [
        "wiring: net VA has special wiring on Metal2, which the current checks do not model"]


def test_no_power_clock_pin_connected_fails():
    dump = case("row_end")
    for entry in dump["instances"]:
        if "VA" in entry["pins"]:
            entry["pins"]["VA"] = None
    assert of(check(dump), "wiring") == ["wiring: no otadi power-clock pin is connected"]


# 4. Bands and vataps

def test_band_row_without_a_vatap_fails():
    dump = case("row_end")
    remove(dump, "tap_vp0")
    result = check(dump)
    assert of(result, "bands") == ["bands: row ROW_1 of the VP band has no vatap on VP"]
    assert of(result, "strip") == ["strip: row ROW_1: no vatap on VP feeds its strip"]


def test_cell_on_the_other_band_fails():
    dump = case("row_end")
    instance(dump, "drv2")["pins"]["VA"] = "VP"
    assert of(check(dump), "bands") == ["bands: drv2 (adamp_x4) on VP sits in row ROW_0 of the VA band"]


def test_power_clocked_cell_in_a_static_row_fails():
    dump = case("row_end")
    instance(dump, "sel1")["box"] = [30.0, 11.34, 54.48, 15.12]
    assert of(check(dump), "bands") == ["bands: sel1 (ao21_x1) on VP sits in row ROW_2, which has no strip"]


def test_unconnected_power_clock_pin_fails():
    dump = case("row_end")
    instance(dump, "sel0")["pins"]["VA"] = None
    assert of(check(dump), "bands") == ["bands: sel0 (ao21_x1) has its power-clock pin VA unconnected"]


def test_strip_short_of_the_row_end_fails():
    dump = case("row_end")
    strip_box(dump, "VA", row(dump, "ROW_0"))[2] = 80.0
    assert of(check(dump), "bands") == ["bands: row ROW_0: the VA strip covers 4.8 to 80 um of 4.8 to 87.36 um"]


def test_two_strips_on_one_row_fail():
    dump = case("row_end")
    net(dump, "VP")["swires"].append({"layer": "Metal3", "box": [4.8, 5.42, 87.36, 5.92], "shape": "STRIPE",
                                      "via": None})
    assert "bands: row ROW_0: strips of VA and VP on one centre line" in of(check(dump), "bands")


def test_planned_otadi_cell_fails():
    dump = case("row_end")
    add(dump, "drv9", "adamp2_x8", [72.48, 3.78, 85.44, 7.56], {"VA": "VA"}, dump["masters"]["adamp_x4"])
    result = check(dump)
    assert "bands: drv9 is an otadi adamp2_x8, which has no cell description yet" in of(result, "bands")
    assert of(result, "strip") == ["strip: row ROW_0: no strip figure for drv9 (adamp2_x8)"]


# 5. Strip pieces

def sixth(dump):
    add(dump, "drv5", "adamp_x4", [72.48, 3.78, 85.44, 7.56],
        {"A": "s_t[5]", "A_N": "s_f[5]", "Y": None, "Y_N": None, "VA": "VA", "VDD": "VDD", "VSS": "VSS"})
    return dump


def test_six_adamp_x4_beyond_an_end_vatap_fail():
    result = check(sixth(case("row_end")), {**names_of(case("row_end")), "drv5": "adamp_x4"})
    assert of(result, "strip") == ["strip: row ROW_0: the piece from 6.24 to 14.16 um carries 1.1850 mA, "
                                   "above 1.0000 mA"]
    assert result.figures["piece"]["current_mA"] == pytest.approx(6 * X4 * 1e3)


def test_end_vatap_at_the_east_end_fails_the_same():
    dump = mirrored(sixth(case("row_end")), "ROW_0", "VA")
    result = check(dump, {**names_of(case("row_end")), "drv5": "adamp_x4"})
    assert of(result, "strip") == ["strip: row ROW_0: the piece from 78 to 85.92 um carries 1.1850 mA, "
                                   "above 1.0000 mA"]


def test_cell_without_a_strip_figure_fails():
    loaded = figures()
    del loaded["strip"]["adamp_x4"]
    result = check(case("row_end"), loaded=loaded)
    assert of(result, "strip") == ["strip: row ROW_0: no strip figure for drv0 (adamp_x4), drv1 (adamp_x4), "
                                   "drv2 (adamp_x4), drv3 (adamp_x4), drv4 (adamp_x4)"]


@pytest.mark.parametrize("heavy, row_name, net_name", [(False, "ROW_0", "VA"), (True, "ROW_1", "VP")])
def test_largest_piece_in_either_row(heavy, row_name, net_name):
    result = check(case("row_end"), loaded=heavy_ao21() if heavy else None)
    assert result.faults == []
    assert (result.figures["piece"]["row"], result.figures["piece"]["net"]) == (row_name, net_name)
    assert result.figures["piece"]["current_mA"] == pytest.approx(0.99 if heavy else 0.9875)


def test_largest_piece_with_the_row_mirrored():
    result = check(mirrored(case("row_end"), "ROW_0", "VA"))
    assert result.faults == []
    assert (result.figures["piece"]["left_um"], result.figures["piece"]["right_um"]) == pytest.approx((78.0, 85.92))


def test_two_vataps_in_a_row_follow_the_solve():
    dump = case("row_end")
    pad = instance(dump, "tap_va0")
    add(dump, "tap_va1", "vatap", [84.48, 3.78, 87.36, 7.56], {"VA": "VA", "VDD": "VDD", "VSS": "VSS"})
    instance(dump, "tap_va1")["shapes"] = {"VA": [[layer, [box[0] + 79.68, box[1], box[2] + 79.68, box[3]]]
                                                  for layer, box in pad["shapes"]["VA"]]}
    result = check(dump, {**names_of(case("row_end")), "tap_va1": "vatap"})
    solved = strip.solve([(14.16 + 12.96 * index, X4) for index in range(5)], [6.24, 85.92], 0.073, 4.0,
                         width=0.5)
    assert result.figures["piece"]["current_mA"] == pytest.approx(abs(solved.worst().current) * 1e3)
    assert of(result, "straps") == ["straps: tap_va1 on VA has no Metal4 strap of VA over its pad"]


# 6. Via3 arrays

def test_via_array_just_past_its_limit_fails():
    dump = case("vias")
    add(dump, "drv12", "adamp_x1", [4.8, 3.78, 10.56, 7.56],
        {"A": None, "A_N": None, "Y": None, "Y_N": None, "VA": "VA", "VDD": "VDD", "VSS": "VSS"},
        {**dump["masters"]["adamp_x4"], "width": 5.76})
    result = check(dump, {**names_of(case("vias")), "drv12": "adamp_x1"})
    worst = cut(6 * X4 + X1, 6 * X4)
    assert final.setting(figures()).via3 == 6
    assert 0.4e-3 < worst < 0.41e-3
    assert of(result, "strip") == []
    assert of(result, "vias") == [f"vias: tap_va0 in row ROW_0: 6 Via3 feeding {(6 * X4 + X1) * 1e3:.4f} mA left "
                                  f"and {6 * X4 * 1e3:.4f} mA right put {worst * 1e3:.4f} mA on a cut, above 0.4000 mA"]


@pytest.mark.parametrize("heavy, vatap", [(False, "tap_va0"), (True, "tap_vp0")])
def test_worst_via_array_in_either_row(heavy, vatap):
    result = check(case("row_end"), loaded=heavy_ao21() if heavy else None)
    assert result.figures["via"]["vatap"] == vatap
    assert result.figures["via"]["cut_mA"] == pytest.approx((cut(0.99e-3, 0.99e-3) if heavy else cut(0, 5 * X4)) * 1e3)


def test_current_through_a_vatap_reaches_no_cut():
    solved = final.Solved("ROW_0", "VA", 1e-3, (strip.Piece(0.0, 10.0, 0.3e-3), strip.Piece(10.0, 20.0, 0.8e-3)),
                          {"tap": (10.0, 0.5e-3)})
    faults, worst = final.check_vias([solved], final.setting(figures()))
    assert faults == []
    assert worst["left_mA"] == 0.0 and worst["right_mA"] == pytest.approx(0.8)


# 7. Straps

def strap_width(dump, value):
    box = strap_box(dump, "VA")
    middle = (box[0] + box[2]) / 2
    box[0], box[2] = middle - value / 2, middle + value / 2
    return dump


def test_three_rows_on_a_2um_strap_fail():
    result = check(case("straps"))
    assert result.faults == ["straps: the VA strap over tap_va0, tap_va1, tap_va2: the segment from y 1.17 to "
                             "5.67 um, 2 um wide, carries 5.9250 mA, above 4.0000 mA"]


@pytest.mark.parametrize("width, fails", [(2.96, True), (2.97, False)])
def test_strap_segment_at_its_limit(width, fails):
    result = check(strap_width(case("straps"), width))
    assert bool(of(result, "straps")) == fails
    assert result.figures["strap"]["current_mA"] == pytest.approx(30 * X4 * 1e3)
    assert result.figures["strap"]["limit_mA"] == pytest.approx(2 * width)


def test_strap_fed_from_the_north_carries_the_vataps_below():
    dump = strap_width(case("straps"), 2.97)
    top = strap_box(dump, "VA")[3]
    port = next(port for port in dump["ports"] if port["name"] == "VA")
    port["shapes"][0][1][1], port["shapes"][0][1][3] = top - 2.34, top
    result = check(dump)
    assert result.faults == []
    strap = result.figures["strap"]
    assert (strap["from_um"], strap["to_um"]) == (pytest.approx(top - 1.17), 13.23)
    assert strap["current_mA"] == pytest.approx(30 * X4 * 1e3)


@pytest.mark.parametrize("heavy, net_name", [(False, "VA"), (True, "VP")])
def test_worst_strap_in_either_band(heavy, net_name):
    result = check(case("row_end"), loaded=heavy_ao21() if heavy else None)
    assert result.figures["strap"]["net"] == net_name


def test_broken_strap_fails():
    dump = case("row_end")
    box = strap_box(dump, "VA")
    net(dump, "VA")["swires"].append({"layer": "Metal4", "box": [box[0], 3.5, box[2], box[3]], "shape": "STRIPE",
                                      "via": None})
    box[3] = 2.5
    assert of(check(dump), "straps") == ["straps: the VA strap over tap_va0 meets 0 VA ports; "
                                         "the check takes one feed point"]


def test_strap_narrowed_between_port_and_vatap_fails():
    dump = case("row_end")
    box = strap_box(dump, "VA")
    net(dump, "VA")["swires"].append({"layer": "Metal4", "box": [6.0, 2.0, 6.48, 4.0], "shape": "STRIPE",
                                      "via": None})
    net(dump, "VA")["swires"].append({"layer": "Metal4", "box": [box[0], 4.0, box[2], box[3]], "shape": "STRIPE",
                                      "via": None})
    box[3] = 2.0
    assert of(check(dump), "straps") == ["straps: the VA strap over tap_va0: the segment from y 1.17 to 5.67 um, "
                                         "0.48 um wide, carries 0.9875 mA, above 0.9600 mA"]


def test_strap_that_leaves_its_column_fails():
    dump = case("row_end")
    box = strap_box(dump, "VA")
    net(dump, "VA")["swires"] += [
        {"layer": "Metal4", "box": [box[0], 4.0, box[2], box[3]], "shape": "STRIPE", "via": None},
        {"layer": "Metal4", "box": [box[2], 2.5, box[2] + 1.0, 4.5], "shape": "STRIPE", "via": None}]
    box[3] = 3.0
    assert of(check(dump), "straps") == ["straps: the VA strap over tap_va0 is broken between y 1.17 and 5.67 um"]


def test_strap_without_a_port_fails():
    dump = case("row_end")
    next(port for port in dump["ports"] if port["name"] == "VA")["shapes"] = []
    assert of(check(dump), "straps") == ["straps: the VA strap over tap_va0 meets 0 VA ports; "
                                         "the check takes one feed point"]


# Strip figures

@pytest.mark.parametrize("change, message", [
    (lambda loaded: loaded.update(passed=False), "did not pass"),
    (lambda loaded: loaded.update(corner="typ"), "corner 'typ'"),
    (lambda loaded: loaded.update(strip={}), "no cell was measured"),
    (lambda loaded: loaded["strip"]["adamp_x4"]["linear"].update(rms_mA=-0.1975), "rms_mA -0.1975"),
    (lambda loaded: loaded["strip"]["adamp_x4"]["linear"].update(rms_mA="0.1975"), "rms_mA '0.1975'"),
    (lambda loaded: loaded["strip"]["adamp_x4"]["sine"].pop("rms_mA"), "adamp_x4 sine has no rms_mA"),
    (lambda loaded: loaded.pop("rule"), "rule has no sheet_ohm"),
    (lambda loaded: loaded["rule"].pop("vatap_ohm"), "rule has no vatap_ohm"),
])
def test_garbled_strip_figures_fail(change, message):
    loaded = figures()
    change(loaded)
    with pytest.raises(FinalError, match=message):
        final.setting(loaded)


def test_strip_figures_take_the_larger_waveform():
    assert final.setting(figures()).rms == pytest.approx({"adamp_x1": X1, "adamp_x4": X4, "ao21_x1": AO21})


def test_missing_strip_figures_fail(tmp_path):
    (tmp_path / "x.odb").write_bytes(b"\0")
    with pytest.raises(FinalError, match="run make strip"):
        final.run(tmp_path / "x.odb", BUS8, tmp_path / "strip.json", SDC, openroad=str(fake(tmp_path, "ok")))


def test_main_writes_the_result(tmp_path, capsys):
    (tmp_path / "x.odb").write_bytes(b"\0")
    arguments = ["--database", str(tmp_path / "x.odb"), "--verilog", str(CASES / "row_end.v"),
                 "--strip", str(CASES / "strip.json"), "--sdc", str(SDC), "--out", str(tmp_path / "out"),
                 "--openroad", str(fake(tmp_path, "ok"))]
    assert final.main(arguments) == 0
    summary = json.loads((tmp_path / "out" / "final.json").read_text())
    assert summary["passed"] and summary["figures"]["piece"]["current_mA"] == pytest.approx(0.9875)
    assert "largest strip piece: 0.9875 mA of 1 mA, row ROW_0 (VA)" in capsys.readouterr().out


def test_main_fails_on_a_failing_openroad(tmp_path, capsys):
    (tmp_path / "x.odb").write_bytes(b"\0")
    assert final.main(["--database", str(tmp_path / "x.odb"), "--verilog", str(CASES / "row_end.v"),
                       "--strip", str(CASES / "strip.json"), "--sdc", str(SDC),
                       "--openroad", str(fake(tmp_path, "fail"))]) == 1
    assert "final: " in capsys.readouterr().err


# 8. Loads on the output ports

def sdc(tmp_path, text):
    path = tmp_path / "final.sdc"
    path.write_text(text)
    return path


def test_row_end_loads_at_the_rating_pass():
    result = check(case("row_end"), loads=final.read_loads(SDC))
    assert of(result, "loads") == []
    assert len(result.figures["loads"]) == 10
    assert result.figures["loads"]["y_n[4]"] == {"driver": "drv4", "master": "adamp_x4", "load_pF": 2.0,
                                                 "rated_pF": 2.0}


def test_load_just_above_the_rating_fails():
    loads = {**rated_loads(case("row_end")), "y[2]": 2.001}
    assert of(check(case("row_end"), loads=loads), "loads") == [
        "loads: output y[2] carries 2.001 pF, above the 2 pF that drv2 (adamp_x4) is rated for"]


def test_missing_load_fails():
    loads = rated_loads(case("row_end"))
    del loads["y_n[0]"]
    assert of(check(case("row_end"), loads=loads), "loads") == ["loads: output y_n[0] has no stated load"]


def test_load_on_a_name_that_is_no_output_fails():
    loads = {**rated_loads(case("row_end")), "y[7]": 0.5, "clk": 0.5}
    assert of(check(case("row_end"), loads=loads), "loads") == [
        "loads: a load is stated on clk, which is not an output port of the block",
        "loads: a load is stated on y[7], which is not an output port of the block"]


def test_output_of_a_cell_without_a_rating_fails():
    dump = case("row_end")
    instance(dump, "sel0")["pins"]["Y"] = "y[0]"
    instance(dump, "drv0")["pins"]["Y"] = None
    assert of(check(dump), "loads") == ["loads: output y[0] is driven by sel0 (ao21_x1), which has no rated load"]


def test_bus8_states_each_rail_at_the_rating_of_its_driver():
    """flow/bus8/constraint.sdc and the drives of tests/cases/bus8.v agree, 0.5 pF to 4 pF."""
    from otadi.block import netlist
    from otadi import cells
    block = netlist.read(BUS8)
    rated = {}
    for instance in block.instances.values():
        for pin in instance.cell.outputs:
            if instance.pins[pin] in block.outputs.values():
                rated[instance.pins[pin]] = cells.cell(instance.cell.name).rated_load_pf
    assert len(rated) == 16 and sorted(set(rated.values())) == [0.5, 1.0, 2.0, 4.0]
    assert final.read_loads(BUS8_SDC) == rated


@pytest.mark.parametrize("text, loads", [
    ("set_load 4.0 [get_ports {y[0] y_n[0]}]\n", {"y[0]": 4.0, "y_n[0]": 4.0}),
    ("set_load -pin_load 4.0000 [get_ports {y[0]}]\n", {"y[0]": 4.0}),
    ("set_load 0.5 [get_ports y0]  \n# set_load 9 [get_ports y0]\n", {"y0": 0.5}),
    ("set_load 4.0 [get_ports {y[0]}]\nset_load 2.0 [get_ports {y[0]}]\n", {"y[0]": 2.0}),
    ("set_load 2.0 [get_ports {y[0]}]\nset_load 4.0 [get_ports {y[0]}]\n", {"y[0]": 4.0}),
], ids=["list", "write_sdc form", "comment", "larger first", "smaller first"])
def test_loads_are_read_the_later_statement_replacing(tmp_path, text, loads):
    assert final.read_loads(sdc(tmp_path, text)) == loads


@pytest.mark.parametrize("text, message", [
    ("", "no set_load states a port load"),
    ("create_clock -period 10 [get_ports clk]\n", "no set_load states a port load"),
    ("set_load 4.0 y[0]\n", "final.sdc:1: a set_load this check cannot read"),
    ("set_load 4.0 [get_pins {drv0/Y}]\n", "a set_load this check cannot read"),
    ("set_load 4.0 [get_ports {y[0]} \\\n", "a set_load this check cannot read"),
    ("set_load four [get_ports {y[0]}]\n", "load 'four' is not a capacitance"),
    ("set_load 0 [get_ports {y[0]}]\n", "load '0' is not a capacitance"),
    ("set_load -1.0 [get_ports {y[0]}]\n", "load '-1.0' is not a capacitance"),
    ("set_load nan [get_ports {y[0]}]\n", "load 'nan' is not a capacitance"),
], ids=["empty", "no load", "no port query", "pin query", "continued line", "word", "zero", "negative", "nan"])
def test_garbled_loads_fail(tmp_path, text, message):
    with pytest.raises(FinalError, match=message):
        final.read_loads(sdc(tmp_path, text))


def test_missing_sdc_fails_before_the_dump(tmp_path):
    (tmp_path / "x.odb").write_bytes(b"\0")
    with pytest.raises(FinalError, match="none.sdc: No such file"):
        final.run(tmp_path / "x.odb", BUS8, CASES / "strip.json", tmp_path / "none.sdc",
                  openroad=str(fake(tmp_path, "fail")))


# Dump and its runner

def fake(folder, mode):
    """An executable that stands in for OpenROAD and writes the row_end case, or fails as mode says."""
    path = folder / "fake-openroad"
    text = (CASES / "row_end.json").read_text()
    body = {
        "ok": f"cat > \"$out\" <<'EOF'\n{text}EOF",
        "fail": "echo '[ERROR ODB-0000] stand-in failure' >&2; exit 1",
        "silent": ":",
        "garbled": "echo '{\"database\": ' > \"$out\"",
        "short": "echo '{\"database\": \"x\", \"dbu\": 1000}' > \"$out\"",
    }[mode]
    path.write_text(f"#!/bin/sh\nfor out; do :; done\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def test_runner_reads_what_openroad_writes(tmp_path):
    (tmp_path / "x.odb").write_bytes(b"\0")
    dump = database.dump(tmp_path / "x.odb", tmp_path / "out" / "dump.json", openroad=str(fake(tmp_path, "ok")))
    assert dump["block"] == "row_end" and (tmp_path / "out" / "dump.json").is_file()


@pytest.mark.parametrize("mode, message", [
    ("fail", "stopped with code 1: .ERROR ODB-0000. stand-in failure"),
    ("silent", "OpenROAD wrote no dump"),
    ("garbled", "not JSON"),
    ("short", "the dump lacks block, die, rows, masters, instances, nets, ports"),
])
def test_runner_failures(tmp_path, mode, message):
    (tmp_path / "x.odb").write_bytes(b"\0")
    with pytest.raises(DatabaseError, match=message):
        database.dump(tmp_path / "x.odb", openroad=str(fake(tmp_path, mode)))


def test_runner_without_openroad_fails(tmp_path):
    (tmp_path / "x.odb").write_bytes(b"\0")
    with pytest.raises(DatabaseError, match="nokit-openroad is not on PATH"):
        database.dump(tmp_path / "x.odb", openroad="nokit-openroad")


@pytest.mark.parametrize("change, message", [
    (lambda dump: dump["instances"][0].pop("box"), "instance tap_va0 lacks box"),
    (lambda dump: dump["nets"][0]["swires"].append({"layer": "Metal3"}), "lacks box, shape, via"),
    (lambda dump: dump["ports"][0].pop("shapes"), "port VA lacks shapes"),
    (lambda dump: dump["masters"]["vatap"]["pins"]["VA"].pop("use"), "master vatap pin VA lacks use"),
    (lambda dump: dump.update(rows={}), "rows is not a list"),
    (lambda dump: dump["instances"][0].update(master="nokit_cell"), "master nokit_cell, which the dump"),
])
def test_dump_missing_keys_fails(tmp_path, change, message):
    dump = case("row_end")
    change(dump)
    (tmp_path / "dump.json").write_text(json.dumps(dump))
    with pytest.raises(DatabaseError, match=message):
        database.load(tmp_path / "dump.json")


def test_missing_database_fails(tmp_path):
    with pytest.raises(DatabaseError, match="no such database"):
        database.dump(tmp_path / "missing.odb")


# On real databases built by OpenROAD (about 10 s)

def build(tmp_path, layout):
    path = tmp_path / f"{layout}.odb"
    result = subprocess.run(["openroad", "-no_splash", "-exit", "-python", str(BUILD), layout, str(path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr[-2000:]
    return path


@pytest.mark.parametrize("layout", ["row_end", "straps", "vias"])
def test_dump_of_a_real_database_is_the_case(tmp_path, layout):
    """The cases keep the shapes of the power-clock pins only, the others follow the LEF's signal pins."""
    dump = database.dump(build(tmp_path, layout))
    for entry in dump["instances"]:
        entry["shapes"] = {pin: shapes for pin, shapes in entry["shapes"].items() if pin == "VA"}
    expected = case(layout)
    assert {**dump, "database": expected["database"]} == expected


def test_routed_va_in_a_real_database_fails(tmp_path):
    dump = database.dump(build(tmp_path, "wired"))
    result = check(dump, names_of(case("row_end")))
    assert result.faults == ["wiring: net VA has routed signal wiring"]


@pytest.mark.parametrize("content, message", [(b"", "is invalid"), (b"garbage\n", "not an OpenDB Database"),
                                              (b"\x00" * 4096, "not an OpenDB Database")])
def test_garbled_database_fails(tmp_path, content, message):
    (tmp_path / "bad.odb").write_bytes(content)
    with pytest.raises(DatabaseError, match=f"bad.odb: OpenROAD stopped on signal 6: .*{message}"):
        database.dump(tmp_path / "bad.odb")


def test_truncated_database_fails(tmp_path):
    path = build(tmp_path, "row_end")
    path.write_bytes(path.read_bytes()[:20000])
    with pytest.raises(DatabaseError, match="OpenROAD stopped on signal"):
        database.dump(path)


def test_run_on_a_real_database(tmp_path):
    path = build(tmp_path, "row_end")
    result = final.run(path, CASES / "row_end.v", CASES / "strip.json", SDC, tmp_path / "dump.json")
    assert result.faults == []
    assert result.figures["piece"]["current_mA"] == pytest.approx(5 * X4 * 1e3)
    assert (tmp_path / "dump.json").is_file()
