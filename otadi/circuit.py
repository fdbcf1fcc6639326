"""Circuit description shared by the schematic and layout writers."""
from dataclasses import dataclass, field

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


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
    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    power_clocks: tuple[str, ...]
    devices: tuple[Device, ...]
    functions: dict[str, str]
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
