"""SPICE schematic writer, from the circuit description only."""
from .circuit import Cell


def spice(cell: Cell) -> str:
    lines = [
        f"* {cell.name}: {cell.about}",
        "* Written by otadi.schematic from the circuit description in otadi/cells.",
        f".subckt {cell.name} {' '.join(cell.ports)}",
    ]
    for device in cell.devices:
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
            f"{device.model} w={device.width:g}u l={device.length:g}u ng=1 m={device.fingers}"
        )
    lines += [".ends", ""]
    return "\n".join(lines)
