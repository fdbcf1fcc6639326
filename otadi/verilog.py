"""Verilog behavioural models."""
from .circuit import Cell


def module(cell: Cell) -> str:
    inputs = [*cell.inputs, *cell.power_clocks]
    pins = ", ".join([*inputs, *cell.outputs])
    clock = cell.power_clocks[0]
    true, complement = cell.inputs
    lines = [
        f"// {cell.name}: {cell.about}",
        f"module {cell.name} ({pins});",
        f"  input {', '.join(inputs)};",
        f"  output {', '.join(cell.outputs)};",
        "",
        "  // Equal rails while the power-clock is high drive both outputs (see doc/power_clock.rst).",
        f"  wire illegal = {clock} & ~({true} ^ {complement});",
    ]
    for output in cell.outputs:
        lines.append(f"  assign {output} = illegal ? 1'bx : ({cell.functions[output]});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def library(cells: list[Cell]) -> str:
    header = [
        "// otadi behavioural models. Written by otadi.verilog from the circuit descriptions.",
        "`timescale 1ns/1ps",
        "",
    ]
    return "\n".join(header) + "\n".join(module(cell) for cell in cells)
