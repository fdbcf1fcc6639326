"""Pin classes and phases of the cell descriptions, and descriptions that must be refused."""
from dataclasses import replace

import pytest

from otadi.cells import CORE, PLANNED, UnknownCell, cell, resolve
from otadi.circuit import INPUT, OUTPUT, POWER_CLOCK, STATIC, SUPPLY, DescriptionError, validate


def test_ao21_pins():
    ao21 = cell("ao21_x1")
    for pin in ("A1", "A1_N", "A2", "A2_N", "B", "B_N"):
        assert ao21.pin_class(pin) == INPUT
        assert ao21.phase(pin) == "VA"
    assert [ao21.pin_class(pin) for pin in ("Y", "Y_N", "VA", "VDD", "VSS")] == [OUTPUT, OUTPUT, POWER_CLOCK, SUPPLY, SUPPLY]
    assert ao21.phase("Y") == "VA"
    assert ao21.phase("VA") == ""
    assert ao21.pairs == (("A1", "A1_N"), ("A2", "A2_N"), ("B", "B_N"))


def test_adamp_x4_pins():
    adamp = cell("adamp_x4")
    assert {pin: adamp.phase(pin) for pin in adamp.inputs + adamp.outputs} == {"A": "VA", "A_N": "VA", "Y": "VA", "Y_N": "VA"}
    assert adamp.pin_class("VA") == POWER_CLOCK
    assert not adamp.static


def test_split_is_static():
    split = cell("split_x1")
    assert split.static
    assert split.power_clocks == ()
    assert {split.phase(pin) for pin in ("A", "Y", "Y_N")} == {STATIC}
    assert "VA" not in split.ports


def test_vatap_clock_pin_has_no_stage():
    vatap = cell("vatap")
    assert vatap.pin_class("VA") == POWER_CLOCK
    assert vatap.phase("VA") == ""
    assert vatap.inputs == () and vatap.outputs == () and vatap.devices == ()


def test_unknown_pin():
    with pytest.raises(KeyError, match="NOPIN"):
        cell("ao21_x1").pin_class("NOPIN")


def test_core_set():
    assert resolve(["core"]) == CORE
    assert set(CORE) == {"adamp_x1", "adamp_x2", "adamp_x4", "adamp_x8", "split_x1", "vatap", "ao21_x1"}


@pytest.mark.parametrize("name", PLANNED)
def test_planned_cells_refused(name):
    with pytest.raises(UnknownCell, match="not drawn yet"):
        resolve([name])
    with pytest.raises(UnknownCell, match=name):
        cell(name)


# Descriptions that must be refused

def test_input_without_phase():
    ao21 = cell("ao21_x1")
    stages = {pin: stage for pin, stage in ao21.stages.items() if pin != "B_N"}
    with pytest.raises(DescriptionError, match="data pin B_N has no phase"):
        validate(replace(ao21, stages=stages))


def test_stage_not_a_clock_pin():
    adamp = cell("adamp_x1")
    with pytest.raises(DescriptionError, match="names stage VP, which is not a power-clock pin"):
        validate(replace(adamp, stages={**adamp.stages, "A": "VP"}))


def test_static_cell_with_clocked_pin():
    split = cell("split_x1")
    with pytest.raises(DescriptionError, match="has no phase|only static pins|not a power-clock pin"):
        validate(replace(split, stages={**split.stages, "Y": "VA"}))


def test_pair_across_stages():
    adamp = cell("adamp_x1")
    broken = replace(adamp, ports=(*adamp.ports, "VP"), power_clocks=("VA", "VP"), stages={**adamp.stages, "A_N": "VP"})
    with pytest.raises(DescriptionError, match="rails A and A_N feed different stages"):
        validate(broken)


def test_pin_of_two_classes():
    adamp = cell("adamp_x1")
    with pytest.raises(DescriptionError, match="pin VA has more than one class"):
        validate(replace(adamp, inputs=("A", "A_N", "VA")))


def test_port_without_class():
    adamp = cell("adamp_x1")
    with pytest.raises(DescriptionError, match="pin EXTRA"):
        validate(replace(adamp, ports=(*adamp.ports, "EXTRA")))


def test_stage_for_a_clock_pin():
    adamp = cell("adamp_x1")
    with pytest.raises(DescriptionError, match="stage given for VA"):
        validate(replace(adamp, stages={**adamp.stages, "VA": "VA"}))


def test_device_bulk_not_a_supply():
    adamp = cell("adamp_x1")
    device = replace(adamp.devices[0], bulk="VA")
    with pytest.raises(DescriptionError, match="bulk on VA"):
        validate(replace(adamp, devices=(device, *adamp.devices[1:])))
