"""Cell registry and cell sets."""
from . import adamp as amplifier

CELLS = {
    "adamp_x1": lambda: amplifier.adamp(1),
    "adamp_x4": lambda: amplifier.adamp(4),
}

SETS = {
    "core": ("adamp_x1", "adamp_x4"),
    "all": ("adamp_x1", "adamp_x4"),
}


class UnknownCell(ValueError):
    pass


def cell(name: str):
    try:
        return CELLS[name]()
    except KeyError:
        raise UnknownCell(f"unknown cell '{name}'") from None


def resolve(names: list[str]) -> tuple[str, ...]:
    chosen: list[str] = []
    for name in names:
        members = SETS.get(name, (name,))
        for member in members:
            if member not in CELLS:
                raise UnknownCell(f"unknown cell or set '{name}'")
            if member not in chosen:
                chosen.append(member)
    return tuple(chosen)
