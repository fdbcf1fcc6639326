"""A flat structural Verilog netlist of otadi and sg13g2_stdcell cells, read through yosys."""

from __future__ import annotations

import functools
import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .. import liberty
from ..cells import CELLS, PLANNED
from ..circuit import STATIC, Cell
from ..comparison import KIT_LIBERTY

CONSTANTS = {"0": "1'b0", "1": "1'b1"}
UNCONNECTED = ("x", "z")
YOSYS_ERROR = re.compile(r"^(?:.*?:(\d+): )?ERROR: (.*)$")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class CellType:
    """The pins of one cell as the phase check needs them.

    stages maps every data pin to the power-clock pin of its stage or to STATIC.
    starts_static marks a flip-flop, latch or tie, whose outputs start a static net.
    """

    name: str
    source: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    power_clocks: tuple[str, ...] = ()
    supplies: tuple[str, ...] = ()
    stages: dict[str, str] = field(default_factory=dict)
    pairs: tuple[tuple[str, str], ...] = ()
    output_pairs: tuple[tuple[str, str], ...] = ()
    starts_static: bool = False

    @property
    def pins(self) -> tuple[str, ...]:
        return (*self.inputs, *self.outputs, *self.power_clocks, *self.supplies)

    @property
    def static(self) -> bool:
        return not self.power_clocks


@dataclass(frozen=True)
class Instance:
    name: str
    cell: CellType
    pins: dict[str, str | None]
    line: int


@dataclass(frozen=True)
class Netlist:
    """Every pin of every instance maps to a net name or None; ports are per bit."""

    path: Path
    module: str
    inputs: dict[str, str | None]
    outputs: dict[str, str | None]
    instances: dict[str, Instance]

    @property
    def nets(self) -> set[str]:
        nets = {net for net in (*self.inputs.values(), *self.outputs.values()) if net}
        for instance in self.instances.values():
            nets.update(net for net in instance.pins.values() if net)
        return nets


# Cell library

def otadi_cell(cell: Cell) -> CellType:
    return CellType(cell.name, "otadi", cell.inputs, cell.outputs, cell.power_clocks, cell.supplies,
                    dict(cell.stages), cell.pairs, output_pairs(cell.outputs))


def output_pairs(outputs: tuple[str, ...]) -> tuple[tuple[str, str], ...]:
    """Output rails pair as P and P_N; a cell of two other outputs (a tie's HI and LO) is one pair."""
    pairs = tuple((pin, f"{pin}_N") for pin in outputs if f"{pin}_N" in outputs)
    if not pairs and len(outputs) == 2:
        return (outputs[0], outputs[1]),
    return pairs


def kit_cell(group: liberty.Group) -> CellType:
    inputs, outputs, functions = [], [], []
    for pin in group.children("pin"):
        direction = pin.attributes.get("direction", "").strip('"')
        if direction in ("input", "inout"):
            inputs.append(pin.name)
        elif direction == "output":
            outputs.append(pin.name)
            functions.append(pin.attributes.get("function", "").strip('"').strip())
        elif direction != "internal":
            raise ValueError(f"cell {group.name}: pin {pin.name} has direction '{direction}'")
    sequential = bool(group.children("ff") or group.children("latch"))
    tie = bool(outputs) and not inputs and all(function in ("0", "1") for function in functions)
    stages = {pin: STATIC for pin in (*inputs, *outputs)}
    return CellType(group.name, "kit", tuple(inputs), tuple(outputs), stages=stages,
                    starts_static=sequential or tie)


def kit_liberty() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    return Path(root) / KIT_LIBERTY


def library(liberty_path: Path | str | None = None) -> dict[str, CellType]:
    """otadi's drawn cells and the kit's cells from its typical Liberty."""
    return dict(cell_types(Path(liberty_path) if liberty_path is not None else kit_liberty()))


@functools.lru_cache(maxsize=4)
def cell_types(path: Path) -> dict[str, CellType]:
    try:
        kit = liberty.read(path)
    except liberty.LibertyError as error:
        raise NetlistError(f"kit Liberty: {error}") from None
    try:
        cells = {group.name: kit_cell(group) for group in kit.children("cell")}
    except ValueError as error:
        raise NetlistError(f"kit Liberty: {path}: {error}") from None
    if not cells:
        raise NetlistError(f"kit Liberty: {path}: no cells")
    for name, make in CELLS.items():
        cells[name] = otadi_cell(make())
    return cells


# Reading

def read(path: Path | str, top: str | None = None, cells: dict[str, CellType] | None = None) -> Netlist:
    """The top module of a Verilog file; one NetlistError line names the file or the instance."""
    path = Path(path)
    try:
        with path.open("rb"):
            pass
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    cells = cells if cells is not None else library()

    design = elaborate(path)
    module = top_module(path, design, top)
    body = design[module]
    names = bit_names(body)

    def net(bit) -> str | None:
        if bit in UNCONNECTED:
            return None
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        return names.get(bit, f"net{bit}")

    # Ports
    inputs, outputs = {}, {}
    for name, port in body.get("ports", {}).items():
        direction = port.get("direction")
        if direction not in ("input", "output"):
            raise NetlistError(f"{path}: port {name} is {direction}; a block port is an input or an output")
        target = inputs if direction == "input" else outputs
        for bit, bit_name in zip(port["bits"], indexed(name, body.get("netnames", {}).get(name, port))):
            target[bit_name] = net(bit)

    # Instances, in source order
    instances = {}
    for name, entry in sorted(body.get("cells", {}).items(), key=lambda item: (source_line(item[1]), item[0])):
        where = f"{path}:{source_line(entry)}"
        kind = entry.get("type", "")
        if kind.startswith("$"):
            raise NetlistError(f"{where}: {kind} logic; the netlist may hold cell instances only")
        if kind in design:
            raise NetlistError(f"{where}: instance {name}: cell {kind} is a module of this file; the check reads a flat netlist")
        if kind not in cells:
            planned = " is in the plan but not drawn yet" if kind in PLANNED else " is neither an otadi nor a kit cell"
            raise NetlistError(f"{where}: instance {name}: cell {kind}{planned}")
        if entry.get("parameters"):
            raise NetlistError(f"{where}: instance {name}: cell {kind} takes no parameters")
        cell = cells[kind]
        pins: dict[str, str | None] = {pin: None for pin in cell.pins}
        for pin, bits in entry.get("connections", {}).items():
            if pin.startswith("$"):
                raise NetlistError(f"{where}: instance {name}: pins connected by position; connect them by name")
            if pin not in pins:
                raise NetlistError(f"{where}: instance {name}: cell {kind} has no pin {pin}")
            if len(bits) > 1:
                raise NetlistError(f"{where}: instance {name}: pin {pin} is connected to {len(bits)} bits")
            pins[pin] = net(bits[0]) if bits else None
        instances[name] = Instance(name, cell, pins, source_line(entry))
    return Netlist(path, module, inputs, outputs, instances)


def elaborate(path: Path) -> dict[str, dict]:
    """The file's modules as yosys writes them in JSON, after proc."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise NetlistError(f"{path}: yosys is not on PATH, so the netlist cannot be read")
    with tempfile.TemporaryDirectory(prefix="otadi-netlist-") as folder:
        output = Path(folder) / "netlist.json"
        result = subprocess.run([yosys, "-q", "-f", "verilog", "-p", f"proc; write_json {output.name}",
                                 str(path.resolve())], cwd=folder, capture_output=True, text=True,
                                errors="replace")
        if result.returncode != 0:
            raise NetlistError(yosys_error(path, result.stdout + result.stderr, result.returncode))
        try:
            design = json.loads(output.read_text())["modules"]
        except (OSError, ValueError, KeyError):
            raise NetlistError(f"{path}: yosys wrote no readable JSON") from None
    if not design:
        raise NetlistError(f"{path}: no module")
    return design


def yosys_error(path: Path, log: str, code: int) -> str:
    for line in reversed(log.splitlines()):
        match = YOSYS_ERROR.match(line.strip())
        if match:
            number, message = match.groups()
            return f"{path}:{number}: {message}" if number else f"{path}: {message}"
    return f"{path}: yosys stopped with code {code} and no error line"


def top_module(path: Path, design: dict[str, dict], top: str | None) -> str:
    if top is not None:
        if top not in design:
            raise NetlistError(f"{path}: no module {top}")
        return top
    used = {entry.get("type") for module in design.values() for entry in module.get("cells", {}).values()}
    tops = sorted(name for name in design if name not in used)
    if len(tops) != 1:
        raise NetlistError(f"{path}: {len(tops)} top modules ({', '.join(tops) or 'a loop'}), name the one to read")
    return tops[0]


def source_line(entry: dict) -> int:
    match = re.search(r":(\d+)\.\d+-\d+\.\d+$", entry.get("attributes", {}).get("src", "").split("|")[0])
    return int(match.group(1)) if match else 0


def indexed(name: str, entry: dict) -> list[str]:
    """Bit names of a wire: the name itself for one bit, name[i] over the declared range otherwise."""
    width = len(entry["bits"])
    offset = entry.get("offset", 0)
    if width == 1 and offset == 0:
        return [name]
    numbers = range(offset + width - 1, offset - 1, -1) if entry.get("upto") else range(offset, offset + width)
    return [f"{name}[{number}]" for number in numbers]


def bit_names(module: dict) -> dict[int, str]:
    """One name per bit: a port's before a wire's, a declared wire's before yosys's own."""
    ports = module.get("ports", {})
    choices: dict[int, list[tuple[int, str]]] = {}
    for name, entry in module.get("netnames", {}).items():
        rank = 0 if name in ports else 2 if entry.get("hide_name") else 1
        for bit, bit_name in zip(entry["bits"], indexed(name, entry)):
            if isinstance(bit, int):
                choices.setdefault(bit, []).append((rank, bit_name))
    return {bit: min(names)[1] for bit, names in choices.items()}
