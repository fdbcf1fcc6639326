"""Per-cell layout plans, kept apart from the circuit they draw."""
from dataclasses import dataclass


@dataclass(frozen=True)
class Unit:
    """One dual-rail input with its two halves on either side of a gate channel.

    The left half lists its device groups from the cell's left edge to the
    channel, the right half from the channel outwards. A group is the name of
    an nFET alone, or an (nFET, pFET) pair that shares its columns, a T-gate.
    Every nFET of the left half has its gate on true and every pFET on
    complement; the right half is the other way round.
    """

    true: str
    complement: str
    left: tuple
    right: tuple


@dataclass(frozen=True)
class TGatePlan:
    """units in order along x; tracks, where given, fixes the Metal2 track of a net or a jumper (PIN@unit);
    heads gives true inputs and outputs a head on the top track too, where it is free."""

    units: tuple[Unit, ...]
    tracks: tuple[tuple[str, float], ...] = ()
    heads: bool = False


@dataclass(frozen=True)
class TapPlan:
    """A row cell with no devices: rails, ties, the centre track and a Via3 array to a Metal4 pad."""

    sites: int
    via3: int
    pad_width: float


@dataclass(frozen=True)
class StaticPlan:
    """A static cell of inverters in diffusion strings.

    options lists (nFET, pFET, flipped) from left to right; a flipped inverter
    has its output on the left. Two neighbours share a supply column where
    their sources face."""

    sites: int
    options: tuple = ()
