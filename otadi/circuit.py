"""Circuit description shared by the schematic, layout and model writers."""
from dataclasses import dataclass, field

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Pin classes and the phase of a data pin (doc/power_clock.rst)
SUPPLY = "supply"
POWER_CLOCK = "power_clock"
INPUT = "input"
OUTPUT = "output"
STATIC = "static"


class DescriptionError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    fingers: int
    length: float = 0.13

    @property
    def total_width(self) -> float:
        return round(self.width * self.fingers, 3)

    @property
    def model(self) -> str:
        return MODELS[self.kind]


@dataclass(frozen=True)
class Cell:
    """A row cell.

    stages gives every data pin the power-clock pin of the stage that it feeds
    (an input) or that drives it (an output), or STATIC for a pin of static logic.
    Power-clock pins have no stage.
    """

    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    power_clocks: tuple[str, ...]
    devices: tuple[Device, ...]
    functions: dict[str, str]
    stages: dict[str, str] = field(default_factory=dict)
    pairs: tuple[tuple[str, str], ...] = ()
    plan: object = None
    legal: str = ""
    drive: int = 1
    rated_load_pf: float = 0.0
    comparison: str = ""
    about: str = ""
    supplies: tuple[str, ...] = ("VDD", "VSS")
    notes: dict[str, str] = field(default_factory=dict)

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no device {name}")

    def pin_class(self, pin: str) -> str:
        if pin in self.supplies:
            return SUPPLY
        if pin in self.power_clocks:
            return POWER_CLOCK
        if pin in self.inputs:
            return INPUT
        if pin in self.outputs:
            return OUTPUT
        raise KeyError(f"{self.name} has no pin {pin}")

    def phase(self, pin: str) -> str:
        """The stage's power-clock pin or STATIC for a data pin; '' for a power-clock or supply."""
        if self.pin_class(pin) in (SUPPLY, POWER_CLOCK):
            return ""
        return self.stages[pin]

    @property
    def static(self) -> bool:
        return not self.power_clocks


def validate(cell: Cell) -> Cell:
    """Refuse a description whose pins do not add up; the message names the cell and the pin."""
    name = cell.name
    declared = [*cell.inputs, *cell.outputs, *cell.power_clocks, *cell.supplies]
    doubles = sorted({pin for pin in declared if declared.count(pin) > 1})
    if doubles:
        raise DescriptionError(f"{name}: pin {doubles[0]} has more than one class")
    if sorted(declared) != sorted(cell.ports):
        extra = sorted(set(cell.ports) ^ set(declared))
        raise DescriptionError(f"{name}: pin {extra[0]} is not both a port and of one class")

    for pin in (*cell.inputs, *cell.outputs):
        stage = cell.stages.get(pin)
        if not stage:
            raise DescriptionError(f"{name}: data pin {pin} has no phase")
        if stage == STATIC:
            continue
        if stage not in cell.power_clocks:
            raise DescriptionError(f"{name}: data pin {pin} names stage {stage}, which is not a power-clock pin")
    for pin in cell.stages:
        if pin not in cell.inputs and pin not in cell.outputs:
            raise DescriptionError(f"{name}: stage given for {pin}, which is not a data pin")
    if cell.static and any(stage != STATIC for stage in cell.stages.values()):
        raise DescriptionError(f"{name}: a cell without a power-clock pin has only static pins")

    for true, complement in cell.pairs:
        for pin in (true, complement):
            if pin not in cell.inputs:
                raise DescriptionError(f"{name}: dual-rail pair ({true}, {complement}) names {pin}, which is not an input")
        if cell.stages[true] != cell.stages[complement]:
            raise DescriptionError(f"{name}: the rails {true} and {complement} feed different stages")

    for device in cell.devices:
        if device.kind not in MODELS:
            raise DescriptionError(f"{name}: device {device.name} is of unknown kind {device.kind}")
        if device.bulk not in cell.supplies:
            raise DescriptionError(f"{name}: device {device.name} has its bulk on {device.bulk}, not a supply")
    return cell
