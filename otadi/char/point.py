"""One delay entry of a Liberty table against its own ngspice run at a fine step."""
from dataclasses import dataclass
from pathlib import Path

from .. import liberty, ngspice
from ..ngspice import NgspiceError
from . import HIGH, LOW


@dataclass(frozen=True)
class Point:
    """A grid point of a delay table, run by a bench with one straight input ramp.

    The bench takes NETLIST, RAMP_START, RAMP_END, LOAD and STOP and prints delay in ns."""

    cell: str
    pin: str
    related: str
    table: str
    transition: float
    load: float
    bench: Path
    start: float
    stop: float

    @property
    def ramp_end(self) -> float:
        return self.start + self.transition / (HIGH - LOW)

    def simulate(self, netlist: Path, folder: Path) -> float:
        try:
            text = Path(netlist).read_text()
        except OSError:
            raise NgspiceError(f"no extracted netlist {netlist}") from None
        values = {"NETLIST": Path(netlist).name, "RAMP_START": self.start, "RAMP_END": self.ramp_end,
                  "LOAD": self.load, "STOP": self.stop}
        return ngspice.run(folder, self.bench, values, ("delay",), {Path(netlist).name: text})["delay"]

    def table_delay(self, path: Path) -> float:
        return liberty.grid_entry(liberty.read(path), self.cell, self.pin, self.related, self.table,
                                  self.transition, self.load)
