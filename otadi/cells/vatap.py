"""vatap: the row cell under a power-clock strap, with no devices."""
import math

from ..circuit import Cell, validate
from ..layout import tap
from ..layout.plan import TapPlan
from ..template import template

# Strip budget of the row template, RMS with ramps back to back at fast 1.65 V.
# A vatap feeds the strip pieces on both its sides.
PIECES = 2
PIECE_MA = 1.0
VIA3_MA = 0.4

# Width of the power-clock strap, and so of the Metal4 pad
STRAP_WIDTH = 2.0


def plan(pieces: int = PIECES, piece_ma: float = PIECE_MA, strap_width: float = STRAP_WIDTH) -> TapPlan:
    via3 = math.ceil(round(pieces * piece_ma / VIA3_MA, 6))
    return TapPlan(sites=tap.sites_for(strap_width, template()), via3=via3, pad_width=strap_width)


PLAN = plan()


def vatap(layout: TapPlan = PLAN) -> Cell:
    return validate(Cell(
        name="vatap",
        ports=("VA", "VDD", "VSS"),
        inputs=(),
        outputs=(),
        power_clocks=("VA",),
        devices=(),
        functions={},
        plan=layout,
        about="power-clock tap, Metal3 centre track to a Metal4 strap through a Via3 array",
    ))
