"""Verilog behavioural models."""
import re

from .circuit import Cell


def _expression(text: str) -> str:
    return re.sub(r"!", "~", text)


def module(cell: Cell) -> str:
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
    lines += ["endmodule", ""]
    return "\n".join(lines)


def library(cells: list[Cell]) -> str:
    header = [
        "// otadi behavioural models. Written by otadi.verilog from the circuit descriptions.",
        "`timescale 1ns/1ps",
        "",
    ]
    return "\n".join(header) + "\n".join(module(cell) for cell in cells)
