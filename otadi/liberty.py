"""Liberty groups: a reader for the kit's files and ours, and the writer of otadi's."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


# Reading

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    names: list[str]
    attributes: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.names[0] if self.names else ""

    def children(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind: str, name: str | None = None) -> "Group":
        found = [group for group in self.children(kind) if name is None or group.name == name]
        if len(found) != 1:
            what = f"{kind} ({name})" if name is not None else kind
            raise LibertyError(f"{self.kind} ({self.name}): {len(found)} groups {what}, expected one")
        return found[0]

    def number(self, attribute: str) -> float:
        if attribute not in self.attributes:
            raise LibertyError(f"{self.kind} ({self.name}): no {attribute}")
        return to_number(self.attributes[attribute], f"{self.kind} ({self.name}) {attribute}")

    def table(self) -> "Table":
        values = [numbers(row, f"{self.kind} values") for row in self.single("values")]
        index_1 = numbers(self.single("index_1")[0], f"{self.kind} index_1") if "index_1" in self.complex else []
        index_2 = numbers(self.single("index_2")[0], f"{self.kind} index_2") if "index_2" in self.complex else []
        if index_2 and len(values) != len(index_1):
            raise LibertyError(f"{self.kind}: {len(values)} rows for {len(index_1)} index_1 values")
        for row in values:
            if len(row) != (len(index_2) or len(index_1) or 1):
                raise LibertyError(f"{self.kind}: a row of {len(row)} values does not fit its index")
        if not index_2:
            values = [[value] for value in values[0]] if index_1 else values
        return Table(self.name, tuple(index_1), tuple(index_2),
                     tuple(tuple(row) for row in values))

    def single(self, attribute: str) -> list[str]:
        entries = self.complex.get(attribute)
        if not entries or len(entries) != 1:
            raise LibertyError(f"{self.kind} ({self.name}): no single {attribute}")
        return entries[0]


def to_number(text: str, what: str) -> float:
    try:
        value = float(text.strip().strip('"'))
    except ValueError:
        raise LibertyError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{what}: {text!r} is not finite")
    return value


def numbers(text: str, what: str) -> list[float]:
    return [to_number(part, what) for part in text.strip('"').split(",")]


def tokens(text: str) -> list[str]:
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise LibertyError(f"unreadable text at character {position}")
            break
        position = match.end()
        comment, string, continuation, punctuation, word = match.groups()
        if comment or continuation:
            continue
        found.append(string or punctuation or word)
    return found


def parse(text: str) -> Group:
    """The library group of a Liberty file."""
    words = tokens(text)
    if not words:
        raise LibertyError("the file holds no library group")
    group, position = parse_group(words, 0)
    if position != len(words):
        raise LibertyError("text after the library group")
    if group.kind != "library":
        raise LibertyError(f"the file holds a {group.kind} group, not a library")
    return group


def parse_group(words: list[str], position: int) -> tuple[Group, int]:
    kind, arguments, position = parse_head(words, position)
    if position >= len(words) or words[position] != "{":
        raise LibertyError(f"{kind}: expected a group")
    group = Group(kind, [argument.strip('"') for argument in arguments])
    position += 1
    while True:
        if position >= len(words):
            raise LibertyError(f"{kind} ({group.name}) is not closed")
        if words[position] == "}":
            return group, position + 1
        if position + 1 < len(words) and words[position + 1] == ":":
            if position + 2 >= len(words):
                raise LibertyError(f"{words[position]}: no value")
            group.attributes[words[position]] = words[position + 2]
            position += 3
            if position < len(words) and words[position] == ";":
                position += 1
            continue
        name, arguments, after = parse_head(words, position)
        if after < len(words) and words[after] == "{":
            child, position = parse_group(words, position)
            group.groups.append(child)
        else:
            group.complex.setdefault(name, []).append(arguments)
            position = after + 1 if after < len(words) and words[after] == ";" else after


def parse_head(words: list[str], position: int) -> tuple[str, list[str], int]:
    if position >= len(words):
        raise LibertyError("the file ends where a group or attribute should start")
    if position + 1 >= len(words) or words[position + 1] != "(":
        raise LibertyError(f"unexpected {words[position]!r}")
    kind = words[position]
    arguments = []
    position += 2
    while position < len(words) and words[position] != ")":
        if words[position] in ("(", ";", "{", "}"):
            raise LibertyError(f"{kind}: unclosed argument list")
        if words[position] != ",":
            arguments.append(words[position])
        position += 1
    if position >= len(words):
        raise LibertyError(f"{kind}: unclosed argument list")
    return kind, arguments, position + 1


def read(path: Path) -> Group:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    try:
        return parse(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


# Thresholds that signoff's arcs check reads from a library, and its bar for a delay
THRESHOLDS = (("input_threshold_pct_rise", 50), ("output_threshold_pct_rise", 50),
              ("slew_lower_threshold_pct_rise", 20), ("slew_upper_threshold_pct_rise", 80),
              ("slew_derate_from_library", 1))
DELAY_LIMIT = 0.05


def delay_within(measured: float, table: float, limit: float = DELAY_LIMIT) -> bool:
    """A table delay within a share of the simulated figure's magnitude."""
    return abs(table - measured) <= limit * abs(measured)


def grid_entry(library: Group, cell: str, pin: str, related: str, table: str,
               first: float, second: float) -> float:
    """One entry of a two-index timing table, at a point of its grid and never between."""
    output = library.child("cell", cell).child("pin", pin)
    timings = [timing for timing in output.children("timing")
               if timing.attributes.get("related_pin", "").strip('"') == related]
    if len(timings) != 1:
        raise LibertyError(f"{cell}/{pin}: {len(timings)} timing groups related to {related}, expected one")
    found = timings[0].child(table).table()
    if first not in found.index_1 or second not in found.index_2:
        raise LibertyError(f"{cell}/{pin} {table} from {related}: ({first:g}, {second:g}) is not a grid point "
                           f"of index_1 {list(found.index_1)} and index_2 {list(found.index_2)}")
    return found.at(first, second)


# Writing

@dataclass(frozen=True)
class Table:
    template: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def __post_init__(self):
        if len(self.values) != len(self.index_1):
            raise LibertyError(f"{self.template}: {len(self.values)} rows for {len(self.index_1)} index values")
        for row in self.values:
            if len(row) != max(1, len(self.index_2)):
                raise LibertyError(f"{self.template}: a row does not fit index_2")
            if not all(math.isfinite(value) for value in row):
                raise LibertyError(f"{self.template}: a value is not finite")

    def at(self, first: float, second: float | None = None) -> float:
        row = self.index_1.index(first)
        column = self.index_2.index(second) if self.index_2 else 0
        return self.values[row][column]

    def scaled(self, factor: float) -> "Table":
        return Table(self.template, self.index_1, self.index_2,
                     tuple(tuple(value * factor for value in row) for row in self.values))


@dataclass
class Timing:
    related: str
    kind: str
    tables: dict[str, Table]
    sense: str = ""
    when: str = ""


@dataclass
class Power:
    related: str
    rise: Table
    fall: Table
    when: str = ""


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    function: str = ""
    clock: bool = False
    max_capacitance: float | None = None
    max_transition: float | None = None
    timings: list[Timing] = field(default_factory=list)
    powers: list[Power] = field(default_factory=list)


@dataclass
class CellView:
    name: str
    area: float
    pins: list[Pin]
    leakage: list[tuple[str, float]] = field(default_factory=list)
    comment: str = ""


@dataclass
class Library:
    name: str
    voltage: float
    temperature: float
    cells: list[CellView]
    comment: str = ""


TEMPLATE_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("constrained_pin_transition", "related_pin_transition"),
    "power": ("input_transition_time", "total_output_net_capacitance"),
    "passive": ("input_transition_time",),
}

HEADER = """\
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : {temperature};
  nom_voltage : {voltage};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions ({name}) {{
    process : 1;
    temperature : {temperature};
    voltage : {voltage};
  }}
  default_operating_conditions : {name};
"""


def number(value: float) -> str:
    if not math.isfinite(value):
        raise LibertyError(f"value {value!r} is not finite")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index(values: tuple[float, ...]) -> str:
    return '"' + ", ".join(number(value) for value in values) + '"'


def templates(library: Library) -> dict[str, tuple[str, tuple[float, ...], tuple[float, ...]]]:
    found = {}
    for cell in library.cells:
        for pin in cell.pins:
            tables = [table for timing in pin.timings for table in timing.tables.values()]
            tables += [table for power in pin.powers for table in (power.rise, power.fall)]
            for table in tables:
                kind = table.template.split("_")[0]
                if kind not in TEMPLATE_VARIABLES:
                    raise LibertyError(f"{cell.name}/{pin.name}: unknown template kind {table.template}")
                entry = (kind, table.index_1, table.index_2)
                if found.setdefault(table.template, entry) != entry:
                    raise LibertyError(f"template {table.template} is used with two different indices")
    return found


def write_table(lines: list[str], name: str, table: Table, indent: str):
    lines.append(f"{indent}{name} ({table.template}) {{")
    lines.append(f"{indent}  index_1 ({index(table.index_1)});")
    if table.index_2:
        lines.append(f"{indent}  index_2 ({index(table.index_2)});")
    rows = [index(row) for row in table.values]
    if not table.index_2:
        rows = [index(tuple(row[0] for row in table.values))]
    lines.append(f"{indent}  values ( \\")
    for position, row in enumerate(rows):
        end = ", \\" if position < len(rows) - 1 else " \\"
        lines.append(f"{indent}    {row}{end}")
    lines.append(f"{indent}  );")
    lines.append(f"{indent}}}")


def text(library: Library) -> str:
    lines = []
    if library.comment:
        lines.append(f"/* {library.comment} */")
    lines.append(f"library ({library.name}) {{")
    lines.extend(HEADER.format(name=library.name, voltage=number(library.voltage),
                               temperature=number(library.temperature)).splitlines())

    for name, (kind, index_1, index_2) in sorted(templates(library).items()):
        group = "power_lut_template" if kind in ("power", "passive") else "lu_table_template"
        variables = TEMPLATE_VARIABLES[kind]
        lines.append(f"  {group} ({name}) {{")
        lines.append(f"    variable_1 : {variables[0]};")
        if index_2:
            lines.append(f"    variable_2 : {variables[1]};")
        lines.append(f"    index_1 ({index(index_1)});")
        if index_2:
            lines.append(f"    index_2 ({index(index_2)});")
        lines.append("  }")

    for cell in library.cells:
        lines.append(f"  cell ({cell.name}) {{")
        if cell.comment:
            lines.append(f"    /* {cell.comment} */")
        lines.append(f"    area : {number(cell.area)};")
        if cell.leakage:
            average = sum(value for _, value in cell.leakage) / len(cell.leakage)
            lines.append(f"    cell_leakage_power : {number(average)};")
            for when, value in cell.leakage:
                lines.append("    leakage_power () {")
                lines.append(f"      value : {number(value)};")
                lines.append(f'      when : "{when}";')
                lines.append("    }")
        for pin in cell.pins:
            write_pin(lines, pin)
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_pin(lines: list[str], pin: Pin):
    lines.append(f"    pin ({pin.name}) {{")
    lines.append(f'      direction : "{pin.direction}";')
    if pin.clock:
        lines.append("      clock : true;")
    if pin.function:
        lines.append(f'      function : "{pin.function}";')
    if pin.capacitance is not None:
        lines.append(f"      capacitance : {number(pin.capacitance)};")
    if pin.max_capacitance is not None:
        lines.append(f"      max_capacitance : {number(pin.max_capacitance)};")
    if pin.max_transition is not None:
        lines.append(f"      max_transition : {number(pin.max_transition)};")
    for timing in pin.timings:
        lines.append("      timing () {")
        lines.append(f'        related_pin : "{timing.related}";')
        if timing.sense:
            lines.append(f"        timing_sense : {timing.sense};")
        lines.append(f"        timing_type : {timing.kind};")
        if timing.when:
            lines.append(f'        when : "{timing.when}";')
        for name, table in timing.tables.items():
            write_table(lines, name, table, "        ")
        lines.append("      }")
    for power in pin.powers:
        lines.append("      internal_power () {")
        lines.append(f'        related_pin : "{power.related}";')
        if power.when:
            lines.append(f'        when : "{power.when}";')
        write_table(lines, "rise_power", power.rise, "        ")
        write_table(lines, "fall_power", power.fall, "        ")
        lines.append("      }")
    lines.append("    }")
