"""Cell registry and cell sets."""
from ..circuit import DescriptionError
from . import adamp as amplifier
from .ao21 import ao21
from .split import split
from .vatap import vatap

CELLS = {
    "adamp_x1": lambda: amplifier.adamp(1),
    "adamp_x2": lambda: amplifier.adamp(2),
    "adamp_x4": lambda: amplifier.adamp(4),
    "adamp_x8": lambda: amplifier.adamp(8),
    "split_x1": split,
    "vatap": vatap,
    "ao21_x1": ao21,
}

CORE = ("adamp_x1", "adamp_x2", "adamp_x4", "adamp_x8", "split_x1", "vatap", "ao21_x1")
PLANNED = ("adamp2_x8", "and2_x1", "fill", "tie")
SETS = {
    "core": CORE,
    "all": CORE,
}


class UnknownCell(ValueError):
    pass


def cell(name: str):
    if name in PLANNED:
        raise UnknownCell(f"cell '{name}' is in the plan but not drawn yet")
    try:
        make = CELLS[name]
    except KeyError:
        raise UnknownCell(f"unknown cell '{name}'") from None
    return make()


def resolve(names: list[str]) -> tuple[str, ...]:
    chosen: list[str] = []
    for name in names:
        members = SETS.get(name, (name,))
        for member in members:
            if member in PLANNED:
                raise UnknownCell(f"cell '{member}' is in the plan but not drawn yet")
            if member not in CELLS:
                raise UnknownCell(f"unknown cell or set '{name}'")
            if member not in chosen:
                chosen.append(member)
    return tuple(chosen)


__all__ = ["CELLS", "SETS", "CORE", "PLANNED", "DescriptionError", "UnknownCell", "cell", "resolve"]
