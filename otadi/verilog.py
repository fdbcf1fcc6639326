"""Verilog behavioural models."""
import re

from . import liberty
from .circuit import Cell

# Entries of the typ tables that the specify blocks carry: the rated minimum VA
# transition, the data transition of the searches, and the rated load.
VA_TRANSITION = 10.0
DATA_TRANSITION = 0.5
CONSTRAINED_TRANSITION = 10.0


def _expression(text: str) -> str:
    return re.sub(r"!", "~", text)


def entry(table: liberty.Table, first: float, load: float | None) -> float:
    if first not in table.index_1:
        raise liberty.LibertyError(f"{table.template}: no index_1 entry {first:g}")
    if load is None:
        return table.at(first, table.index_2[0] if table.index_2 else None)
    if load not in table.index_2:
        raise liberty.LibertyError(f"{table.template}: no index_2 entry {load:g}")
    return table.at(first, load)


def rated(group: liberty.Group, pin: str) -> float:
    """The rated load: the second largest load index, half of max_capacitance."""
    return group.child("pin", pin).number("max_capacitance") / 2


def specify(cell: Cell, group: liberty.Group) -> list[str]:
    lines = ["", "  specify"]
    for output in cell.outputs:
        for timing in group.child("pin", output).children("timing"):
            related = timing.attributes["related_pin"].strip('"')
            rise = timing.child("cell_rise").table()
            fall = timing.child("cell_fall").table()
            if related in cell.power_clocks:
                first, load = VA_TRANSITION, rated(group, output)
            elif cell.pairs:
                first, load = DATA_TRANSITION, rated(group, output)
            else:
                # a static cell: the middle entry of its tables
                first, load = rise.index_1[len(rise.index_1) // 2], rise.index_2[len(rise.index_2) // 2]
            lines.append(f"    ({related} => {output}) = ({liberty.number(entry(rise, first, load))}, "
                         f"{liberty.number(entry(fall, first, load))});")
    clock = cell.power_clocks[0] if cell.power_clocks else None
    for pin in cell.inputs:
        for timing in group.child("pin", pin).children("timing"):
            kind = timing.attributes["timing_type"]
            value = max(entry(timing.child(name).table(), CONSTRAINED_TRANSITION, None)
                        for name in ("rise_constraint", "fall_constraint"))
            if kind == "setup_rising":
                lines.append(f"    $setup({pin}, posedge {clock}, {liberty.number(value)});")
            elif kind == "hold_falling":
                lines.append(f"    $hold(negedge {clock}, {pin}, {liberty.number(value)});")
            else:
                raise liberty.LibertyError(f"{cell.name}/{pin}: no Verilog check for {kind}")
    lines.append("  endspecify")
    return lines


def module(cell: Cell, timing: liberty.Group | None = None) -> str:
    inputs = [*cell.inputs, *cell.power_clocks]
    pins = ", ".join([*inputs, *cell.outputs])
    lines = [f"// {cell.name}: {cell.about}", f"module {cell.name} ({pins});"]
    if inputs:
        lines.append(f"  input {', '.join(inputs)};")
    if cell.outputs:
        lines.append(f"  output {', '.join(cell.outputs)};")

    if cell.pairs:
        clock = cell.power_clocks[0]
        equal = " | ".join(f"~({true} ^ {complement})" for true, complement in cell.pairs)
        lines += [
            "",
            "  // Equal rails while the power-clock is high drive both outputs (see doc/power_clock.rst).",
            f"  wire illegal = {clock} & ({equal});",
        ]
        for output in cell.outputs:
            lines.append(f"  assign {output} = illegal ? 1'bx : ({_expression(cell.functions[output])});")
    else:
        for output in cell.outputs:
            lines.append(f"  assign {output} = {_expression(cell.functions[output])};")
    if timing is not None and cell.outputs:
        lines += specify(cell, timing)
    lines += ["endmodule", ""]
    return "\n".join(lines)


def library(cells: list[Cell], typical: liberty.Group | None = None) -> str:
    """typical: the typ Liberty, whose tables give the specify blocks of the cells it holds."""
    header = [
        "// otadi behavioural models. Written by otadi.verilog from the circuit descriptions",
        "// and, for delays, setup and hold, from the typ Liberty.",
        "`timescale 1ns/1ps",
        "",
    ]
    named = {group.name: group for group in typical.children("cell")} if typical is not None else {}
    return "\n".join(header) + "\n".join(module(cell, named.get(cell.name)) for cell in cells)
