import dataclasses
import json
import math
import random
import re
import tomllib

import pytest

from otadi import cells, ngspice
from otadi.study import strip
from otadi.study.strip import StripError
from conftest import stub

NS = 1e-9


def netlist(name, ports=None):
    ports = ports or cells.cell(name).ports
    return f"* {name}, a stand-in\n.subckt {name} {' '.join(ports)}\n.ends {name}\n"


@pytest.fixture
def folder(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for name in ("adamp_x1", "adamp_x2", "adamp_x4", "adamp_x8", "ao21_x1"):
        (extracted / f"{name}.spice").write_text(netlist(name))
    return extracted


def filled(run):
    return ngspice.render(run.deck.read_text(), run.values)


# period rule

@pytest.mark.parametrize("waveform, full", [("linear", 16.667), ("sine", 24.410)])
def test_full_ramp_of_a_10ns_transition(waveform, full):
    assert strip.full_ramp(10 * NS, waveform) == pytest.approx(full * NS, abs=0.001 * NS)


@pytest.mark.parametrize("waveform", ["linear", "sine"])
def test_shortest_period_va_alone_and_with_vp(waveform):
    full = strip.full_ramp(10 * NS, waveform)
    assert strip.shortest_period(10 * NS, waveform, 5 * NS, 1) == pytest.approx(2 * full + 5 * NS)
    assert strip.shortest_period(10 * NS, waveform, 5 * NS, 2) == pytest.approx(4 * full + 5 * NS)


def test_shortest_period_at_the_rated_ends():
    assert strip.shortest_period(10e-9, "linear", 1e-12, 1) == pytest.approx(2 * 10e-9 / 0.6 + 1e-12)
    assert strip.shortest_period(200e-9, "sine", 1e-12, 2) == pytest.approx(4 * 488.2e-9, rel=1e-3)


@pytest.mark.parametrize("transition", [9.99e-9, 200.01e-9])
def test_shortest_period_transition_past_the_rating_fails(transition):
    with pytest.raises(StripError, match="outside the rated 10 to 200 ns"):
        strip.shortest_period(transition, "linear", 5 * NS, 1)


def test_shortest_period_of_a_10ns_full_sine_ramp_fails():
    transition = strip.transition_of(10 * NS, "sine")
    assert transition == pytest.approx(4.1 * NS, abs=0.01 * NS)
    with pytest.raises(StripError, match="outside the rated"):
        strip.shortest_period(transition, "sine", 5 * NS, 1)


@pytest.mark.parametrize("window", [0.0, -1e-12])
def test_shortest_period_without_a_low_window_fails(window):
    with pytest.raises(StripError, match="no time for data"):
        strip.shortest_period(10 * NS, "sine", window, 2)


@pytest.mark.parametrize("phases", [0, 3, True, "2", 1.5])
def test_shortest_period_other_phase_counts_fail(phases):
    with pytest.raises(StripError, match="phases"):
        strip.shortest_period(10 * NS, "sine", 5 * NS, phases)


@pytest.mark.parametrize("transition, window", [("10n", 5 * NS), (None, 5 * NS), (math.nan, 5 * NS),
                                                (10 * NS, math.inf), (10 * NS, True)])
def test_shortest_period_garbled_input_fails(transition, window):
    with pytest.raises(StripError, match="not a finite number"):
        strip.shortest_period(transition, "linear", window, 1)


def test_shortest_period_unknown_waveform_fails():
    with pytest.raises(StripError, match="neither linear nor sine"):
        strip.shortest_period(10 * NS, "square", 5 * NS, 1)


def test_generated_ramps_keep_the_transition_at_10ns():
    assert strip.generated_ramp(10 * NS, "linear") == pytest.approx(16.67 * NS)
    assert strip.generated_ramp(10 * NS, "sine") == pytest.approx(24.42 * NS)
    for waveform in strip.WAVEFORMS:
        assert strip.transition_of(strip.generated_ramp(10 * NS, waveform), waveform) >= 10 * NS
    assert strip.transition_of(24.4 * NS, "sine") < 10 * NS


# strip rule

def test_drivers_per_piece_at_the_limit():
    assert strip.drivers_per_piece(0.2e-3) == 5
    assert strip.drivers_per_piece(0.2001e-3) == 4
    assert strip.drivers_per_piece(1e-3) == 1
    assert strip.drivers_per_piece(1.0001e-3) == 0


@pytest.mark.parametrize("rms", [0.0, -1e-4, math.nan])
def test_drivers_per_piece_without_current_fails(rms):
    with pytest.raises(StripError):
        strip.drivers_per_piece(rms)


# row network

X4 = 0.1975e-3
X4_WIDTH = 12.96
REVIEW = {"sheet": 0.088, "vatap_ohm": 4.0}


def spread(start, stop, count, rms=X4):
    pitch = (stop - start) / count
    return [(start + pitch * (index + 0.5), rms) for index in range(count)]


def test_review_row_of_ten_per_stretch_fails():
    row = strip.solve(spread(0, 132, 10) + spread(132, 264, 10), [0, 132, 264], **REVIEW)
    worst = row.worst()
    assert abs(worst.current) == pytest.approx(1.0996e-3, abs=1e-7)
    assert abs(worst.current) > strip.PIECE_LIMIT
    assert worst.left == 0 or worst.right == 264

    # Hand: I_A = s + Rv (2T - 3s) / (r L + 3 Rv), s the share of equal potentials
    share, total, strip_ohm = 10 * X4 / 2, 10 * X4, 0.088 / 0.5 * 132
    hand = share + 4.0 * (2 * total - 3 * share) / (strip_ohm + 3 * 4.0)
    assert row.taps[0] == pytest.approx(hand, rel=1e-9)
    assert row.pieces[0].current == pytest.approx(hand, rel=1e-9)


def test_review_row_of_eight_per_end_stretch_passes():
    row = strip.solve(spread(0, 106, 8) + spread(106, 212, 8), [0, 106, 212], **REVIEW)
    assert abs(row.worst().current) == pytest.approx(0.8931e-3, abs=1e-7)
    assert abs(row.worst().current) <= strip.PIECE_LIMIT


def test_ten_packed_against_one_vatap_of_300um_fails():
    drivers = [(X4_WIDTH * (index + 0.5), X4) for index in range(10)]
    row = strip.solve(drivers, [0, 300], **REVIEW)
    assert row.pieces[0].current == pytest.approx(1.4746e-3, abs=1e-7)
    assert row.worst() == row.pieces[0] and abs(row.worst().current) > strip.PIECE_LIMIT


def test_share_is_exact_only_with_ideal_vataps():
    drivers = [(10.0, 0.2e-3)] * 3 + [(60.0, 0.2e-3)] * 3
    share = 3 * 0.9 * 0.2e-3 + 3 * 0.4 * 0.2e-3
    ideal = strip.solve(drivers, [0, 100], sheet=0.088, vatap_ohm=0.0)
    assert ideal.pieces[0].current == pytest.approx(share, rel=1e-12)
    assert ideal.taps[0] == pytest.approx(share, rel=1e-12)
    real = strip.solve(drivers, [0, 100], **REVIEW)
    assert real.pieces[0].current < share


def test_piece_beyond_the_last_vatap_carries_every_driver_beyond_it():
    drivers = [(100.0 + 13.0 * index, X4) for index in range(1, 6)]
    row = strip.solve(drivers, [0, 100], **REVIEW)
    outward = [piece for piece in row.pieces if piece.left == 100.0][0]
    assert outward.current == pytest.approx(5 * X4, rel=1e-12)
    assert sum(row.taps) == pytest.approx(5 * X4, rel=1e-12)


@pytest.mark.parametrize("count, within", [(5, True), (6, False)])
def test_five_adamp_x4_beyond_the_last_vatap_and_not_six(count, within):
    drivers = [(100.0 + 13.0 * index, X4) for index in range(1, count + 1)]
    row = strip.solve(drivers, [0, 100], **REVIEW)
    outward = [piece for piece in row.pieces if piece.left == 100.0][0]
    assert (outward.current <= strip.PIECE_LIMIT) == within


@pytest.mark.parametrize("near, far", [(0.5e-3, 0.3e-3), (0.3e-3, 0.5e-3)])
def test_worst_piece_of_unequal_drivers_in_either_order(near, far):
    row = strip.solve([(10.0, near), (90.0, far)], [0, 100], **REVIEW)
    worst = row.worst()
    assert abs(worst.current) == max(abs(piece.current) for piece in row.pieces)
    assert (worst.left == 0) == (near > far)
    assert sum(row.taps) == pytest.approx(near + far, rel=1e-12)


@pytest.mark.parametrize("drivers, vataps, changes", [
    ([(10.0, X4)], [], {}),
    ([(10.0, X4)], [0, 0], {}),
    ([(math.nan, X4)], [0, 100], {}),
    ([(10.0, -X4)], [0, 100], {}),
    ([(10.0, 0.0)], [0, 100], {}),
    ([("10", X4)], [0, 100], {}),
    ([(10.0,)], [0, 100], {}),
    ([(10.0, X4)], [0, "x"], {}),
    ([(10.0, X4)], [0, 100], {"sheet": 0.0}),
    ([(10.0, X4)], [0, 100], {"vatap_ohm": -1.0}),
    ([(10.0, X4)], [0, 100], {"feed_ohm": math.inf}),
    ([(10.0, X4)], [0, 100], {"width": None}),
])
def test_garbled_row_fails(drivers, vataps, changes):
    with pytest.raises(StripError):
        strip.solve(drivers, vataps, **{**REVIEW, **changes})


def test_feed_resistance_adds_to_the_vatap():
    drivers = spread(0, 132, 10) + spread(132, 264, 10)
    fed = strip.solve(drivers, [0, 132, 264], sheet=0.088, vatap_ohm=3.0, feed_ohm=1.0)
    whole = strip.solve(drivers, [0, 132, 264], sheet=0.088, vatap_ohm=4.0)
    assert fed.worst().current == pytest.approx(whole.worst().current, rel=1e-12)


# worst placement

RHO = X4 / X4_WIDTH


def test_worst_placement_with_ideal_vataps_is_half_the_stretch():
    pieces = strip.worst_placement(strip.even_row(120.0), RHO, sheet=0.088, vatap_ohm=0.0)
    assert strip.worst_current(pieces) == pytest.approx(RHO * 120 / 2, rel=1e-9)


def test_interior_piece_beside_an_empty_stretch_fails_at_the_density_pitch():
    ideal = 2 * strip.PIECE_LIMIT / RHO
    assert ideal == pytest.approx(131.24, abs=0.01)
    pieces = strip.worst_placement(strip.even_row(ideal), RHO, **REVIEW)
    assert strip.worst_current(pieces) == pytest.approx(1.150e-3, abs=1e-6)
    # The same row filled on one side of a vatap only, by the solve
    vataps = strip.even_row(ideal)
    middle = vataps[4]
    drivers = [(middle + 0.25 * (index + 0.5), RHO * 0.25) for index in range(int((vataps[-1] - middle) / 0.25))]
    row = strip.solve(drivers, vataps, **REVIEW)
    assert abs(row.worst().current) > strip.PIECE_LIMIT
    assert abs(row.worst().current) <= strip.worst_current(pieces)


def test_worst_placement_is_the_fill_of_one_sign():
    vataps = [0.0, 100.0, 230.0, 300.0]
    bound = [piece for piece in strip.worst_placement(vataps, RHO, **REVIEW) if piece.left == 100.0][0]
    step = 0.25
    points = [step * (index + 0.5) for index in range(int(300 / step))]

    def at(row, end):
        return [piece.current for piece in row.pieces if (piece.left if end == 100.0 else piece.right) == end][0]

    # Each position's share of the current just right of 100 and just left of 230
    units = [strip.solve([(x, 1.0)], vataps, **REVIEW) for x in points]
    reached = []
    for end in (100.0, 230.0):
        for sign in (1, -1):
            filled = [(x, RHO * step) for x, unit in zip(points, units) if sign * at(unit, end) > 0]
            reached.append(abs(at(strip.solve(filled, vataps, **REVIEW), end)))
    assert max(reached) == pytest.approx(abs(bound.current), rel=5e-3)


def test_random_placements_stay_within_the_worst():
    vataps = strip.even_row(110.0, 4)
    pieces = strip.worst_placement(vataps, RHO, **REVIEW)
    generator = random.Random(7)
    slots = int(vataps[-1] // X4_WIDTH)
    for _ in range(50):
        chosen = [slot for slot in range(slots) if generator.random() < 0.6]
        if not chosen:
            continue
        row = strip.solve([(X4_WIDTH * (slot + 0.5), X4) for slot in chosen], vataps, **REVIEW)
        for piece in row.pieces:
            stretch = [bound for bound in pieces if bound.left <= piece.left and piece.right <= bound.right][0]
            assert abs(piece.current) <= abs(stretch.current) * (1 + 1e-9)


@pytest.mark.parametrize("vataps, extent", [([0.0], None), ([0.0, 0.0], None), ([0.0, 100.0], [50.0, 50.0]),
                                            ([0.0, math.nan], None)])
def test_worst_placement_of_a_row_without_length_fails(vataps, extent):
    with pytest.raises(StripError):
        strip.worst_placement(vataps, RHO, extent=extent, **REVIEW)


@pytest.mark.parametrize("density", [0.0, -RHO, math.inf, "1e-5"])
def test_worst_placement_of_a_garbled_density_fails(density):
    with pytest.raises(StripError):
        strip.worst_placement([0.0, 100.0], density, **REVIEW)


def test_network_pitch_at_its_limit():
    pitch = strip.network_pitch(RHO, sheet=0.073, vatap_ohm=4.0)
    assert 100.0 < pitch < 120.0

    def worst(length):
        return strip.worst_current(strip.worst_placement(strip.even_row(length), RHO, sheet=0.073, vatap_ohm=4.0))
    assert worst(pitch) <= strip.PIECE_LIMIT < worst(pitch + 0.05)


def test_end_stretch_at_its_limit():
    ideal = 2 * strip.PIECE_LIMIT / RHO
    end = strip.end_stretch(ideal, RHO, **REVIEW)

    def first(length):
        return abs(strip.worst_placement(strip.even_row(ideal, end=length), RHO, **REVIEW)[0].current)
    assert first(end) <= strip.PIECE_LIMIT < first(end + 0.05)
    assert 100.0 < end < ideal


def test_lower_strip_resistance_shortens_the_pitch():
    assert strip.network_pitch(RHO, sheet=0.073, vatap_ohm=4.0) < strip.network_pitch(RHO, sheet=0.103, vatap_ohm=4.0)
    assert strip.network_pitch(RHO, sheet=0.088, vatap_ohm=4.0) < strip.network_pitch(RHO, sheet=0.088, vatap_ohm=3.0)


def test_even_row():
    assert strip.even_row(100.0, 3) == [0.0, 100.0, 200.0, 300.0]
    assert strip.even_row(100.0, 3, end=80.0) == [0.0, 80.0, 180.0, 260.0]


# second simulation of the network

def deck(resistors, sinks, probes):
    """A netlist of resistors and DC current sources, node 0 the strap, printing named currents."""
    lines = ["* strip network, resistors and DC current sources"]
    lines += [f"R{index} n{first} {'0' if second is None else f'n{second}'} {ohm!r}"
              for index, (first, second, ohm) in enumerate(resistors)]
    lines += [f"I{index} n{node} 0 DC {current!r}" for index, (node, current) in enumerate(sinks)]
    lines += [".control", "op"]
    for name, (first, second, ohm) in probes.items():
        lines.append(f"let {name} = (v(n{first}) - {'0' if second is None else f'v(n{second})'}) / {ohm!r}")
        lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def test_row_solve_against_ngspice(tmp_path):
    drivers = spread(0, 132, 10) + spread(132, 264, 10) + [(270.0, 3 * X4), (300.0, X4)]
    vataps = [0.0, 132.0, 264.0]
    row = strip.solve(drivers, vataps, sheet=0.088, vatap_ohm=4.0, feed_ohm=0.5)

    nodes = sorted({x for x, _ in drivers} | set(vataps))
    index = {x: node + 1 for node, x in enumerate(nodes)}
    resistors = [(index[left], index[right], 0.088 / 0.5 * (right - left)) for left, right in zip(nodes, nodes[1:])]
    resistors += [(index[x], None, 4.5) for x in vataps]
    probes = {f"p{number}": resistor for number, resistor in enumerate(resistors[:len(nodes) - 1])}
    probes.update({f"t{number}": (resistor[0], None, -resistor[2])
                   for number, resistor in enumerate(resistors[len(nodes) - 1:])})
    path = tmp_path / "network.cir"
    path.write_text(deck(resistors, [(index[x], current) for x, current in drivers], probes))
    values = ngspice.run(tmp_path / "run", path, {}, tuple(probes))

    assert len(row.pieces) == len(nodes) - 1
    for number, piece in enumerate(row.pieces):
        assert values[f"p{number}"] == pytest.approx(piece.current, rel=5e-3)
    for number, tap in enumerate(row.taps):
        assert values[f"t{number}"] == pytest.approx(tap, rel=5e-3)


def test_hand_rms_of_both_waveforms():
    assert strip.hand_rms(2e-12, 1.65, 16.67 * NS, "linear") == pytest.approx(0.19796e-3, rel=1e-4)
    assert strip.hand_rms(2e-12, 1.65, 24.42 * NS, "sine") == pytest.approx(0.15010e-3, rel=1e-4)
    with pytest.raises(StripError):
        strip.hand_rms(2e-12, 1.65, 16.67 * NS, "square")


def test_hand_agreement_limit():
    assert strip.agrees(1.0499, 1.0)
    assert strip.agrees(0.9501, 1.0)
    assert not strip.agrees(1.0501, 1.0)
    assert not strip.agrees(0.9499, 1.0)
    with pytest.raises(StripError):
        strip.agrees(1.0, 0.0)


def test_hand_agreement_catches_a_factor_of_two_and_the_transition_taken_for_the_ramp():
    hand = strip.hand_rms(2e-12, 1.65, 16.67 * NS, "linear")
    assert not strip.agrees(2 * hand, hand)
    assert not strip.agrees(hand / 2, hand)
    assert not strip.agrees(strip.hand_rms(2e-12, 1.65, 10 * NS, "linear"), hand)


@pytest.mark.parametrize("out, back", [(1e-3, -2e-3), (2e-3, -1e-3)])
def test_worst_peak_either_direction(out, back):
    assert strip.worst_peak(out, back) == 2e-3


@pytest.mark.parametrize("figures", [{"Y": 1.0, "Y_N": 2.0}, {"Y_N": 2.0, "Y": 1.0},
                                     {"Y": 2.0, "Y_N": 1.0}, {"Y_N": 1.0, "Y": 2.0}])
def test_worst_picks_the_largest_in_either_order(figures):
    key, value = strip.worst(figures)
    assert value == 2.0 and figures[key] == 2.0


def test_worst_of_nothing_fails():
    with pytest.raises(StripError):
        strip.worst({})


# limits

@pytest.mark.parametrize("rise, fall", [(9.9 * NS, 10.0 * NS), (10.0 * NS, 9.9 * NS),
                                        (200.1 * NS, 150 * NS), (150 * NS, 200.1 * NS)])
def test_transition_past_the_rating_fails(rise, fall):
    fault = strip.transition_fault(rise, fall)
    assert fault and "outside 10 to 200 ns" in fault


def test_transition_at_the_rated_ends_passes():
    assert strip.transition_fault(10e-9, 200e-9) is None
    assert strip.transition_fault(200e-9, 10e-9) is None


def test_bounce_limits():
    assert strip.bounce_fault(10.0, 90.0) is None
    assert "above 10%" in strip.bounce_fault(10.01, 95.0)
    assert "below 90%" in strip.bounce_fault(5.0, 89.99)


def test_switched_limits():
    assert strip.switched_fault(1.485, 0.165, 1.65) is None
    assert "driven" in strip.switched_fault(1.484, 0.0, 1.65)
    assert "undriven" in strip.switched_fault(1.65, 0.166, 1.65)


# extracted netlists and decks

def test_missing_netlist_names_the_extraction(tmp_path):
    with pytest.raises(StripError, match="signoff extract signoff/otadi.toml adamp_x4"):
        strip.extracted("adamp_x4", tmp_path)


def test_netlist_with_ports_in_another_order_fails(folder):
    (folder / "adamp_x4.spice").write_text(netlist("adamp_x4", ("A", "A_N", "Y_N", "Y", "VA", "VDD", "VSS")))
    with pytest.raises(StripError, match="ports"):
        strip.extracted("adamp_x4", folder)


def test_netlist_without_the_cell_fails(folder):
    (folder / "adamp_x4.spice").write_text(netlist("adamp_x1"))
    with pytest.raises(StripError, match="no .subckt adamp_x4"):
        strip.extracted("adamp_x4", folder)


def test_cell_without_a_bench_fails(folder):
    with pytest.raises(StripError, match="no strip bench for cell split_x1"):
        strip.extracted("split_x1", folder)


def test_every_run_fills_its_deck(folder):
    runs = (strip.strip_runs(strip.BOUNCE_DECKS, folder) + strip.bounce_runs(strip.BOUNCE_DECKS, folder)
            + strip.input_runs(folder, list(strip.CORNERS)))
    for run in runs:
        text = filled(run)
        assert "{{" not in text
        assert ".include cell.spice" in text
        for name in run.names:
            assert f'echo "{name} = $&{name}"' in text


def test_strip_runs_hold_inputs_for_one_driven_rail(folder):
    runs = {run.name: filled(run) for run in strip.strip_runs(["adamp_x4", "ao21_x1"], folder)}
    assert len(runs) == 8
    text = runs["strip_adamp_x4_linear_Y"]
    assert "X1 A A_N Y Y_N VA VDD 0 adamp_x4" in text
    assert "VA A 0 1.65" in text and "VA_N A_N 0 0" in text
    assert "CDRIVEN Y 0 2e-12" in text and "CUNDRIVEN Y_N 0 2e-12" in text
    text = runs["strip_ao21_x1_sine_Y_N"]
    for pin in ("A1", "A2", "B"):
        assert f"V{pin} {pin} 0 0\n" in text and f"V{pin}_N {pin}_N 0 1.65" in text
    assert "CDRIVEN Y_N 0 3.5e-14" in text


def test_strip_runs_are_back_to_back_at_the_rated_transition(folder):
    for run in strip.strip_runs(["adamp_x1"], folder):
        assert run.info["period"] == pytest.approx(2 * run.info["full"])
        assert strip.transition_of(run.info["full"], run.info["waveform"]) >= 10 * NS
        assert run.values["LIB"] == "mos_ff" and run.values["TEMP"] == -40 and run.values["VDD"] == 1.65


def test_bounce_runs_keep_the_specification_deck(folder):
    runs = strip.bounce_runs(["adamp_x1", "adamp_x4"], folder)
    assert [(run.info["cell"], run.info["corner"]) for run in runs] == [
        ("adamp_x1", "fast"), ("adamp_x1", "fast_1p65"), ("adamp_x4", "fast"), ("adamp_x4", "fast_1p65")]
    for run in runs:
        text = filled(run)
        assert strip.BOUNCE_DECKS[run.info["cell"]][0].read_text() in text
        assert f".param vdd={run.values['VDD']}" in text
        assert run.values["LIB"] == "mos_ff"


def test_ao21_bounce_takes_its_load_cell(folder):
    runs = strip.bounce_runs(["ao21_x1"], folder)
    assert [run.info["corner"] for run in runs] == ["fast"]
    runs = strip.bounce_runs(["ao21_x1"], folder, ["fast", "fast_1p65"])
    assert [run.info["corner"] for run in runs] == ["fast", "fast_1p65"]
    for run in runs:
        assert ".subckt ao21_x1 " in run.netlist and ".subckt adamp_x4 " in run.netlist
        assert "Xload y y_n z z_n 0 vdd 0 adamp_x4" in filled(run)


def test_ao21_bounce_without_the_load_netlist_fails(folder):
    (folder / "adamp_x4.spice").unlink()
    with pytest.raises(StripError, match="adamp_x4.spice: no extracted netlist"):
        strip.bounce_runs(["ao21_x1"], folder)


def test_ao21_load_is_the_rail_of_its_bounce_deck():
    text = strip.BOUNCE_DECKS["ao21_x1"][0].read_text()
    assert re.search(r"^Cy y 0 1\.48f$", text, re.MULTILINE)
    pair = float(re.search(r"^Cy_pair y y_n ([\d.]+)f$", text, re.MULTILINE).group(1))
    largest_input = 22.90
    assert pair == pytest.approx(strip.COUPLED_SHARE * strip.rail_of(largest_input * 1e-15) * 1e15, abs=0.005)
    assert strip.rail_of(largest_input * 1e-15) <= strip.AO21_LOAD


AMPLIFIERS = [name for name in strip.BOUNCE_DECKS if name.startswith("adamp_")]


@pytest.mark.parametrize("name", AMPLIFIERS)
def test_amplifier_bounce_deck_holds_the_rated_load(name):
    text = strip.BOUNCE_DECKS[name][0].read_text()
    load = cells.cell(name).rated_load_pf
    found = {key: float(value) for key, value in re.findall(r"^(Cy|Cy_n|Cpair) \S+ \S+ ([\d.]+)p$", text, re.M)}
    assert found == pytest.approx({"Cy": 0.7 * load, "Cy_n": 0.7 * load, "Cpair": strip.COUPLED_SHARE * load})
    assert re.search(rf"^Xdut a a_n y y_n va vdd 0 {name}$", text, re.M)


@pytest.mark.parametrize("name", AMPLIFIERS)
def test_amplifier_bounce_deck_is_a_signoff_bench_with_both_rows(name):
    config = tomllib.loads(strip.CONFIG.read_text())
    bench = "bounce_" + name.removeprefix("adamp_")
    assert {"name": bench, "deck": str(strip.BOUNCE_DECKS[name][0].relative_to(strip.ROOT))} in config["bench"]
    rows = {row["name"]: row for row in config["spec"] if row.get("cell") == name}
    assert rows[f"{bench}_undriven"]["figure"] == f"{bench}.undriven_pct"
    assert rows[f"{bench}_undriven"]["max"] == strip.UNDRIVEN_MAX
    assert rows[f"{bench}_driven"]["figure"] == f"{bench}.driven_pct"
    assert rows[f"{bench}_driven"]["min"] == strip.DRIVEN_MIN


def test_make_strip_covers_every_power_clocked_cell_of_the_library():
    config = tomllib.loads(strip.CONFIG.read_text())
    clocked = [name for name in config["library"]["cells"] if cells.cell(name).power_clocks and name != "vatap"]
    makefile = (strip.ROOT / "Makefile").read_text()
    listed = re.search(r"^STRIP_CELLS \?= (.*)$", makefile, re.M).group(1).split()
    assert sorted(listed) == sorted(clocked)
    assert set(strip.CELLS) <= set(listed) and set(listed) <= set(strip.BOUNCE_DECKS)


# figures

def strip_results(runs, rms_y, rms_y_n, rise=10.002 * NS):
    results = {}
    for run in runs:
        info = run.info
        hand = strip.hand_rms(info["load"], info["swing"], info["full"], info["waveform"])
        scale = rms_y if info["driven"] == "Y" else rms_y_n
        results[run.name] = {"rise": rise, "fall": 10.002 * NS, "peak_out": 1.1 * scale * hand,
                             "peak_back": -1.05 * scale * hand, "rms": scale * hand,
                             "driven": info["swing"], "undriven": 0.0}
    return results


@pytest.mark.parametrize("rms_y, rms_y_n", [(1.0, 1.02), (1.02, 1.0)])
def test_strip_figures_take_the_worse_rail_in_either_order(folder, rms_y, rms_y_n):
    runs = strip.strip_runs(["adamp_x4"], folder)
    figures, faults = strip.strip_figures(runs, strip_results(runs, rms_y, rms_y_n))
    assert faults == []
    entry = figures["adamp_x4"]["linear"]
    assert entry["rms_rail"] == ("Y" if rms_y > rms_y_n else "Y_N")
    assert entry["rms_mA"] == pytest.approx(1.02 * 0.19796, rel=1e-3)
    assert entry["peak_mA"] == pytest.approx(1.1 * 1.02 * 0.19796, rel=1e-3)
    checks, faults = strip.hand_check(figures)
    assert faults == [] and all(check["agrees"] for check in checks["adamp_x4"].values())


def test_strip_figures_flag_a_short_transition(folder):
    runs = strip.strip_runs(["adamp_x4"], folder)
    figures, faults = strip.strip_figures(runs, strip_results(runs, 1.0, 1.0, rise=9.9 * NS))
    assert len(faults) == len(runs)
    assert "VA rise transition 9.900 ns" in faults[0]
    assert figures["adamp_x4"]["sine"]["transition_ns"] == pytest.approx([9.9, 10.002])


def test_hand_check_flags_twice_the_current(folder):
    runs = strip.strip_runs(["adamp_x4"], folder)
    figures, _ = strip.strip_figures(runs, strip_results(runs, 2.0, 2.0))
    checks, faults = strip.hand_check(figures)
    assert len(faults) == 2 and not any(check["agrees"] for check in checks["adamp_x4"].values())


@pytest.mark.parametrize("scale, agrees", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_hand_check_holds_every_amplifier_at_its_limit(folder, scale, agrees):
    runs = strip.strip_runs(["adamp_x4", "adamp_x8"], folder)
    figures, _ = strip.strip_figures(runs, strip_results(runs, 1.0, 1.0))
    for entry in figures["adamp_x8"].values():
        entry["rms_mA"] *= scale
    checks, faults = strip.hand_check(figures)
    assert all(check["agrees"] for check in checks["adamp_x4"].values())
    assert all(check["agrees"] == agrees for check in checks["adamp_x8"].values())
    assert len(faults) == (0 if agrees else 2) and all(fault.startswith("adamp_x8 ") for fault in faults)


def test_hand_check_leaves_out_the_gate_with_its_own_charge(folder):
    runs = strip.strip_runs(["adamp_x4", "ao21_x1"], folder)
    figures, _ = strip.strip_figures(runs, strip_results(runs, 1.0, 1.0))
    for entry in figures["ao21_x1"].values():
        entry["rms_mA"] *= 2
    checks, faults = strip.hand_check(figures)
    assert list(checks) == ["adamp_x4"] and faults == []


SETTING = strip.Setting(widths={"adamp_x1": 5.76, "adamp_x2": 7.68, "adamp_x4": 12.96, "adamp_x8": 23.04,
                                "ao21_x1": 24.48, "vatap": 2.88},
                        sheet=0.073, vatap_ohm=4.0, cuts=(0.3357e-3,) * 6, fewer=(0.4017e-3,) * 5)


@pytest.mark.parametrize("linear, sine", [(0.1975e-3, 0.15e-3), (0.15e-3, 0.1975e-3)])
def test_strip_rule_takes_the_worse_waveform_in_either_order(linear, sine):
    figures = {"adamp_x4": {"linear": {"rms_mA": linear * 1e3}, "sine": {"rms_mA": sine * 1e3}}}
    rule = strip.strip_rule(figures, SETTING)
    assert rule["waveform"] == ("linear" if linear > sine else "sine")
    assert rule["drivers_per_piece"] == 5
    assert rule["end_piece_mA"] == pytest.approx(0.9875)
    assert rule["density_uA_per_um"]["adamp_x4"] == pytest.approx(15.239, abs=1e-3)
    assert rule["ideal_pitch_um"] == pytest.approx(131.24, abs=0.01)
    assert rule["ideal_pitch_drivers"] == 9
    assert rule["ideal_pitch_worst_mA"] > 1.0
    assert rule["pitch_worst_mA"] <= 1.0 and rule["pitch_end_piece_mA"] <= 1.0
    assert 100.0 < rule["pitch_um"] < rule["ideal_pitch_um"]
    assert rule["pitch_drivers"] == math.floor((rule["pitch_um"] - 2.88) / 12.96)
    assert rule["end_stretch_um"] >= rule["pitch_um"]
    assert rule["vatap_vias"] == 6 and rule["cut_mA"] == pytest.approx(0.3357)
    assert rule["cut_mA_one_fewer"] == pytest.approx(0.4017)
    assert strip.rule_faults(rule) == []


@pytest.mark.parametrize("x1, x4", [(0.2e-3, 0.1975e-3), (0.05e-3, 0.1975e-3)])
def test_strip_rule_takes_the_densest_cell_in_either_order(x1, x4):
    figures = {"adamp_x1": {"linear": {"rms_mA": x1 * 1e3}}, "adamp_x4": {"linear": {"rms_mA": x4 * 1e3}}}
    rule = strip.strip_rule(figures, SETTING)
    densest = "adamp_x1" if x1 / 5.76 > x4 / 12.96 else "adamp_x4"
    assert rule["densest"] == densest
    assert rule["ideal_pitch_um"] == pytest.approx(2e-3 / max(x1 / 5.76, x4 / 12.96))


@pytest.mark.parametrize("x4, x8", [(0.1975e-3, 0.3943e-3), (0.1975e-3, 0.3e-3)])
def test_strip_rule_takes_the_denser_of_adamp_x4_and_adamp_x8_in_either_order(x4, x8):
    figures = {"adamp_x8": {"linear": {"rms_mA": x8 * 1e3}}, "adamp_x4": {"linear": {"rms_mA": x4 * 1e3}}}
    rule = strip.strip_rule(figures, SETTING)
    densest, width = ("adamp_x8", 23.04) if x8 / 23.04 > x4 / 12.96 else ("adamp_x4", 12.96)
    assert rule["densest"] == densest
    assert rule["pitch_densest"] == math.floor((rule["pitch_um"] - 2.88) / width)
    assert rule["drivers_per_piece_by_cell"] == {"adamp_x8": math.floor(1e-3 / x8), "adamp_x4": 5}


@pytest.mark.parametrize("rms, count", [(0.5e-3, 2), (0.5001e-3, 1), (0.3943e-3, 2), (0.3333e-3, 3)])
def test_adamp_x8_beyond_the_last_vatap_at_the_piece_limit(rms, count):
    figures = {"adamp_x4": {"linear": {"rms_mA": 0.1975}}, "adamp_x8": {"linear": {"rms_mA": rms * 1e3}}}
    assert strip.strip_rule(figures, SETTING)["drivers_per_piece_by_cell"]["adamp_x8"] == count


def test_strip_rule_of_one_driver_past_the_piece_limit_fails():
    with pytest.raises(StripError, match="above the piece limit"):
        strip.strip_rule({"adamp_x4": {"linear": {"rms_mA": 1.0001}, "sine": {"rms_mA": 0.5}}}, SETTING)


def test_strip_rule_of_another_cell_past_the_piece_limit_fails():
    figures = {"adamp_x4": {"linear": {"rms_mA": 0.1975}}, "adamp_x8": {"linear": {"rms_mA": 1.0001}}}
    with pytest.raises(StripError, match="one adamp_x8 draws more than 1 mA RMS"):
        strip.strip_rule(figures, SETTING)
    figures["adamp_x8"]["linear"]["rms_mA"] = 1.0
    assert strip.strip_rule(figures, SETTING)["drivers_per_piece_by_cell"]["adamp_x8"] == 1


def test_strip_rule_without_a_width_fails():
    setting = dataclasses.replace(SETTING, widths={"adamp_x4": 12.96})
    with pytest.raises(StripError, match="no width of vatap"):
        strip.strip_rule({"adamp_x4": {"linear": {"rms_mA": 0.1975}}}, setting)
    with pytest.raises(StripError, match="no width of ao21_x1"):
        strip.strip_rule({"adamp_x4": {"linear": {"rms_mA": 0.1975}}, "ao21_x1": {"linear": {"rms_mA": 0.007}}},
                         setting)


def test_rule_fault_of_a_cut_past_its_limit():
    rule = strip.strip_rule({"adamp_x4": {"linear": {"rms_mA": 0.1975}}},
                            dataclasses.replace(SETTING, cuts=(0.4001e-3,) * 5))
    assert strip.rule_faults(rule) == ["vatap: 5 Via3 put 0.4001 mA on a cut, above 0.4 mA"]


def test_setting_of_the_project():
    setting = strip.setting()
    assert setting.widths["adamp_x4"] == 12.96 and setting.widths["vatap"] == pytest.approx(cells.cell("vatap").plan.sites * 0.48)
    assert setting.sheet == 0.073
    rows = {row["name"]: row for row in tomllib.loads(strip.CONFIG.read_text())["spec"]}
    assert setting.vatap_ohm == rows["vatap_r_tap"]["max"]
    assert len(setting.cuts) == cells.cell("vatap").plan.via3
    assert max(setting.cuts) <= strip.VIA_LIMIT < max(setting.fewer)


@pytest.mark.parametrize("text", ["MACRO a\n  CLASS CORE ;\nEND a\n", "MACRO a\n  SIZE wide BY 3.78 ;\nEND a\n",
                                  "MACRO a\n  SIZE -1 BY 3.78 ;\nEND a\n"])
def test_garbled_lef_width_fails(text):
    with pytest.raises(StripError):
        strip.macro_widths(text)


def test_lef_widths():
    assert strip.macro_widths("MACRO a\n  SIZE 2.88 BY 3.78 ;\nEND a\nMACRO b\n  SIZE 1 BY 3.78 ;\nEND b\n") == \
        {"a": 2.88, "b": 1.0}


@pytest.mark.parametrize("text", ["[[spec]]\nname = \"vatap_r_tap\"\nmin = 1\n", "[[spec]]\nname = \"other\"\nmax = 1\n",
                                  "[[spec]\n", "[[spec]]\nname = \"vatap_r_tap\"\nmax = \"5\"\n",
                                  "[[spec]]\nname = \"vatap_r_tap\"\nmax = 4\n[[spec]]\nname = \"vatap_r_tap\"\nmax = 5\n"])
def test_garbled_tap_limit_fails(text):
    with pytest.raises(StripError):
        strip.tap_limit(text)


def test_input_past_the_ao21_load_fails(folder):
    runs = strip.input_runs(folder, ["fast", "fast_1p65"])
    swing = {"fast": 1.32, "fast_1p65": 1.65}
    results = {run.name: {"charge": 23.01e-15 * swing[run.info["corner"]]} for run in runs}
    figures, faults = strip.input_figures(runs, results)
    assert faults == [] and figures["fast"] == pytest.approx(23.01)
    results[runs[1].name]["charge"] = 23.03e-15 * 1.65
    figures, faults = strip.input_figures(runs, results)
    assert len(faults) == 1 and "23.03 fF makes a rail of 35.01 fF" in faults[0]
    results[runs[1].name]["charge"] = 0.0
    assert len(strip.input_figures(runs, results)[1]) == 1


# running

ALL_VALUES = ("rise = 1.0002e-08", "fall = 1.0002e-08", "peak_out = 2.1e-04", "peak_back = -2.1e-04",
              "rms = 1.98e-04", "driven = 1.65", "undriven = 0.0", "undriven_pct = 4.5", "driven_pct = 100",
              "charge = 2.6e-14")


def printing(tmp_path, lines):
    return stub(tmp_path, "echo '" + "\n".join(lines) + "'")


def test_missing_measured_value_fails_with_one_line(fake_kit, folder, tmp_path, capsys):
    command = printing(tmp_path, [line for line in ALL_VALUES if not line.startswith("rise")])
    arguments = ["--cell", "adamp_x4", "--case", "strip", "--extracted", str(folder), "--out", str(tmp_path / "out")]
    assert strip.main(arguments, command) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1
    assert error[0].startswith("strip: strip_adamp_x4_") and error[0].endswith("missing output rise")
    assert not (tmp_path / "out" / strip.RESULTS).exists()


def test_missing_bounce_value_fails_with_one_line(fake_kit, folder, tmp_path, capsys):
    command = printing(tmp_path, [line for line in ALL_VALUES if not line.startswith("undriven_pct")])
    arguments = ["--cell", "adamp_x1", "--case", "bounce", "--extracted", str(folder), "--out", str(tmp_path / "out")]
    assert strip.main(arguments, command) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].endswith("missing output undriven_pct")


def test_garbled_measured_value_fails(fake_kit, folder, tmp_path, capsys):
    lines = [line for line in ALL_VALUES if not line.startswith("rms")] + ["rms = failed"]
    arguments = ["--cell", "adamp_x4", "--case", "strip", "--extracted", str(folder), "--out", str(tmp_path / "out")]
    assert strip.main(arguments, printing(tmp_path, lines)) == 1
    assert "failed" in capsys.readouterr().err


def test_short_transition_fails_the_run(fake_kit, folder, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(strip, "setting", lambda: SETTING)
    lines = ["rise = 9.9e-09" if line.startswith("rise") else line for line in ALL_VALUES]
    arguments = ["--cell", "adamp_x4", "--case", "strip", "--extracted", str(folder), "--out", str(tmp_path / "out")]
    assert strip.main(arguments, printing(tmp_path, lines)) == 1
    error = capsys.readouterr().err
    assert "strip_adamp_x4_linear_Y: VA rise transition 9.900 ns is outside 10 to 200 ns" in error
    summary = json.loads((tmp_path / "out" / strip.RESULTS).read_text())
    assert summary["passed"] is False


def test_run_writes_the_summary_with_its_faults(fake_kit, folder, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(strip, "setting", lambda: SETTING)
    arguments = ["--cell", "adamp_x4", "--case", "strip", "--case", "bounce", "--extracted", str(folder),
                 "--out", str(tmp_path / "out")]
    lines = ["rms = 1.9796e-04" if line.startswith("rms") else line for line in ALL_VALUES]
    status = strip.main(arguments, printing(tmp_path, lines))
    output = capsys.readouterr()
    assert "sine: RMS 0.1980 mA against 0.1501 mA" in output.out
    assert status == 1
    summary = json.loads((tmp_path / "out" / strip.RESULTS).read_text())
    assert summary["rule"]["drivers_per_piece"] == 5
    assert summary["bounce"]["adamp_x4"]["fast"]["undriven_pct"] == 4.5
    assert summary["faults"] == [line[len("strip: "):] for line in output.err.strip().splitlines()]


def test_strip_without_the_kit_rules_fails_with_one_line(fake_kit, folder, tmp_path, capsys):
    arguments = ["--cell", "adamp_x4", "--case", "strip", "--extracted", str(folder), "--out", str(tmp_path / "out")]
    lines = ["rms = 1.9796e-04" if line.startswith("rms") else line for line in ALL_VALUES]
    assert strip.main(arguments, printing(tmp_path, lines)) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("strip: no kit file ") and "extract.tech" in error[0]
    assert not (tmp_path / "out" / strip.RESULTS).exists()


def test_strip_without_the_reference_cell_fails(fake_kit, folder, tmp_path, capsys):
    arguments = ["--cell", "adamp_x1", "--case", "strip", "--extracted", str(folder), "--out", str(tmp_path / "out")]
    assert strip.main(arguments, printing(tmp_path, ALL_VALUES)) == 1
    assert "adamp_x4 is not in the cell list" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert strip.main(["--out", str(tmp_path / "out")]) == 1
    assert "no kit" in capsys.readouterr().err
