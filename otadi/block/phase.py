"""The power-clock phase check of a block netlist (doc/power_clock.rst, section Phases)."""

from __future__ import annotations

import re
from dataclasses import dataclass
from typing import NamedTuple

from ..circuit import STATIC
from .netlist import CONSTANTS, Instance, Netlist

VP = "VP"
VA = "VA"
CLOCKS = (VP, VA)
ORDER = {STATIC: 0, VP: 1, VA: 2}

RULES = {
    "clock-pin": "the power-clock pin of an otadi cell is on VA or VP",
    "clock-order": "a cell with two power-clock pins has its VP pin on VP and its VA pin on VA",
    "clock-net": "VA and VP reach power-clock pins only",
    "vp-input": "an input of a stage on VP is driven by a static net",
    "va-input": "an input of a stage on VA is driven by a static or VP net",
    "rails": "the two rails of a dual-rail input come from one output pair of one splitter, tie or power-clocked cell",
    "static-input": "no static cell takes a power-clocked net",
    "undriven": "every input pin is on a net that has a driver",
    "multiple-drivers": "a net that feeds an input has one driver",
}


@dataclass(frozen=True)
class Fault:
    rule: str
    pin: str
    net: str | None
    detail: str

    def __str__(self) -> str:
        where = f"on net {self.net}" if self.net else "unconnected"
        return f"{self.rule}: {self.pin} {where}: {self.detail}"


class End(NamedTuple):
    """A pin of an instance, or a port (instance None) or a constant (instance and pin None)."""

    instance: str | None
    pin: str | None
    name: str

    def __str__(self) -> str:
        if self.instance is not None:
            return f"{self.instance}/{self.pin}"
        return f"port {self.name}" if self.pin is not None else self.name


def natural(text: str | None) -> tuple:
    return tuple(int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text or ""))


def clock_nets(netlist: Netlist) -> dict[str, str]:
    """The nets of the block's input ports VA and VP, by net."""
    return {net: name for name, net in netlist.inputs.items() if name in CLOCKS and net}


def phases(netlist: Netlist) -> dict[str, str]:
    """STATIC, VP or VA for every driven net."""
    instances = list(netlist.instances.values())
    drivers, _ = connections(netlist, instances)
    return propagate(instances, drivers, clock_nets(netlist))


def check(netlist: Netlist) -> list[Fault]:
    """Every fault of the netlist, sorted by pin, rule and net."""
    clock_of = clock_nets(netlist)
    instances = [netlist.instances[name] for name in sorted(netlist.instances, key=natural)]
    drivers, loads = connections(netlist, instances)
    phase_of = propagate(instances, drivers, clock_of)
    faults = []

    # Drivers
    for net in sorted(loads, key=natural):
        sources = sorted(map(str, drivers.get(net, [])), key=natural)
        sinks = sorted(map(str, loads[net]), key=natural)
        fanout = f" and feeds {len(sinks)} pins" if len(sinks) > 1 else ""
        if not sources:
            faults.append(Fault("undriven", sinks[0], net, f"the net has no driver{fanout}"))
        elif len(sources) > 1:
            named = f"{', '.join(sources[:-1])} and {sources[-1]}"
            faults.append(Fault("multiple-drivers", sinks[0], net, f"the net is driven by {named}{fanout}"))

    for instance in instances:
        for pin in instance.cell.inputs:
            if not instance.pins.get(pin):
                faults.append(Fault("undriven", f"{instance.name}/{pin}", None, "an input pin must be on a driven net"))

    # Power-clock nets on other pins
    for instance in instances:
        for pin, net in instance.pins.items():
            if net in clock_of and pin not in instance.cell.power_clocks:
                faults.append(Fault("clock-net", f"{instance.name}/{pin}", net,
                                    f"power-clock {clock_of[net]} reaches {pin_kind(instance, pin)}"))
    for name, net in netlist.outputs.items():
        if net in clock_of:
            faults.append(Fault("clock-net", f"port {name}", net, f"power-clock {clock_of[net]} reaches an output port"))

    # Power-clock pins, inputs per stage, static cells
    for instance in instances:
        faults.extend(clock_pins(instance, clock_of))
        faults.extend(inputs(instance, phase_of, clock_of))
        faults.extend(rails(instance, drivers, netlist, clock_of))
    return sorted(faults, key=lambda fault: (natural(fault.pin), fault.rule, natural(fault.net)))


def connections(netlist: Netlist, instances: list[Instance]) -> tuple[dict[str, list[End]], dict[str, list[End]]]:
    """Drivers and loads per net."""
    drivers: dict[str, list[End]] = {}
    loads: dict[str, list[End]] = {}
    for name, net in netlist.inputs.items():
        if net:
            drivers.setdefault(net, []).append(End(None, name, name))
    for name, net in netlist.outputs.items():
        if net:
            loads.setdefault(net, []).append(End(None, name, name))
    for instance in instances:
        cell = instance.cell
        for pin, net in instance.pins.items():
            if not net or pin in cell.supplies:
                continue
            end = End(instance.name, pin, f"{instance.name}/{pin}")
            if pin in cell.outputs:
                drivers.setdefault(net, []).append(end)
            else:
                loads.setdefault(net, []).append(end)
    for net in loads:
        if net in CONSTANTS.values():
            drivers.setdefault(net, []).append(End(None, None, net))
    return drivers, loads


def propagate(instances: list[Instance], drivers: dict[str, list[End]], clock_of: dict[str, str]) -> dict[str, str]:
    """The phase of every net, raised to the latest of its drivers until nothing changes."""
    by_name = {instance.name: instance for instance in instances}
    phase_of = {net: STATIC for net in drivers}
    phase_of.update(clock_of)

    def output_phase(instance: Instance, pin: str) -> str:
        cell = instance.cell
        if cell.starts_static:
            return STATIC
        stage = cell.stages.get(pin, STATIC)
        if stage != STATIC:
            return phase_of.get(instance.pins.get(stage), STATIC)
        sources = [instance.pins[source] for source in cell.inputs if cell.stages.get(source, STATIC) == STATIC]
        return max((phase_of.get(net, STATIC) for net in sources), key=ORDER.get, default=STATIC)

    changed = True
    while changed:
        changed = False
        for net, sources in drivers.items():
            if net in clock_of:
                continue
            latest = phase_of[net]
            for source in sources:
                if source.instance is not None:
                    phase = output_phase(by_name[source.instance], source.pin)
                    if ORDER[phase] > ORDER[latest]:
                        latest = phase
            if latest != phase_of[net]:
                phase_of[net] = latest
                changed = True
    return phase_of


def pin_kind(instance: Instance, pin: str) -> str:
    cell = instance.cell
    if cell.source == "kit":
        return f"a pin of kit cell {cell.name}"
    if pin in cell.supplies:
        return f"supply pin {pin} of {cell.name}"
    return f"data pin {pin} of {cell.name}"


def clock_pins(instance: Instance, clock_of: dict[str, str]) -> list[Fault]:
    cell = instance.cell
    faults = []
    for pin in cell.power_clocks:
        net = instance.pins.get(pin)
        where = f"{instance.name}/{pin}"
        if not net:
            faults.append(Fault("clock-pin", where, None, "the power-clock pin must be on VA or VP"))
        elif net not in clock_of:
            faults.append(Fault("clock-pin", where, net, "the power-clock pin must be on the input port VA or VP"))
        elif len(cell.power_clocks) > 1 and pin in CLOCKS and clock_of[net] != pin:
            faults.append(Fault("clock-order", where, net, f"pin {pin} of a two-stage cell is on {clock_of[net]}"))
    return faults


def stage_of(instance: Instance, pin: str, clock_of: dict[str, str]) -> str | None:
    """VA, VP or STATIC for the stage an input feeds; None where its power-clock pin is faulted."""
    stage = instance.cell.stages.get(pin, STATIC)
    if stage == STATIC:
        return STATIC
    return clock_of.get(instance.pins.get(stage))


def inputs(instance: Instance, phase_of: dict[str, str], clock_of: dict[str, str]) -> list[Fault]:
    cell = instance.cell
    faults = []
    for pin in cell.inputs:
        net = instance.pins.get(pin)
        if not net or net in clock_of:
            continue
        phase = phase_of.get(net, STATIC)
        stage = stage_of(instance, pin, clock_of)
        where = f"{instance.name}/{pin}"
        if stage == STATIC and phase != STATIC:
            kind = "static cell" if cell.static else "static pin of"
            faults.append(Fault("static-input", where, net, f"{kind} {cell.name} takes a net of phase {phase}"))
        elif stage == VP and phase != STATIC:
            faults.append(Fault("vp-input", where, net, f"a stage on VP takes a net of phase {phase}, it takes static nets only"))
        elif stage == VA and phase == VA:
            faults.append(Fault("va-input", where, net, "a stage on VA takes a net of phase VA, it takes static or VP nets only"))
    return faults


def rails(instance: Instance, drivers: dict[str, list[End]], netlist: Netlist, clock_of: dict[str, str]) -> list[Fault]:
    """Each input pair must be driven by the two outputs of one output pair of one otadi splitter, tie or power-clocked cell."""
    faults = []
    for true, complement in instance.cell.pairs:
        nets = (instance.pins.get(true), instance.pins.get(complement))
        if not all(nets) or any(net in clock_of for net in nets):
            continue
        sources = [drivers.get(net, []) for net in nets]
        if any(len(found) != 1 for found in sources):
            continue
        (first,), (second,) = sources
        where = f"{instance.name}/{complement}"
        detail = f"rail {true} is driven by {first} and rail {complement} by {second}"
        if first.instance is None or second.instance is None:
            faults.append(Fault("rails", where, nets[1], f"{detail}, not by one otadi cell"))
            continue
        driver = netlist.instances[first.instance].cell
        if first.instance != second.instance:
            faults.append(Fault("rails", where, nets[1], f"{detail}, from two cells"))
        elif driver.source != "otadi" or {first.pin, second.pin} not in [set(pair) for pair in driver.output_pairs]:
            faults.append(Fault("rails", where, nets[1], f"{detail}, not one output pair of an otadi cell"))
    return faults
