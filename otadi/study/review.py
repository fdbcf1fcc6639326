"""Benches for the power-up and strip-current cases of the second design review."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cells, ngspice
from ..schematic import spice

BENCHES = Path(__file__).resolve().parents[2] / "benches" / "review"

CORNERS = {
    "typ": ("mos_tt", 1.20, 25),
    "slow": ("mos_ss", 1.08, 125),
    "fast_1p65": ("mos_ff", 1.65, -40),
}

NETLIST = "cell.spice"
DESCRIBED = "adamp_x4"
PORTS = ("A", "A_N", "Y", "Y_N", "VA", "VDD", "VSS")

# adamp_x8 is not described yet, so its runs take two adamp_x4 in parallel.
DRIVES = (4, 8)

RAMP = 10e-9
RAMP_POINTS = 100
CYCLES = 3
IDLE_DUTY = 0.36
STRIP_LIMIT = 1e-3
CELLS_PER_SEGMENT = 2
FLOAT_FRACTION = 0.1
OVERDRIVE = 0.1
HAND_TOLERANCE = 0.15

POWERUP_NAMES = ("well_peak", "well_held", "vdd_peak", "vdd_held", "va_held")
OVERDRIVE_NAMES = ("va_rail", "va_over", "va_under", "well_over", "well_far")
STRIP_NAMES = ("peak_out", "peak_back", "rms_period", "rms_ramp", "charge_ramp")


class ReviewError(Exception):
    pass


@dataclass
class Run:
    name: str
    deck: str
    values: dict
    names: tuple
    netlist: str
    info: dict = field(default_factory=dict)


def simulate(run, out, command="ngspice"):
    return ngspice.run(Path(out) / run.name, BENCHES / run.deck, run.values, run.names,
                       {NETLIST: run.netlist}, command)


# circuit description

def described():
    try:
        cell = cells.cell(DESCRIBED)
    except cells.UnknownCell as error:
        raise ReviewError(str(error)) from None
    if tuple(cell.ports) != PORTS:
        raise ReviewError(f"{cell.name} has ports {' '.join(cell.ports)}, "
                          f"the review decks connect {' '.join(PORTS)}")
    if not cell.rated_load_pf > 0:
        raise ReviewError(f"{cell.name} has no rated load")
    return cell


def copies(drive, cell):
    if drive not in DRIVES or drive % cell.drive:
        raise ReviewError(f"adamp_x{drive} cannot be built from {cell.name}")
    return drive // cell.drive


def label(drive, cell):
    count = copies(drive, cell)
    if count == 1:
        return cell.name
    return f"adamp_x{drive} as {count} {cell.name} in parallel"


def under_test(drive, cell):
    """Subcircuit name and the deck lines that define it beyond the cell's own netlist."""
    count = copies(drive, cell)
    if count == 1:
        return cell.name, f"* {cell.name} from its circuit description, in {NETLIST}"
    name = f"adamp_x{drive}"
    ports = " ".join(PORTS)
    lines = [f"* {name} is not described yet and is built from {count} {cell.name} in parallel",
             f".subckt {name} {ports}"]
    lines += [f"X{index} {ports} {cell.name}" for index in range(1, count + 1)]
    lines.append(f".ends {name}")
    return name, "\n".join(lines)


def cell_values(drive, corner, cell):
    """Deck values common to the three benches."""
    library, _, temperature = CORNERS[corner]
    name, definition = under_test(drive, cell)
    return {"LIB": library, "TEMP": temperature, "NETLIST": NETLIST, "SUBCKT": name, "DUT": definition}


def rated_load(drive, cell):
    return f"{copies(drive, cell) * cell.rated_load_pf * 1e-12:.6g}"


# power-clock before VDD

def powerup_runs(drive=4):
    cell = described()
    netlist = spice(cell)
    runs = []
    rails = {
        "held": "VRAIL VDD 0 0",
        "floating": "RRAIL VDD 0 1k\nCRAIL VDD 0 10p",
    }
    for rail, text in rails.items():
        values = cell_values(drive, "typ", cell)
        values.update(TITLE=f"{label(drive, cell)} with VDD {rail} and VA ramped", RAIL=text,
                      LOAD=rated_load(drive, cell), SWING=CORNERS["typ"][1])
        runs.append(Run(f"powerup_x{drive}_{rail}", "powerup.cir", values, POWERUP_NAMES,
                        netlist, {"rail": rail, "drive": drive}))
    for corner in ("typ", "slow"):
        vdd = CORNERS[corner][1]
        values = cell_values(drive, corner, cell)
        values.update(TITLE=f"{label(drive, cell)} with VA past the rails, {corner}",
                      VDD=vdd, VLOW=-0.5, VHIGH=round(vdd + 0.5, 2),
                      VOVER=round(vdd + OVERDRIVE, 2), VUNDER=-OVERDRIVE,
                      VFAR=round(vdd + 3 * OVERDRIVE, 2))
        runs.append(Run(f"overdrive_x{drive}_{corner}", "overdrive.cir", values,
                        OVERDRIVE_NAMES, netlist, {"corner": corner, "drive": drive}))
    return runs


def floats_up(vdd_reached, vdd_nominal, fraction=FLOAT_FRACTION):
    """True when the power-clock lifts an unpowered VDD rail past the given fraction."""
    return vdd_reached > fraction * vdd_nominal


# VA current per strip segment

def ramp_pwl(swing, ramp, duty, shape="sine", cycles=CYCLES, points=RAMP_POINTS):
    """VA ramps up and down, with equal high and low idle times when duty < 1."""
    if not 0 < duty <= 1:
        raise ReviewError(f"duty {duty} is outside (0, 1]")
    if shape not in ("sine", "linear"):
        raise ReviewError(f"ramp shape {shape} is neither sine nor linear")
    period = 2 * ramp / duty
    idle = (period - 2 * ramp) / 2
    steps = np.arange(points + 1) / points
    profile = 0.5 * (1 - np.cos(np.pi * steps)) if shape == "sine" else steps
    times, volts = [], []
    for cycle in range(cycles):
        start = cycle * period
        times += list(start + ramp * steps) + list(start + ramp + idle + ramp * steps)
        volts += list(swing * profile) + list(swing * profile[::-1])
    times.append(cycles * period)
    volts.append(0.0)

    kept_times, kept_volts = [times[0]], [volts[0]]
    for time, volt in zip(times[1:], volts[1:]):
        if time > kept_times[-1] + 1e-15:
            kept_times.append(time)
            kept_volts.append(volt)
    text = " ".join(f"{t:.6e} {v:.6f}" for t, v in zip(kept_times, kept_volts))
    last = (cycles - 1) * period
    windows = {"PSTART": f"{last:.6e}", "PSTOP": f"{last + period:.6e}",
               "RSTART": f"{last:.6e}", "RSTOP": f"{last + ramp:.6e}",
               "TSTOP": f"{cycles * period:.6e}", "TMAX": f"{ramp / 200:.3e}"}
    return text, windows, period


def strip_runs():
    cell = described()
    netlist = spice(cell)
    runs = []
    cases = [(4, "fast_1p65", 1.0, "sine"), (4, "fast_1p65", IDLE_DUTY, "sine"),
             (8, "fast_1p65", 1.0, "sine"), (8, "fast_1p65", IDLE_DUTY, "sine"),
             (4, "typ", IDLE_DUTY, "sine"), (4, "typ", IDLE_DUTY, "linear")]
    for drive, corner, duty, shape in cases:
        values = cell_values(drive, corner, cell)
        swing = CORNERS[corner][1]
        pwl, windows, period = ramp_pwl(swing, RAMP, duty, shape)
        timing = "back to back" if duty == 1 else "with idle time"
        values.update(windows, PWL=pwl, VDD=swing, LOAD=rated_load(drive, cell),
                      TITLE=f"{label(drive, cell)}, VA current, {corner}, "
                            f"10 ns {shape} ramps {timing}")
        name = (f"strip_x{drive}_{corner}_{shape}_"
                + ("back_to_back" if duty == 1 else "idle"))
        runs.append(Run(name, "strip.cir", values, STRIP_NAMES, netlist,
                        {"drive": drive, "corner": corner, "duty": duty, "period": period,
                         "load": float(values["LOAD"]), "swing": swing, "shape": shape,
                         "label": label(drive, cell)}))
    return runs


def worst_peak(peak_out, peak_back):
    """Largest VA current in either direction."""
    return max(abs(peak_out), abs(peak_back))


def hand_figures(load, swing, ramp, duty, shape="sine"):
    """Ramp into an ideal capacitor."""
    mean = load * swing / ramp
    if shape == "sine":
        peak = math.pi / 2 * mean
        rms_ramp = peak / math.sqrt(2)
    else:
        peak = rms_ramp = mean
    return {"mean": mean, "peak": peak, "rms_ramp": rms_ramp,
            "rms_period": rms_ramp * math.sqrt(duty)}


def agrees(simulated, hand, tolerance=HAND_TOLERANCE):
    if hand <= 0:
        raise ReviewError(f"hand figure {hand} is not positive")
    return abs(simulated / hand - 1) <= tolerance


def segment_passes(rms_per_cell, cells=CELLS_PER_SEGMENT, limit=STRIP_LIMIT):
    return cells * rms_per_cell <= limit


def duty_from(rms_period, rms_ramp):
    """Fraction of the period spent ramping, from the RMS over the period and over a ramp."""
    if rms_ramp <= 0 or rms_period > rms_ramp:
        raise ReviewError("RMS over the period must be positive and at most the ramp's")
    return (rms_period / rms_ramp) ** 2


# report

def milliamps(value):
    return f"{value * 1e3:.3f} mA"


def report_powerup(runs, results):
    lines = ["Power-clock before VDD (adamp_x4, typ, VA to 1.20 V, A = A_N = 0)", ""]
    for run in runs:
        values = results[run.name]
        if run.deck == "powerup.cir":
            lines.append(
                f"  VDD {run.info['rail']:8s}  VDD pin current {milliamps(values['well_peak'])} peak"
                f" and {milliamps(values['well_held'])} with VA high,"
                f" VA current {milliamps(-values['va_held'])}, VDD reaches {values['vdd_peak']:.3f} V")
    floating = results[f"powerup_x{runs[0].info['drive']}_floating"]
    verdict = floats_up(floating["vdd_held"], CORNERS["typ"][1])
    lines.append(f"  case 3 {'holds' if verdict else 'does not hold'}: floating VDD "
                 f"{'above' if verdict else 'at or below'} {FLOAT_FRACTION:.0%} of 1.20 V")
    lines.append("")
    lines.append(f"VA past the rails by {OVERDRIVE} V (adamp_x4, Y driven, DC)")
    lines.append("")
    for run in runs:
        if run.deck != "overdrive.cir":
            continue
        values = results[run.name]
        lines.append(
            f"  {run.info['corner']:5s}  VA current at VDD {abs(values['va_rail']) * 1e9:.2f} nA"
            f", at VDD + {OVERDRIVE} V {abs(values['va_over']) * 1e9:.2f} nA"
            f", at VSS - {OVERDRIVE} V {abs(values['va_under']) * 1e9:.2f} nA"
            f", VDD pin at VDD + {OVERDRIVE} V {abs(values['well_over']) * 1e9:.3f} nA"
            f" and at VDD + {3 * OVERDRIVE:.1f} V {abs(values['well_far']) * 1e9:.3f} nA")
    return lines


def report_strip(runs, results):
    lines = ["VA current per cell, 10 ns ramps, last of three periods", ""]
    labels = {run.info["drive"]: run.info["label"] for run in runs}
    for drive, text in sorted(labels.items()):
        if text != f"adamp_x{drive}":
            lines.append(f"  {text}")
    if len(lines) > 2:
        lines.append("")
    lines.append(f"  {'run':36s} {'peak':>9s} {'/ ideal':>8s} {'RMS':>9s} {'hand':>9s}"
                 f" {'mean up':>9s} {'C V / T':>9s}  hand agrees")
    rms = {}
    disagreements = []
    for run in runs:
        values = results[run.name]
        info = run.info
        hand = hand_figures(info["load"], info["swing"], RAMP, info["duty"], info["shape"])
        peak = worst_peak(values["peak_out"], values["peak_back"])
        mean = values["charge_ramp"] / RAMP
        agreement = (agrees(mean, hand["mean"])
                     and agrees(values["rms_period"], hand["rms_period"]))
        rms[run.name] = values["rms_period"]
        if not agreement:
            disagreements.append(run.name)
        lines.append(
            f"  {run.name:36s} {milliamps(peak):>9s} {peak / hand['peak']:8.2f}"
            f" {milliamps(values['rms_period']):>9s} {milliamps(hand['rms_period']):>9s}"
            f" {milliamps(mean):>9s} {milliamps(hand['mean']):>9s}  {'yes' if agreement else 'NO'}")

    lines.append("")
    typical = results.get("strip_x4_typ_sine_idle")
    if typical:
        lines.append(f"  architecture's 0.16 mA against the {milliamps(typical['rms_ramp'])} RMS of "
                     f"one sine ramp at typ means VA ramps for "
                     f"{duty_from(0.16e-3, typical['rms_ramp']):.0%} of the period")
    idle = rms["strip_x8_fast_1p65_sine_idle"]
    back = rms["strip_x8_fast_1p65_sine_back_to_back"]
    for label, value in (("with idle time", idle), ("back to back", back)):
        lines.append(f"  {CELLS_PER_SEGMENT} x adamp_x8 on one segment {label}: "
                     f"{milliamps(CELLS_PER_SEGMENT * value)} against {milliamps(STRIP_LIMIT)}, "
                     f"{'passes' if segment_passes(value) else 'fails'}")
    holds = segment_passes(idle) and not segment_passes(back)
    lines.append(f"  case 4 {'holds' if holds else 'does not hold'}")
    return lines, disagreements


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m otadi.study.review", description=__doc__)
    parser.add_argument("--case", action="append", choices=("powerup", "strip"),
                        help="bench to run, repeatable (default both)")
    parser.add_argument("--out", default="build/review", help="run folder")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once (default: the cores this process may use)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error(f"--jobs {arguments.jobs} must be at least 1")
    cases = arguments.case or ["powerup", "strip"]

    try:
        ngspice.kit()
        runs = {"powerup": powerup_runs() if "powerup" in cases else [],
                "strip": strip_runs() if "strip" in cases else []}
        everything = runs["powerup"] + runs["strip"]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            outputs = list(pool.map(
                lambda run: simulate(run, arguments.out), everything))
    except (ReviewError, ngspice.NgspiceError) as error:
        print(f"review: {error}", file=sys.stderr)
        return 1

    results = {run.name: output for run, output in zip(everything, outputs)}
    lines = []
    if runs["powerup"]:
        lines += report_powerup(runs["powerup"], results) + [""]
    disagreements = []
    if runs["strip"]:
        strip_lines, disagreements = report_strip(runs["strip"], results)
        lines += strip_lines
    print("\n".join(lines))
    if disagreements:
        print("review: simulation and hand calculation differ by more than "
              f"{HAND_TOLERANCE:.0%} in " + ", ".join(disagreements), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
