"""The power-clock phase check of otadi block on one small netlist per rule, and on bus8."""
import re
import stat
from pathlib import Path

import pytest

from otadi.block import netlist, phase
from otadi.block.netlist import CellType, NetlistError
from otadi.circuit import STATIC

CASES = Path(__file__).parent / "cases" / "phase"
BUS8 = Path(__file__).parent / "cases" / "bus8.v"


def faults(name, cells=None):
    return [str(fault) for fault in phase.check(netlist.read(CASES / name, cells=cells))]


def two_stage_cell():
    """A stand-in for adamp2_x8, which is not described yet: pre-stage on VP, output stage on VA."""
    return CellType("adamp2_x8", "otadi", ("A", "A_N"), ("Y", "Y_N"), ("VA", "VP"), ("VDD", "VSS"),
                    {"A": "VP", "A_N": "VP", "Y": "VA", "Y_N": "VA"}, (("A", "A_N"),), (("Y", "Y_N"),))


# bus8 and legal netlists

def test_bus8_passes():
    block = netlist.read(BUS8)
    assert block.module == "bus8"
    statements = re.findall(r"^\s*(?:\(\*.*?\*\)\s*)?(\w+)\s+(\w+)\s*\(", BUS8.read_text(), re.M)
    assert {name: cell for cell, name in statements if cell != "module"} == {
        name: instance.cell.name for name, instance in block.instances.items()}
    assert phase.check(block) == []


def test_bus8_with_sel0_on_va(tmp_path):
    text = BUS8.read_text()
    line = re.search(r"^\s*ao21_x1 sel0 .*$", text, re.M).group(0)
    copy = tmp_path / "bus8.v"
    copy.write_text(text.replace(line, line.replace(".VA(VP)", ".VA(VA)")))
    assert [str(fault) for fault in phase.check(netlist.read(copy))] == [
        "va-input: drv0/A on net s_t[0]: a stage on VA takes a net of phase VA, it takes static or VP nets only",
        "va-input: drv0/A_N on net s_f[0]: a stage on VA takes a net of phase VA, it takes static or VP nets only",
    ]


def test_bus8_phases():
    phases = phase.phases(netlist.read(BUS8))
    assert phases["VA"] == "VA" and phases["VP"] == "VP"
    for net in ("d[0]", "q[0]", "b[7]", "q_t[0]", "q_f[7]", "en_t[1]", "b_f[3]"):
        assert phases[net] == STATIC, net
    for bit in range(8):
        assert phases[f"s_t[{bit}]"] == phases[f"s_f[{bit}]"] == "VP"
        assert phases[f"y[{bit}]"] == phases[f"y_n[{bit}]"] == "VA"


def test_bus8_pins():
    block = netlist.read(BUS8)
    assert block.instances["sel3"].pins["VA"] == "VP"
    assert block.instances["drv6"].pins == {"A": "s_t[6]", "A_N": "s_f[6]", "Y": "y[6]", "Y_N": "y_n[6]",
                                            "VA": "VA", "VDD": None, "VSS": None}
    assert block.instances["reg_q2"].cell.starts_static
    assert block.inputs["VP"] == "VP" and block.outputs["y_n[7]"] == "y_n[7]"


def test_swapped_rails_of_one_cell_are_legal():
    assert faults("rails_swapped.v") == []


def test_buses_slices_and_constants():
    block = netlist.read(CASES / "buses.v")
    pins = {name: instance.pins for name, instance in block.instances.items()}
    assert pins["split_0"]["A"] == "d[2]"
    assert pins["split_1"]["A"] == "d[3]"
    assert pins["gate_0"]["A"] == pins["gate_0"]["B"] == "1'b1"
    assert pins["gate_1"]["A"] == "1'b0"
    assert pins["gate_0"]["X"] == "k[0]" and pins["gate_1"]["X"] == "k[1]"
    assert pins["drive_1"]["A"] == "t[1]"
    assert set(block.inputs) == {"d[2]", "d[3]", "VA", "VP"}
    assert phase.check(block) == []


# One netlist per rule

REFUSED = {
    "vp_series.v": [
        "vp-input: second/A1 on net s_t: a stage on VP takes a net of phase VP, it takes static nets only",
        "vp-input: second/A1_N on net s_f: a stage on VP takes a net of phase VP, it takes static nets only",
    ],
    "va_into_vp.v": [
        "vp-input: late/A1 on net e_t: a stage on VP takes a net of phase VA, it takes static nets only",
        "vp-input: late/A1_N on net e_f: a stage on VP takes a net of phase VA, it takes static nets only",
    ],
    "va_into_va.v": [
        "va-input: drive/A on net e_t: a stage on VA takes a net of phase VA, it takes static or VP nets only",
        "va-input: drive/A_N on net e_f: a stage on VA takes a net of phase VA, it takes static or VP nets only",
    ],
    "swapped_clocks.v": [
        "vp-input: drive/A on net s_t: a stage on VP takes a net of phase VA, it takes static nets only",
        "vp-input: drive/A_N on net s_f: a stage on VP takes a net of phase VA, it takes static nets only",
    ],
    "kit_on_va.v": [
        "clock-net: gate/B on net VA: power-clock VA reaches a pin of kit cell sg13g2_and2_1",
    ],
    "kit_on_adamp.v": [
        "static-input: gate/A on net y: static cell sg13g2_and2_1 takes a net of phase VA",
    ],
    "split_on_vp.v": [
        "static-input: again/A on net s_f: static cell split_x1 takes a net of phase VP",
    ],
    "static_chain.v": [
        "static-input: buffer/A on net e_t: static cell sg13g2_buf_1 takes a net of phase VA",
        "va-input: drive/A on net k_t: a stage on VA takes a net of phase VA, it takes static or VP nets only",
        "va-input: drive/A_N on net k_f: a stage on VA takes a net of phase VA, it takes static or VP nets only",
        "static-input: split_k/A on net k: static cell split_x1 takes a net of phase VA",
    ],
    "restart.v": [
        "static-input: flop/D on net s_t: static cell sg13g2_dfrbpq_1 takes a net of phase VP",
        "static-input: hold/D on net s_f: static cell sg13g2_dlhq_1 takes a net of phase VP",
    ],
    "rails_two_splitters.v": [
        "rails: drive/A_N on net b_f: rail A is driven by split_a/Y and rail A_N by split_b/Y_N, from two cells",
        "rails: other/A_N on net a_f: rail A is driven by split_b/Y and rail A_N by split_a/Y_N, from two cells",
    ],
    "rails_other.v": [
        "rails: from_constants/A_N on net 1'b0: rail A is driven by 1'b1 and rail A_N by 1'b0, not by one otadi cell",
        "rails: from_flop/A_N on net q_n: rail A is driven by flop/Q and rail A_N by flop/Q_N,"
        " not one output pair of an otadi cell",
        "rails: from_one_rail/A_N on net a_t: rail A is driven by split_a/Y and rail A_N by split_a/Y,"
        " not one output pair of an otadi cell",
        "rails: from_port/A_N on net a: rail A is driven by split_a/Y and rail A_N by port a, not by one otadi cell",
    ],
    "clock_unconnected.v": [
        "clock-pin: empty/VA unconnected: the power-clock pin must be on VA or VP",
        "clock-pin: omitted/VA unconnected: the power-clock pin must be on VA or VP",
        "clock-pin: tap/VA unconnected: the power-clock pin must be on VA or VP",
    ],
    "clock_other_net.v": [
        "clock-pin: drive/VA on net VA: the power-clock pin must be on the input port VA or VP",
        "undriven: drive/VA on net VA: the net has no driver",
        "clock-pin: tap/VA on net a: the power-clock pin must be on the input port VA or VP",
    ],
    "clock_net.v": [
        "clock-net: drive/A on net VA: power-clock VA reaches data pin A of adamp_x4",
        "clock-net: flop/CLK on net VP: power-clock VP reaches a pin of kit cell sg13g2_dfrbpq_1",
        "clock-net: port va_copy on net VA: power-clock VA reaches an output port",
        "clock-net: split_a/VDD on net VP: power-clock VP reaches supply pin VDD of split_x1",
    ],
    "open_inputs.v": [
        "undriven: drive/A_N unconnected: an input pin must be on a driven net",
        "undriven: flop/D unconnected: an input pin must be on a driven net",
        "undriven: gate/B unconnected: an input pin must be on a driven net",
    ],
    "undriven.v": [
        "undriven: drive/A on net w_t: the net has no driver",
        "undriven: drive/A_N on net w_f: the net has no driver",
        "undriven: port z on net z: the net has no driver",
    ],
}


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_refused(name):
    assert faults(name) == REFUSED[name]


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_fault_names_rule_pin_and_net(name):
    for fault in phase.check(netlist.read(CASES / name)):
        assert fault.rule in phase.RULES
        line = str(fault)
        assert "\n" not in line
        assert line.startswith(f"{fault.rule}: {fault.pin} ")
        assert f"on net {fault.net}:" in line if fault.net else " unconnected: " in line


def test_two_stage_cell_pins_swapped():
    cells = {**netlist.library(), "adamp2_x8": two_stage_cell()}
    assert faults("two_stage.v", cells) == [
        "clock-order: swapped/VA on net VP: pin VA of a two-stage cell is on VP",
        "clock-order: swapped/VP on net VA: pin VP of a two-stage cell is on VA",
    ]


def test_two_stage_cell_after_vp():
    cells = {**netlist.library(), "adamp2_x8": two_stage_cell()}
    assert faults("two_stage_after_vp.v", cells) == [
        "vp-input: drive/A on net s_t: a stage on VP takes a net of phase VP, it takes static nets only",
        "vp-input: drive/A_N on net s_f: a stage on VP takes a net of phase VP, it takes static nets only",
    ]


def test_faults_in_both_orders():
    expected = [
        "multiple-drivers: drive_a/A on net t: the net is driven by split_a/Y and split_b/Y and feeds 2 pins",
        "undriven: drive_b/A on net w_t: the net has no driver and feeds 2 pins",
        "undriven: drive_b/A_N on net w_f: the net has no driver",
    ]
    assert faults("order_ab.v") == expected
    assert faults("order_ba.v") == expected


def test_static_cell_takes_the_latest_phase():
    drive = [
        "va-input: drive/A on net g_t: a stage on VA takes a net of phase VA, it takes static or VP nets only",
        "va-input: drive/A_N on net g_f: a stage on VA takes a net of phase VA, it takes static or VP nets only",
    ]
    split = "static-input: split_g/A on net g: static cell split_x1 takes a net of phase VA"
    assert faults("latest_ab.v") == [
        *drive,
        "static-input: gate/A on net p: static cell sg13g2_and2_1 takes a net of phase VP",
        "static-input: gate/B on net q: static cell sg13g2_and2_1 takes a net of phase VA",
        split,
    ]
    assert faults("latest_ba.v") == [
        *drive,
        "static-input: gate/A on net q: static cell sg13g2_and2_1 takes a net of phase VA",
        "static-input: gate/B on net p: static cell sg13g2_and2_1 takes a net of phase VP",
        split,
    ]


# Netlists that cannot be read

UNREADABLE = {
    "garbled.v": r"^.*garbled\.v:\d+: syntax error",
    "syntax.v": r"^.*syntax\.v:4: syntax error, unexpected TOK_OUTPUT",
    "unknown_cell.v": r"^.*unknown_cell\.v:7: instance drive: cell adamp_x3 is neither an otadi nor a kit cell$",
    "two_stage.v": r"^.*two_stage\.v:7: instance swapped: cell adamp2_x8 is in the plan but not drawn yet$",
    "positional.v": r"^.*positional\.v:6: instance split_a: pins connected by position",
    "no_pin.v": r"^.*no_pin\.v:7: instance drive: cell adamp_x4 has no pin VP$",
    "wide.v": r"^.*wide\.v:7: instance split_a: pin A is connected to 2 bits$",
    "expression.v": r"^.*expression\.v:6: \$and logic; the netlist may hold cell instances only$",
    "two_modules.v": r"^.*two_modules\.v: 2 top modules \(first, second\)",
    "hierarchy.v": r"^.*hierarchy\.v:11: instance inner: cell leaf is a module of this file",
    "inout_port.v": r"^.*inout_port\.v: port pad is inout",
    "parameters.v": r"^.*parameters\.v:5: instance buffer: cell sg13g2_buf_1 takes no parameters$",
    "empty.v": r"^.*empty\.v: no module$",
    "split_va.v": r"^.*split_va\.v:5: instance split_a: cell split_x1 has no pin VA$",
}


@pytest.mark.parametrize("name", sorted(UNREADABLE))
def test_unreadable(name):
    with pytest.raises(NetlistError, match=UNREADABLE[name]) as error:
        netlist.read(CASES / name)
    assert "\n" not in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match=r"nofile\.v: No such file or directory$"):
        netlist.read(tmp_path / "nofile.v")


def test_directory():
    with pytest.raises(NetlistError, match=r"phase: Is a directory$"):
        netlist.read(CASES)


def test_named_top():
    block = netlist.read(CASES / "two_modules.v", top="second")
    assert list(block.instances) == ["inverter"]
    with pytest.raises(NetlistError, match=r"two_modules\.v: no module third$"):
        netlist.read(CASES / "two_modules.v", top="third")


# Tools and the kit's Liberty

def fake_yosys(folder, body):
    path = folder / "yosys"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


def test_yosys_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NetlistError, match="yosys is not on PATH"):
        netlist.read(BUS8)


def test_yosys_fails_without_message(tmp_path, monkeypatch):
    fake_yosys(tmp_path, "exit 3")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NetlistError, match="yosys stopped with code 3 and no error line"):
        netlist.read(BUS8)


def test_yosys_writes_nothing(tmp_path, monkeypatch):
    fake_yosys(tmp_path, "exit 0")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NetlistError, match="yosys wrote no readable JSON"):
        netlist.read(BUS8)


def test_kit_liberty_garbled():
    with pytest.raises(NetlistError, match=r"kit Liberty: .*buffers_unclosed\.lib"):
        netlist.library(Path(__file__).parent / "cases" / "buffers_unclosed.lib")


def test_kit_liberty_missing(tmp_path):
    with pytest.raises(NetlistError, match="nokit"):
        netlist.library(tmp_path / "nokit" / "cells.lib")


def test_kit_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NetlistError, match="PDK_ROOT is not set"):
        netlist.read(BUS8)


def test_kit_cells():
    cells = netlist.library()
    for name in ("sg13g2_dfrbpq_1", "sg13g2_dfrbp_1", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1",
                 "sg13g2_tiehi", "sg13g2_tielo"):
        assert cells[name].starts_static, name
    for name in ("sg13g2_and2_1", "sg13g2_buf_1", "sg13g2_slgcp_1", "sg13g2_mux2_1", "split_x1", "adamp_x4"):
        assert not cells[name].starts_static, name
    assert cells["sg13g2_dfrbp_1"].outputs == ("Q", "Q_N")
    assert set(cells["sg13g2_dfrbp_1"].inputs) == {"CLK", "D", "RESET_B"}
    assert cells["sg13g2_sighold"].inputs == ("SH",)
    assert cells["sg13g2_and2_1"].static and cells["split_x1"].static and not cells["vatap"].static
    assert cells["split_x1"].output_pairs == (("Y", "Y_N"),)
    assert cells["ao21_x1"].output_pairs == (("Y", "Y_N"),)
    assert cells["ao21_x1"].pairs == (("A1", "A1_N"), ("A2", "A2_N"), ("B", "B_N"))
