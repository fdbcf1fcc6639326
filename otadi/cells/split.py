"""Splitter split_x1: static CMOS from VDD, Y = A through two inverters and Y_N = !A through one."""
from ..circuit import STATIC, Cell, Device, validate
from ..layout.plan import StaticPlan

# Placeholder sizes until the quiet-sizing runs set them.
DEVICES = (
    Device("MN1", "nmos", "Y_N", "A", "VSS", "VSS", 0.15, 1),
    Device("MP1", "pmos", "Y_N", "A", "VDD", "VDD", 0.15, 1),
    Device("MN2", "nmos", "AN", "A", "VSS", "VSS", 0.15, 1),
    Device("MP2", "pmos", "AN", "A", "VDD", "VDD", 0.15, 1),
    Device("MN3", "nmos", "Y", "AN", "VSS", "VSS", 0.15, 1),
    Device("MP3", "pmos", "Y", "AN", "VDD", "VDD", 0.15, 1),
)


def split() -> Cell:
    return validate(Cell(
        name="split_x1",
        ports=("A", "Y", "Y_N", "VDD", "VSS"),
        inputs=("A",),
        outputs=("Y", "Y_N"),
        power_clocks=(),
        devices=DEVICES,
        functions={"Y": "A", "Y_N": "!A"},
        stages={"A": STATIC, "Y": STATIC, "Y_N": STATIC},
        plan=StaticPlan(sites=0),
        comparison="sg13g2_buf_1 + sg13g2_inv_1",
        about="splitter, a static dual-rail source sized for quiet edges",
    ))
