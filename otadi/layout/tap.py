"""vatap: rails, ties, the centre track and a Via3 array up to a Metal4 pad."""
from ..circuit import Cell
from ..template import RowTemplate
from .plan import TapPlan
from .row import Canvas, LayoutError

# Kit rules that bound the plan, in um (IHP SG13G2 layout rules, sections Metaln and Vian)
VIA3_WIDTH = 0.19
VIA3_SPACE = 0.22
VIA3_ENCLOSURE = 0.05
METAL4_WIDTH = 0.20
WIDE_METAL4_SPACE = 0.24

# Half the wide-metal spacing on each side and at the top and bottom, so the
# pad keeps Mn.e to any Metal4 of a neighbour that keeps the same margin.
PAD_MARGIN = WIDE_METAL4_SPACE / 2


def array_width(via3: int) -> float:
    return round(via3 * (VIA3_WIDTH + VIA3_SPACE) - VIA3_SPACE, 3)


def pad_for(via3: int) -> float:
    """The narrowest pad that encloses the cuts at its ends."""
    return round(array_width(via3) + 2 * VIA3_ENCLOSURE, 3)


def sites_for(pad_width: float, row: RowTemplate) -> int:
    """The fewest sites whose width holds the pad and its margins."""
    return row.sites_for(round(pad_width + 2 * PAD_MARGIN, 3))


def check(cell: Cell, row: RowTemplate) -> float:
    """Refuses a plan that cannot be drawn; returns the cell's width."""
    plan = cell.plan
    if not isinstance(plan, TapPlan):
        raise LayoutError(f"{cell.name}: no tap plan")
    if cell.devices:
        raise LayoutError(f"{cell.name}: a tap has no devices, the description has {len(cell.devices)}")
    if "VA" not in cell.power_clocks:
        raise LayoutError(f"{cell.name}: a tap needs the power-clock pin VA")
    if plan.sites < 1:
        raise LayoutError(f"{cell.name}: plan has {plan.sites} sites, a tap needs at least one")
    if plan.via3 < 1:
        raise LayoutError(f"{cell.name}: plan has {plan.via3} Via3, a tap needs at least one")
    if plan.pad_width < METAL4_WIDTH:
        raise LayoutError(f"{cell.name}: Metal4 pad of {plan.pad_width} um is below the minimum width {METAL4_WIDTH} um")
    width = row.width(plan.sites)
    if plan.pad_width + 2 * PAD_MARGIN > width + 1e-9:
        raise LayoutError(
            f"{cell.name}: Metal4 pad of {plan.pad_width} um with {PAD_MARGIN} um each side "
            f"is wider than the cell of {plan.sites} sites ({width} um)"
        )
    needed = pad_for(plan.via3)
    if needed > plan.pad_width + 1e-9:
        raise LayoutError(
            f"{cell.name}: {plan.via3} Via3 need a Metal4 pad of {needed} um, the plan's is {plan.pad_width} um"
        )
    return width


def build(cell: Cell, row: RowTemplate):
    width = check(cell, row)
    plan = cell.plan
    canvas = Canvas(cell, width, row)
    centre = round(width / 2, 3)
    half = plan.pad_width / 2

    # Centre track and the Via3 row on it
    canvas.track("VA")
    canvas.via("VA", "Via3", centre, row.track_centre, columns=plan.via3,
               bottom_enclosure="wide", top_enclosure="wide")

    # Metal4 pad, kept off the top and bottom edges as off the sides, so that a
    # vatap in the next row at another x leaves no Metal4 sliver where the two meet.
    canvas.wire("VA", "Metal4", centre - half, PAD_MARGIN, centre + half, row.height - PAD_MARGIN, pin=True)

    canvas.rails()
    return canvas.export()
