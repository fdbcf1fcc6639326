"""Adiabatic amplifier adamp_xN (Athas et al., section II)."""
from ..circuit import Cell, Device, validate
from ..layout.plan import TGatePlan, Unit

# The tallest fingers the row holds, chosen by energy per bit with split_x1 (python -m otadi.study.fingers)
NFET_FINGER = 0.96
PFET_FINGER = 1.24

# Clamp fingers and finger width per drive, from the sizing benches (doc/sizing.rst).
CLAMPS = {
    1: (1, 0.30),
    2: (1, 0.50),
    4: (2, 0.50),
    8: (4, 0.50),
}

RATED_LOAD_PF = {1: 0.5, 2: 1.0, 4: 2.0, 8: 4.0}
COMPARISON = {1: "sg13g2_buf_2", 2: "sg13g2_buf_4", 4: "sg13g2_buf_8", 8: "sg13g2_buf_16"}

# Each clamp sits at the outer end of its half and runs its gate up to the pFET bar.
PLAN = TGatePlan(units=(Unit("A", "A_N", left=("MC_Y", ("MN_Y", "MP_Y")), right=(("MN_YN", "MP_YN"), "MC_YN")),))


def adamp(drive: int, nfet_finger: float | None = None, pfet_finger: float | None = None,
          fingers: int | None = None) -> Cell:
    """The family member of this drive; the finger study draws it with other fingers under the same name."""
    nfet_finger = NFET_FINGER if nfet_finger is None else nfet_finger
    pfet_finger = PFET_FINGER if pfet_finger is None else pfet_finger
    fingers = 2 * drive if fingers is None else fingers
    clamp_fingers, clamp_width = CLAMPS[drive]
    devices = (
        Device("MN_Y", "nmos", "Y", "A", "VA", "VSS", nfet_finger, fingers),
        Device("MP_Y", "pmos", "Y", "A_N", "VA", "VDD", pfet_finger, fingers),
        Device("MN_YN", "nmos", "Y_N", "A_N", "VA", "VSS", nfet_finger, fingers),
        Device("MP_YN", "pmos", "Y_N", "A", "VA", "VDD", pfet_finger, fingers),
        Device("MC_Y", "nmos", "Y", "A_N", "VSS", "VSS", clamp_width, clamp_fingers),
        Device("MC_YN", "nmos", "Y_N", "A", "VSS", "VSS", clamp_width, clamp_fingers),
    )
    return validate(Cell(
        name=f"adamp_x{drive}",
        ports=("A", "A_N", "Y", "Y_N", "VA", "VDD", "VSS"),
        inputs=("A", "A_N"),
        outputs=("Y", "Y_N"),
        power_clocks=("VA",),
        devices=devices,
        functions={"Y": "VA & A", "Y_N": "VA & A_N"},
        stages={"A": "VA", "A_N": "VA", "Y": "VA", "Y_N": "VA"},
        pairs=(("A", "A_N"),),
        plan=PLAN,
        legal="A ^ A_N",
        drive=drive,
        rated_load_pf=RATED_LOAD_PF[drive],
        comparison=COMPARISON[drive],
        about=f"adiabatic amplifier, T-gates {round(nfet_finger * fingers, 3):g} um / {round(pfet_finger * fingers, 3):g} um",
    ))
