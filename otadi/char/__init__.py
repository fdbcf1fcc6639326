"""Characterisation of the extracted cells into Liberty."""

from dataclasses import dataclass

from ..cells import CORE


class CharError(Exception):
    """One line naming the cell, the corner and the figure."""


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    vdd: float
    temperature: float
    library: str


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25, "otadi_typ_1p20V_25C"),
    "slow": Corner("slow", "mos_ss", 1.08, 125, "otadi_slow_1p08V_125C"),
}

CELLS = CORE

# Ramps are stated by their 20 to 80% transition and are straight, so the full
# ramp is 1 / 0.6 of the transition.
LOW, MIDDLE, HIGH = 0.2, 0.5, 0.8
FULL_PER_TRANSITION = 1 / (HIGH - LOW)

# Grids in ns and pF
VA_TRANSITIONS = (10.0, 25.0, 50.0, 100.0, 200.0)
LOAD_SHARES = (0.25, 0.5, 1.0, 2.0)
SMALLEST_LOAD = 0.001
DATA_TRANSITIONS = (0.02, 0.5, 5.0, 50.0, 200.0)
STATIC_TRANSITIONS = (0.0186, 0.174, 0.6408, 1.263, 2.5074)
STATIC_LOADS = (0.001, 0.01, 0.02, 0.04, 0.08)
CONSTRAINED_TRANSITIONS = (1.0, 10.0, 50.0, 100.0, 200.0)
SEARCHED_DATA = 10.0
SLOPE_DATA = 200.0
# Data and VA transitions at which full searches check the one-slope model (finding C3),
# and one below the searched data transition, where the model is held flat (review F1)
CHECK_POINTS = ((100.0, 10.0), (100.0, 100.0), (1.0, 10.0))
ENERGY_RISE = 0.10


def full_ramp(transition: float) -> float:
    return transition * FULL_PER_TRANSITION


def loads(rated_pf: float) -> tuple[float, ...]:
    return (SMALLEST_LOAD,) + tuple(round(rated_pf * share, 6) for share in LOAD_SHARES)
