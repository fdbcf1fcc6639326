"""Dual-rail and-or gate ao21_x1, the T-gate transform of Athas et al., Fig. 5."""
from ..circuit import Cell, Device, validate
from ..layout.plan import TGatePlan, Unit

NFET_FINGER = 0.5
PFET_FINGER = 1.0

# One adamp_x1 T-gate is two fingers. A T-gate or clamp in a series pair has twice that.
UNIT_FINGERS = 2
CLAMP_WIDTH = 0.30


def tgate(name, first, second, gate, gate_n, series):
    fingers = UNIT_FINGERS * series
    return (
        Device(f"MN_{name}", "nmos", second, gate, first, "VSS", NFET_FINGER, fingers),
        Device(f"MP_{name}", "pmos", second, gate_n, first, "VDD", PFET_FINGER, fingers),
    )


def clamp(name, drain, gate, source, series):
    return Device(f"MC_{name}", "nmos", drain, gate, source, "VSS", round(CLAMP_WIDTH * series, 3), 1)


# Y charges through A1 and A2 in series, or B; Y_N through A1_N or A2_N, then B_N.
DEVICES = (
    *tgate("A1", "VA", "NY", "A1", "A1_N", 2),
    *tgate("A2", "NY", "Y", "A2", "A2_N", 2),
    *tgate("B", "VA", "Y", "B", "B_N", 1),
    *tgate("A1N", "VA", "NYN", "A1_N", "A1", 2),
    *tgate("A2N", "VA", "NYN", "A2_N", "A2", 2),
    *tgate("BN", "NYN", "Y_N", "B_N", "B", 2),
    clamp("A1N", "Y", "A1_N", "CY", 2),
    clamp("A2N", "Y", "A2_N", "CY", 2),
    clamp("BN", "CY", "B_N", "VSS", 2),
    clamp("A1", "Y_N", "A1", "CYN", 2),
    clamp("A2", "CYN", "A2", "VSS", 2),
    clamp("B", "Y_N", "B", "VSS", 1),
)

# Each clamp sits on the nFET bar of its gate, so no gate runs up. A2's unit comes first, so that
# the six Metal2 tracks leave the top one at y = 3.22 um free over the whole cell. Every pin then
# has a head there, where a router's Via1 lands and goes on up in Metal2. A1's jumper also takes the
# bottom track and is part of its pin, since A1's head sits 0.48 um from A1_N's over the bar at
# 2.81 um, where the two Via1 cannot both land.
PLAN = TGatePlan(units=(
    Unit("A2", "A2_N", left=("MC_A2", ("MN_A2", "MP_A2")), right=(("MN_A2N", "MP_A2N"), "MC_A2N")),
    Unit("A1", "A1_N", left=("MC_A1", ("MN_A1", "MP_A1")), right=(("MN_A1N", "MP_A1N"), "MC_A1N")),
    Unit("B", "B_N", left=("MC_B", ("MN_B", "MP_B")), right=(("MN_BN", "MP_BN"), "MC_BN")),
), tracks=(
    ("A1@1", 0.56), ("NYN", 0.97), ("Y", 1.38), ("B@2", 1.38), ("CYN", 2.40), ("Y_N", 2.40),
    ("A2@0", 2.81), ("CY", 2.81), ("NY", 3.22),
), heads=True)

INPUTS = ("A1", "A1_N", "A2", "A2_N", "B", "B_N")


def ao21() -> Cell:
    return validate(Cell(
        name="ao21_x1",
        ports=(*INPUTS, "Y", "Y_N", "VA", "VDD", "VSS"),
        inputs=INPUTS,
        outputs=("Y", "Y_N"),
        power_clocks=("VA",),
        devices=DEVICES,
        functions={"Y": "VA & ((A1 & A2) | B)", "Y_N": "VA & !((A1 & A2) | B)"},
        stages={**{pin: "VA" for pin in INPUTS}, "Y": "VA", "Y_N": "VA"},
        pairs=(("A1", "A1_N"), ("A2", "A2_N"), ("B", "B_N")),
        plan=PLAN,
        legal="(A1 ^ A1_N) & (A2 ^ A2_N) & (B ^ B_N)",
        drive=1,
        comparison="2 x sg13g2_a21o_1",
        about="dual-rail and-or, T-gates of one adamp_x1 path, series devices doubled",
    ))
