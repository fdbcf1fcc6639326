"""Cell layout: the row furniture is shared, and each cell's plan picks its builder."""
from ..circuit import Cell
from ..template import RowTemplate, template
from .plan import StaticPlan, TapPlan, TGatePlan
from .row import Fallback, LayoutError


def build(cell: Cell, row: RowTemplate | None = None):
    """Returns (klayout Layout, top cell, fallbacks)."""
    row = row or template()
    if isinstance(cell.plan, TGatePlan):
        from . import tgate

        return tgate.build(cell, row)
    if isinstance(cell.plan, TapPlan):
        from . import tap

        return tap.build(cell, row)
    if isinstance(cell.plan, StaticPlan):
        from . import static

        return static.build(cell, row)
    raise LayoutError(f"{cell.name}: no layout plan")


__all__ = ["Fallback", "LayoutError", "build"]
