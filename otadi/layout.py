"""Cell layout on PDKMaster's circuit layouter, with the row template."""
from dataclasses import dataclass

from .circuit import Cell
from .template import RowTemplate, template

PITCH = 0.51
MARGIN = 0.35

# Vertical plan of an amplifier row, in um.
N_ACTIVE_BOTTOM = 0.79
P_ACTIVE_BOTTOM = 2.06
N_BAR = (0.42, 0.72)
P_BAR = (3.13, 3.43)
GATE_CONTACT_N = 0.57
GATE_CONTACT_P = 3.28
OUTPUT_BAR = (1.45, 1.75)
JUMPER_Y = 2.995
STRAP = 0.21
GATE_PIN_PITCH = 0.48
N_STUB = (0.825, 1.255)
N_CONTACT_TOP = 1.17
CLAMP_STEP = 0.04


class LayoutError(RuntimeError):
    pass


@dataclass
class Fallback:
    cell: str
    step: str
    reason: str


def _tech():
    from c4m.pdk import ihpsg13g2

    return ihpsg13g2


def amplifier_plan(cell: Cell) -> dict:
    """Contact positions of the two halves and the gate channel between them."""
    try:
        fingers = cell.device("MN_Y").fingers
        clamps = cell.device("MC_Y").fingers
    except KeyError as error:
        raise LayoutError(f"{cell.name} has no amplifier layout: {error}") from None
    left_first = MARGIN
    left_last = left_first + PITCH * (clamps + fingers)
    gate_a = left_last + 0.39
    gate_an = gate_a + GATE_PIN_PITCH
    jumper = gate_an + GATE_PIN_PITCH
    right_first = jumper + 0.39
    right_last = right_first + PITCH * (fingers + clamps)
    return {
        "fingers": fingers,
        "clamps": clamps,
        "left": [round(left_first + PITCH * i, 3) for i in range(clamps + fingers + 1)],
        "right": [round(right_first + PITCH * i, 3) for i in range(fingers + clamps + 1)],
        "gate_a": round(gate_a, 3),
        "gate_an": round(gate_an, 3),
        "jumper": round(jumper, 3),
        "width_needed": round(right_last + MARGIN, 3),
    }


def build_amplifier(cell: Cell, row: RowTemplate | None = None):
    """Returns (klayout Layout, top cell, fallbacks)."""
    import klayout.db as kdb
    import pdkmaster.io.klayout as pdkklayout
    from pdkmaster.design.layout import MOSFETInstSpec
    from pdkmaster.technology import geometry as geo

    row = row or template()
    pdk = _tech()
    prims = pdk.tech.primitives
    nmos, pmos = prims["sg13g2_lv_nmos"], prims["sg13g2_lv_pmos"]
    active, poly, cont = prims["Activ"], prims["GatPoly"], prims["Cont"]
    metal1, via1, metal2 = prims["Metal1"], prims["Via1"], prims["Metal2"]
    via2, metal3 = prims["Via2"], prims["Metal3"]
    nwell, psd = prims["NWell"], prims["pSD"]

    # The input pins go onto the Metal2 routing grid, which has the site's pitch,
    # where that costs no extra site. Otherwise the plan is centred.
    plan = amplifier_plan(cell)
    sites = row.sites_for(plan["width_needed"])
    width = row.width(sites)
    shift = round(-plan["gate_a"] % row.site_width, 3) % row.site_width
    if plan["width_needed"] + shift > width + 1e-9:
        shift = round((width - plan["width_needed"]) / 2, 3)
    fingers, clamps = plan["fingers"], plan["clamps"]

    circuit = pdk.cktfab.new_circuit(name=cell.name)
    nets = {name: circuit.new_net(name=name, external=True) for name in cell.ports}

    def transistor(name, prim, width_um, drain, gate, source, bulk):
        inst = circuit.instantiate(prim, name=name, w=width_um, l=0.13)
        nets[source].childports += inst.ports["sourcedrain1"]
        nets[drain].childports += inst.ports["sourcedrain2"]
        nets[gate].childports += inst.ports["gate"]
        nets[bulk].childports += inst.ports["bulk"]
        return inst

    def string(prefix, prim, sequence, bulk):
        """sequence: list of (left net, gate, right net, width)."""
        insts = []
        for index, (left, gate, right, finger) in enumerate(sequence):
            insts.append(transistor(f"{prefix}{index}", prim, finger, right, gate, left, bulk))
        return insts

    # Device strings, left half (T-gate to Y) then right half (T-gate to Y_N)
    mn_y, mp_y = cell.device("MN_Y"), cell.device("MP_Y")
    mc_y = cell.device("MC_Y")
    left_n_nets = []
    for index in range(clamps):
        left_n_nets.append("VSS" if (clamps - index) % 2 == 1 else "Y")
    left_n_nets += ["Y" if j % 2 == 0 else "VA" for j in range(fingers + 1)]
    left_n = []
    for index in range(clamps + fingers):
        gate = "A_N" if index < clamps else "A"
        finger = mc_y.width if index < clamps else mn_y.width
        left_n.append((left_n_nets[index], gate, left_n_nets[index + 1], finger))
    left_p = [
        ("Y" if j % 2 == 0 else "VA", "A_N", "VA" if j % 2 == 0 else "Y", mp_y.width)
        for j in range(fingers)
    ]
    right_n = [
        ("Y_N" if j % 2 == 0 else "VA", "A_N", "VA" if j % 2 == 0 else "Y_N", mn_y.width)
        for j in range(fingers)
    ]
    right_n_nets = ["Y_N" if j % 2 == 0 else "VA" for j in range(fingers + 1)]
    for index in range(clamps):
        right_n_nets.append("VSS" if index % 2 == 0 else "Y_N")
    for index in range(clamps):
        right_n.append((right_n_nets[fingers + index], "A", right_n_nets[fingers + index + 1], mc_y.width))
    right_p = [
        ("Y_N" if j % 2 == 0 else "VA", "A", "VA" if j % 2 == 0 else "Y_N", mp_y.width)
        for j in range(fingers)
    ]

    strings = {
        "left_n": (string("MNL", nmos, left_n, "VSS"), N_ACTIVE_BOTTOM, plan["left"][0]),
        "left_p": (string("MPL", pmos, left_p, "VDD"), P_ACTIVE_BOTTOM, plan["left"][clamps]),
        "right_n": (string("MNR", nmos, right_n, "VSS"), N_ACTIVE_BOTTOM, plan["right"][0]),
        "right_p": (string("MPR", pmos, right_p, "VDD"), P_ACTIVE_BOTTOM, plan["right"][0]),
    }

    boundary = geo.Rect(left=0.0, bottom=0.0, right=width, top=row.height)
    layouter = pdk.layoutfab.new_circuitlayouter(circuit=circuit, boundary=boundary)

    def rect(left, bottom, right, top):
        return geo.Rect(
            left=round(left, 3), bottom=round(bottom, 3), right=round(right, 3), top=round(top, 3)
        )

    def wire(net, layer, left, bottom, right, top, pin=False):
        params = {"pin": layer.pin} if pin else {}
        layouter.add_wire(net=nets[net], wire=layer, shape=rect(left, bottom, right, top), **params)

    def via(net, layer, x, y, **params):
        layouter.add_wire(net=nets[net], wire=layer, origin=geo.Point(x=round(x, 3), y=round(y, 3)), **params)

    # Transistor strings, placed by their first contact
    for key, (insts, bottom, first) in strings.items():
        specs = [MOSFETInstSpec(inst=inst, contact_left=cont, contact_right=cont) for inst in insts]
        string_layout = layouter.transistors_layout(trans_specs=specs)
        # A narrower clamp finger sits centred on the T-gate fingers of its string.
        height = max(inst.params["w"] for inst in insts)
        layouter.place(string_layout, origin=geo.Point(x=round(first + shift, 3), y=round(bottom + height / 2, 3)))

    left = [x + shift for x in plan["left"]]
    right = [x + shift for x in plan["right"]]
    gate_a, gate_an, jumper = plan["gate_a"] + shift, plan["gate_an"] + shift, plan["jumper"] + shift
    n_top = N_ACTIVE_BOTTOM + mn_y.width
    p_top = P_ACTIVE_BOTTOM + mp_y.width
    half = STRAP / 2

    # Source and drain wiring of the left half
    for index, x in enumerate(left):
        net = left_n_nets[index]
        if net == "VSS":
            wire("VSS", metal1, x - 0.08, 0.0, x + 0.08, N_CONTACT_TOP)
        elif net == "Y":
            top = p_top if index >= clamps else OUTPUT_BAR[1]
            wire("Y", metal1, x - half, N_ACTIVE_BOTTOM, x + half, top, pin=(index == clamps))
        else:
            wire("VA", metal1, x - half, N_STUB[0], x + half, N_STUB[1])
            wire("VA", metal1, x - half, P_ACTIVE_BOTTOM, x + half, p_top)
    first_y = min(x for i, x in enumerate(left) if left_n_nets[i] == "Y")
    wire("Y", metal1, first_y - half, OUTPUT_BAR[0], left[-1] + half, OUTPUT_BAR[1])

    # Source and drain wiring of the right half
    for index, x in enumerate(right):
        net = right_n_nets[index]
        if net == "VSS":
            wire("VSS", metal1, x - 0.08, 0.0, x + 0.08, N_CONTACT_TOP)
        elif net == "Y_N":
            top = p_top if index <= fingers else OUTPUT_BAR[1]
            wire("Y_N", metal1, x - half, N_ACTIVE_BOTTOM, x + half, top, pin=(index == fingers))
        else:
            wire("VA", metal1, x - half, N_STUB[0], x + half, N_STUB[1])
            wire("VA", metal1, x - half, P_ACTIVE_BOTTOM, x + half, p_top)
    last_y_n = max(x for i, x in enumerate(right) if right_n_nets[i] == "Y_N")
    wire("Y_N", metal1, right[0] - half, OUTPUT_BAR[0], last_y_n + half, OUTPUT_BAR[1])

    # Power-clock: Metal2 straps and the Metal3 centre track
    track_bottom, track_top = row.track
    n_via = (N_ACTIVE_BOTTOM + n_top) / 2
    p_via = P_ACTIVE_BOTTOM + 0.35
    for x in [x for i, x in enumerate(left) if left_n_nets[i] == "VA"] + [
        x for i, x in enumerate(right) if right_n_nets[i] == "VA"
    ]:
        via("VA", via1, x, n_via, bottom_enclosure="tall", top_enclosure="tall")
        via("VA", via1, x, p_via, bottom_enclosure="tall", top_enclosure="tall")
        wire("VA", metal2, x - 0.1, n_via - 0.145, x + 0.1, p_via + 0.145)
        via("VA", via2, x, row.track_centre, bottom_enclosure="tall", top_enclosure="wide")
    wire("VA", metal3, 0.0, track_bottom, width, track_top, pin=True)

    # Gate bars
    gate_edge = 0.065
    left_clamp_gate = left[0] + PITCH / 2
    left_first_gate = left[clamps] + PITCH / 2
    left_last_gate = left[-1] - PITCH / 2
    right_first_gate = right[0] + PITCH / 2
    right_last_gate = right[fingers] - PITCH / 2
    right_last_clamp = right[-1] - PITCH / 2
    wire("A", poly, left_first_gate - gate_edge, N_BAR[0], gate_a + 0.15, N_BAR[1])
    wire("A_N", poly, gate_an - 0.15, N_BAR[0], right_last_gate + gate_edge, N_BAR[1])
    wire("A_N", poly, left_clamp_gate - gate_edge, P_BAR[0], gate_an + 0.15, P_BAR[1])
    wire("A", poly, jumper - 0.15, P_BAR[0], right_last_clamp + gate_edge, P_BAR[1])

    # Clamp gates run up to the top bars, the inner ones stepped clear of the pFET diffusion
    for index in range(clamps):
        x = left[index] + PITCH / 2
        step = CLAMP_STEP if index == clamps - 1 else 0.0
        wire("A_N", poly, x - gate_edge, n_top, x + gate_edge, n_top + 0.3)
        wire("A_N", poly, x - step - gate_edge, n_top + 0.18, x - step + gate_edge, P_BAR[1])
        x = right[fingers + index] + PITCH / 2
        step = CLAMP_STEP if index == 0 else 0.0
        wire("A", poly, x - gate_edge, n_top, x + gate_edge, n_top + 0.3)
        wire("A", poly, x + step - gate_edge, n_top + 0.18, x + step + gate_edge, P_BAR[1])

    # Gate contacts, input pins and the jumper from the right A bar
    via("A", cont, gate_a, GATE_CONTACT_N, bottom=poly, top_enclosure="wide")
    via("A_N", cont, gate_an, GATE_CONTACT_N, bottom=poly, top_enclosure="wide")
    via("A_N", cont, gate_an, GATE_CONTACT_P, bottom=poly, top_enclosure="wide")
    via("A", cont, jumper, GATE_CONTACT_P, bottom=poly, top_enclosure="wide")
    wire("A", metal1, gate_a - half, GATE_CONTACT_N - 0.08, gate_a + half, JUMPER_Y + 0.145, pin=True)
    wire("A_N", metal1, gate_an - half, GATE_CONTACT_N - 0.08, gate_an + half, GATE_CONTACT_P + 0.08, pin=True)
    wire("A", metal1, jumper - half, JUMPER_Y - 0.145, jumper + half, GATE_CONTACT_P + 0.08)
    via("A", via1, gate_a, JUMPER_Y, bottom_enclosure="tall", top_enclosure="wide")
    via("A", via1, jumper, JUMPER_Y, bottom_enclosure="tall", top_enclosure="wide")
    wire("A", metal2, gate_a - 0.145, JUMPER_Y - 0.1, jumper + 0.145, JUMPER_Y + 0.1)

    # Rails, ties, well and implants
    wire("VSS", metal1, 0.0, row.vss_rail[0], width, row.vss_rail[1], pin=True)
    wire("VDD", metal1, 0.0, row.vdd_rail[0], width, row.vdd_rail[1], pin=True)
    wire("VSS", active, 0.0, row.substrate_tie[0], width, row.substrate_tie[1])
    wire("VDD", active, 0.0, row.nwell_tie[0], width, row.nwell_tie[1])
    layouter.add_portless(prim=psd, shape=rect(-0.07, row.substrate_tie_psd[0], width + 0.07, row.substrate_tie_psd[1]))
    layouter.add_portless(prim=psd, shape=rect(-0.07, row.pfet_psd[0], width + 0.07, row.pfet_psd[1]))
    wire("VDD", nwell, -row.nwell_overhang, row.nwell[0], width + row.nwell_overhang, row.nwell[1])
    ties = int((width - row.tie_contact_first) / row.tie_contact_pitch + 1e-9)
    for index in range(ties):
        x = row.tie_contact_first + 0.08 + index * row.tie_contact_pitch
        if x + 0.08 > width - 0.07:
            break
        via("VSS", cont, x, 0.0, bottom=active, bottom_implant=psd, bottom_implant_enclosure=0.03)
        via("VDD", cont, x, sum(row.nwell_tie) / 2, bottom=active, bottom_well=nwell, well_net=nets["VDD"], bottom_well_enclosure=0.24)

    # Export to klayout.db
    fallbacks: list[Fallback] = []
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    pdkklayout.export2db(
        layouter.layout,
        pya_layout=layout,
        pya_cell=top,
        gds_layers=pdk.gds_layers,
        textgds_layers=pdk.textgds_layers,
        add_pin_label=True,
        merge=True,
    )

    # export2db writes no boundary, so klayout.db adds prBoundary on the kit's 189/4.
    boundary_layer = layout.layer(189, 4)
    top.shapes(boundary_layer).insert(kdb.DBox(0, 0, width, row.height))
    fallbacks.append(Fallback(cell.name, "boundary", "pdkmaster-io-klayout export2db writes no prBoundary shape"))
    return layout, top, fallbacks
