"""Splitter split_x1: static CMOS from VDD, Y = A through two inverters and Y_N = !A through one."""
from ..circuit import STATIC, Cell, Device, validate
from ..layout.plan import StaticPlan

# Width and length of each stage from the quiet sizing (python -m otadi.study.quiet).
STAGES = {
    "1": (0.15, 0.25),
    "2": (0.15, 0.25),
    "3": (0.15, 0.20),
}


def _inverter(stage: str, gate: str, output: str) -> tuple[Device, Device]:
    width, length = STAGES[stage]
    return (
        Device(f"MN{stage}", "nmos", output, gate, "VSS", "VSS", width, 1, length),
        Device(f"MP{stage}", "pmos", output, gate, "VDD", "VDD", width, 1, length),
    )


DEVICES = (*_inverter("1", "A", "Y_N"), *_inverter("2", "A", "AN"), *_inverter("3", "AN", "Y"))

# Inverters from left to right as (nFET, pFET, flipped), a flipped one with its
# output on the left: the two on A share their supply column, and the third
# follows with its own.
PLAN = StaticPlan(sites=7, options=(("MN1", "MP1", True), ("MN2", "MP2", False), ("MN3", "MP3", False)))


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
        plan=PLAN,
        comparison="sg13g2_buf_1 + sg13g2_inv_1",
        about="splitter, a static dual-rail source sized for quiet edges",
    ))
