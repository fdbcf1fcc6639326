"""vatap: the row cell under a power-clock strap, with no devices."""
from .. import network
from ..circuit import Cell, validate
from ..layout import tap
from ..layout.plan import TapPlan
from ..layout.row import LayoutError
from ..template import template

# Strip budget of the row template, RMS with ramps back to back at fast 1.65 V.
# A vatap feeds the strip pieces on both its sides.
PIECE_A = 1e-3
VIA3_A = 0.4e-3

# Width of the power-clock strap
STRAP_WIDTH = 2.0


def array() -> network.Array:
    row = template()
    return network.Array(pitch=round(tap.VIA3_WIDTH + tap.VIA3_SPACE, 3), track_width=row.track_width,
                         pad_height=round(row.height - 2 * tap.PAD_MARGIN, 3))


def plan(piece_a: float = PIECE_A, strap_width: float = STRAP_WIDTH, values: network.Kit | None = None) -> TapPlan:
    """The fewest cuts whose worst cut stays within VIA3_A with piece_a from each side, by the kit's LEF values."""
    try:
        via3 = network.fewest_cuts(piece_a, piece_a, VIA3_A, values or network.kit(), array())
    except network.NetworkError as error:
        raise LayoutError(f"vatap: {error}") from None
    pad_width = max(strap_width, tap.pad_for(via3))
    sites = tap.sites_for(pad_width, template())
    return TapPlan(sites=sites, via3=via3, pad_width=pad_width)


def vatap(layout: TapPlan | None = None) -> Cell:
    return validate(Cell(
        name="vatap",
        ports=("VA", "VDD", "VSS"),
        inputs=(),
        outputs=(),
        power_clocks=("VA",),
        devices=(),
        functions={},
        plan=layout or plan(),
        about="power-clock tap, Metal3 centre track to a Metal4 strap through a Via3 array",
    ))
