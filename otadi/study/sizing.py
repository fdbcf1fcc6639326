"""Sizing benches for the T-gates and clamps of the adamp family, at schematic level and on extracted clamp variants."""

from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import getpass
import math
import sys
import tempfile
import time
from pathlib import Path

from .. import cells, ngspice
from ..circuit import Cell
from ..schematic import spice

BENCH_DIR = Path(__file__).resolve().parents[2] / "benches" / "sizing"
NETLIST = "cell.spice"
JOBS_MAX = 3

SIZED_CELLS = ("adamp_x1", "adamp_x2", "adamp_x4", "adamp_x8")
TGATE_DEVICES = ("MN_Y", "MP_Y")
TGATE_PORTS = ("A", "A_N", "Y", "VA", "VDD", "VSS")
CLAMP_DEVICES = ("MC_Y", "MC_YN")

# A finger below 0.30 um cannot hold a source/drain contact in a straight diffusion
# (Cont 0.16 um plus 0.07 um of Activ on each side), and the layout generator refuses it.
FINGER_WIDTH_MIN = 0.30
FINGER_WIDTH_MAX = 0.74


class SizingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


@dataclasses.dataclass(frozen=True)
class Clamp:
    fingers: int
    finger_width: float

    def __post_init__(self):
        if self.fingers < 1 or not FINGER_WIDTH_MIN <= self.finger_width <= FINGER_WIDTH_MAX:
            raise ValueError(f"clamp {self} is not drawable")

    @property
    def width(self) -> float:
        return self.fingers * self.finger_width

    def __str__(self) -> str:
        return f"{self.fingers} x {self.finger_width:g} um"


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0),
    "fast": Corner("fast", "mos_ff", 1.32, -40.0),
}

# The design's own clamp is swept as well, whether listed here or not. adamp_x2 has no
# two-finger candidate, since the generator draws 2 x 0.30 um and 2 x 0.40 um there with
# Metal1 below the M1.d area rule.
CLAMP_CANDIDATES = {
    "adamp_x1": [Clamp(1, w) for w in (0.3, 0.35, 0.4, 0.5, 0.6, 0.74)],
    "adamp_x2": [Clamp(1, w) for w in (0.3, 0.4, 0.5, 0.6, 0.74)],
    "adamp_x4": [Clamp(1, w) for w in (0.3, 0.5, 0.74)]
    + [Clamp(2, w) for w in (0.3, 0.4, 0.45, 0.5, 0.6, 0.74)],
    "adamp_x8": [Clamp(2, w) for w in (0.5, 0.74)] + [Clamp(3, w) for w in (0.5, 0.6, 0.74)]
    + [Clamp(4, w) for w in (0.4, 0.45, 0.5, 0.6)],
}

RESISTANCE_CORNERS = ("typ", "slow", "fast")
BOUNCE_CORNERS = ("slow", "fast")
ENERGY_CORNER = "typ"
ENERGY_CELL = "adamp_x4"
TGATE_BENCHES = ("tgate_dc", "tgate_step")

BOUNCE_LIMIT = 0.10
COUPLED_SHARE = 0.30
BOUNCE_RAMP = 10e-9
ENERGY_RAMP = 100e-9
FLAT_TOP = 20e-9
DC_DIFFERENCE = 1e-3
DC_STEP = 5e-3
SMALL_STEP = 20e-3

# Agreement limits of the second simulations and hand figures, as a factor either way.
# A full step drives the T-gate at large signal, which charges faster than the
# small-signal R avg C.
FULL_STEP_FACTOR = 2.0
SMALL_STEP_FACTOR = 1.1
ENERGY_FACTOR = 1.1
BOUNCE_FACTOR = 1.25

# The extracted step runs the signoff bounce decks at the corners of signoff's spec rows.
EXTRACTED_CORNERS = ("slow", "typ")
UNDRIVEN_MAX_PCT = 100 * BOUNCE_LIMIT
DRIVEN_MIN_PCT = 90.0
EXTRACTED = "extracted"

OUTPUTS = {
    "tgate_dc": ("r_avg", "r_peak", "vc_peak", "r_mid"),
    "tgate_step": ("tau_full", "tau_small"),
    "bounce": ("bounce", "driven"),
    "clamp_dc": ("r_clamp",),
    "energy": ("energy", "driven"),
}


# Circuit description

def description(name: str) -> Cell:
    try:
        return cells.cell(name)
    except cells.UnknownCell as error:
        raise SizingError(str(error)) from None


def devices(cell: Cell, names: tuple[str, ...]):
    try:
        return tuple(cell.device(name) for name in names)
    except KeyError as error:
        raise SizingError(error.args[0]) from None


def design_clamp(cell: Cell) -> Clamp:
    sizes = {(device.fingers, device.width) for device in devices(cell, CLAMP_DEVICES)}
    if len(sizes) != 1:
        raise SizingError(f"{cell.name}: clamps {' and '.join(CLAMP_DEVICES)} differ")
    fingers, width = sizes.pop()
    try:
        return Clamp(fingers, width)
    except ValueError as error:
        raise SizingError(f"{cell.name}: {error}") from None


def rated_load(cell: Cell) -> float:
    if not cell.rated_load_pf > 0:
        raise SizingError(f"{cell.name} has no rated load")
    return cell.rated_load_pf * 1e-12


def with_clamp(cell: Cell, clamp: Clamp) -> Cell:
    replaced = tuple(
        dataclasses.replace(device, width=clamp.finger_width, fingers=clamp.fingers)
        if device.name in CLAMP_DEVICES else device
        for device in cell.devices
    )
    return dataclasses.replace(cell, devices=replaced)


def tgate(cell: Cell) -> Cell:
    """The T-gate from VA to Y alone, as a subcircuit of its own."""
    chosen = devices(cell, TGATE_DEVICES)
    for device in chosen:
        nets = {device.drain, device.gate, device.source, device.bulk}
        if not nets <= set(TGATE_PORTS):
            raise SizingError(f"{cell.name}: {device.name} reaches {', '.join(sorted(nets - set(TGATE_PORTS)))}")
    return dataclasses.replace(
        cell, name=f"{cell.name}_tgate", ports=TGATE_PORTS, inputs=("A", "A_N"), outputs=("Y",),
        devices=chosen, functions={"Y": "VA & A"}, legal="", about=f"T-gate of {cell.name} from VA to Y",
    )


def order(clamp: Clamp) -> tuple[float, int]:
    return clamp.width, clamp.fingers


def candidates(name: str) -> list[Clamp]:
    swept = set(CLAMP_CANDIDATES[name]) | {design_clamp(description(name))}
    return sorted(swept, key=order)


def upward(name: str, pick: Clamp) -> list[Clamp]:
    """The candidates from the schematic pick upwards in the sweep's order."""
    swept = candidates(name)
    if pick not in swept:
        raise SizingError(f"{name}: {pick} is not a candidate")
    return swept[swept.index(pick):]


@dataclasses.dataclass(frozen=True)
class Variant:
    """The drawn cell with another clamp, under the cell's own name."""

    cell: str
    clamp: Clamp

    @property
    def name(self) -> str:
        return f"{self.cell}-clamp{self.clamp.fingers}x{self.clamp.finger_width:g}"

    def describe(self) -> Cell:
        return with_clamp(description(self.cell), self.clamp)


@dataclasses.dataclass(frozen=True)
class Run:
    bench: str
    cell: str
    corner: Corner
    clamp: Clamp | None = None

    @property
    def name(self) -> str:
        parts = [self.bench, self.cell, self.corner.name]
        if self.clamp is not None:
            parts.append(f"clamp{self.clamp.fingers}x{self.clamp.finger_width:g}")
        return "-".join(parts)

    def circuit(self) -> Cell:
        cell = description(self.cell)
        if self.bench in TGATE_BENCHES:
            return tgate(cell)
        if self.clamp is None:
            raise SizingError(f"bench {self.bench} needs a clamp")
        return with_clamp(cell, self.clamp)

    def netlist(self) -> str:
        return spice(self.circuit())

    def values(self) -> dict[str, str]:
        load, corner = rated_load(description(self.cell)), self.corner
        values = {
            "section": corner.section,
            "temp": corner.temp,
            "vdd": corner.vdd,
            "subckt": self.circuit().name,
        }
        if self.bench in TGATE_BENCHES:
            values["vmid"] = corner.vdd / 2
        if self.bench == "tgate_dc":
            values |= {"half_dv": DC_DIFFERENCE / 2, "vc_step": DC_STEP}
        elif self.bench == "tgate_step":
            t_step = 0.1e-9
            values |= {
                "load": load,
                "t_step": t_step,
                "t_edge": t_step + 1e-12,
                "v_small": corner.vdd / 2 + SMALL_STEP,
                "v_full_63": (1 - math.exp(-1)) * corner.vdd,
                "v_small_63": corner.vdd / 2 + (1 - math.exp(-1)) * SMALL_STEP,
                "t_print": 2e-12,
                "t_stop": 20e-9,
            }
        elif self.bench == "clamp_dc":
            values["v_limit"] = BOUNCE_LIMIT * corner.vdd
        elif self.bench == "bounce":
            values |= trapezoid(BOUNCE_RAMP)
            values |= {"load_ground": (1 - COUPLED_SHARE) * load, "load_coupled": COUPLED_SHARE * load}
        elif self.bench == "energy":
            values |= trapezoid(ENERGY_RAMP)
            values["load"] = load
        return {key: value if isinstance(value, str) else f"{value:.6g}" for key, value in values.items()}


def trapezoid(ramp: float) -> dict[str, float]:
    start = 1e-9
    return {
        "t_rise_start": start,
        "t_rise_end": start + ramp,
        "t_fall_start": start + ramp + FLAT_TOP,
        "t_fall_end": start + 2 * ramp + FLAT_TOP,
        "t_stop": 2 * start + 2 * ramp + FLAT_TOP + 20e-9,
        "t_print": ramp / 1000,
    }


# Running

def run_deck(run: Run, out: Path, command: str = "ngspice") -> dict[str, float]:
    try:
        netlist, values = run.netlist(), run.values()
    except SizingError as error:
        raise SizingError(f"{run.name}: {error}") from None
    return ngspice.run(out / run.name, BENCH_DIR / f"{run.bench}.cir", values, OUTPUTS[run.bench],
                       {NETLIST: netlist}, command)


def plan(corners: list[str]) -> list[Run]:
    runs = []
    for corner_name in corners:
        corner = CORNERS[corner_name]
        for name in SIZED_CELLS:
            if corner_name in RESISTANCE_CORNERS:
                runs.append(Run("tgate_dc", name, corner))
                runs.append(Run("tgate_step", name, corner))
            if corner_name in BOUNCE_CORNERS:
                runs += [Run("bounce", name, corner, clamp) for clamp in candidates(name)]
                runs.append(Run("clamp_dc", name, corner, design_clamp(description(name))))
        if corner_name == ENERGY_CORNER:
            runs.append(Run("energy", ENERGY_CELL, corner, design_clamp(description(ENERGY_CELL))))
    return runs


def run_all(runs: list[Run], out: Path, jobs: int) -> tuple[dict[Run, dict[str, float]], list[str]]:
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_deck, run, out): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            run = futures[future]
            try:
                results[run] = future.result()
                print(f"done {run.name}", file=sys.stderr, flush=True)
            except (SizingError, ngspice.NgspiceError) as error:
                failures.append(str(error))
                print(f"FAILED {error}", file=sys.stderr, flush=True)
    return results, failures


def picks(results: dict[Run, dict[str, float]]) -> dict[str, Clamp]:
    """The schematic pick of each cell whose sweep has one."""
    found = {}
    for name in SIZED_CELLS:
        pick = choose_clamp(schematic_sweep(results, name))
        if pick is not None:
            found[name] = pick
    return found


def run_variant(variant: Variant, folder: Path, command: str = "ngspice") -> dict[str, dict[str, float]]:
    """signoff's drawn checks, signoff extract and the bounce deck at each extracted corner, on one drawn variant."""
    from . import fingers, strip

    fingers.checked(variant, folder)
    netlists = folder / "netlist"
    fingers.extract(variant.name, folder, variant.cell, netlists)
    figures = {}
    for run in strip.bounce_runs([variant.cell], netlists, list(EXTRACTED_CORNERS)):
        figures[run.info["corner"]] = strip.simulate(run, folder / "bounce", command)
    return figures


def run_extracted(variants: list[Variant], out: Path, jobs: int,
                  command: str = "ngspice") -> tuple[dict[Variant, dict], list[str]]:
    # fingers reaches otadi.study.quiet, which imports this module
    from . import fingers, strip

    results, failures = {}, []
    folders = {variant: out / EXTRACTED / variant.name for variant in variants}

    # Every variant drawn before any check
    drawn = []
    for variant in variants:
        try:
            fingers.draw(variant.name, folders[variant], lambda name, variant=variant: variant.describe(),
                         [variant.cell])
            drawn.append(variant)
        except fingers.FingerError as error:
            failures.append(str(error))
            print(f"FAILED {error}", file=sys.stderr, flush=True)

    # Checks, extraction and bounce, one variant a worker
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_variant, variant, folders[variant], command): variant for variant in drawn}
        for future in concurrent.futures.as_completed(futures):
            variant = futures[future]
            try:
                results[variant] = future.result()
                print(f"done {variant.name} extracted", file=sys.stderr, flush=True)
            except (fingers.FingerError, strip.StripError, ngspice.NgspiceError) as error:
                text = str(error) if str(error).startswith(f"{variant.name}:") else f"{variant.name}: {error}"
                failures.append(text)
                print(f"FAILED {text}", file=sys.stderr, flush=True)
    return results, failures


# Checks

def bounce_passes(bounce: float, vdd: float) -> bool:
    return bounce <= BOUNCE_LIMIT * vdd


def within_factor(measured: float, expected: float, factor: float) -> bool:
    if measured <= 0 or expected <= 0:
        return False
    return 1 / factor <= measured / expected <= factor


def choose_clamp(sweep: dict[Clamp, dict[str, tuple[float, float]]], corners=BOUNCE_CORNERS) -> Clamp | None:
    """Smallest clamp from which every wider candidate passes at every corner.

    sweep maps each clamp to {corner: (bounce, vdd)}. A candidate that lacks a corner
    counts as failing.
    """
    # The bounce need not fall monotonically with width, so a narrow clamp that
    # passes below a wider one that fails is not taken.
    chosen = None
    for clamp in sorted(sweep, key=lambda clamp: (clamp.width, clamp.fingers), reverse=True):
        by_corner = sweep[clamp]
        if all(corner in by_corner and bounce_passes(*by_corner[corner]) for corner in corners):
            chosen = clamp
        else:
            break
    return chosen


def extracted_figure(figures: dict, clamp: Clamp, corner: str) -> float:
    value = figures.get(clamp, {}).get(corner)
    if value is None:
        raise SizingError(f"{clamp} has no extracted figure at {corner}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{clamp} at {corner}: extracted figure {value!r} is not a number")
    return float(value)


def choose_extracted(pick: Clamp, swept: list[Clamp], figures: dict[Clamp, dict[str, float]],
                     corners=EXTRACTED_CORNERS) -> Clamp | None:
    """Smallest clamp from the schematic pick upwards from which every wider candidate
    keeps the extracted undriven rail within the limit at every corner.

    figures maps each clamp to {corner: undriven rail in % of VDD}. Every candidate from
    the pick upwards needs a figure at every corner, or the choice is refused.
    """
    ordered = sorted(swept, key=order)
    if pick not in ordered:
        raise SizingError(f"the pick {pick} is not a candidate")
    above = ordered[ordered.index(pick):]
    passes = {clamp: all(extracted_figure(figures, clamp, corner) <= UNDRIVEN_MAX_PCT for corner in corners)
              for clamp in above}
    chosen = None
    for clamp in reversed(above):
        if not passes[clamp]:
            break
        chosen = clamp
    return chosen


def energy_by_hand(r_avg: float, load: float, vdd: float, ramp: float) -> float:
    # Constant current C V / T through R(v) on both ramps, valid while R C << T.
    return 2 * load**2 * vdd**2 * r_avg / ramp


def bounce_by_hand(r_clamp: float, load: float, vdd: float, ramp: float) -> float:
    # The coupled share of the load drives C_c VDD / T into the clamp, and the rail
    # settles towards that current times R with the time constant R C of the whole load.
    current = COUPLED_SHARE * load * vdd / ramp
    return current * r_clamp * (1 - math.exp(-ramp / (r_clamp * load)))


# Report

def table(title: str, header: list[str], rows: list[list[str]]) -> str:
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    lines = [title, "  ".join(h.ljust(w) for h, w in zip(header, widths))]
    lines.append("  ".join("-" * w for w in widths))
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)) for row in rows]
    return "\n".join(lines) + "\n"


def schematic_sweep(results: dict[Run, dict[str, float]], name: str) -> dict[Clamp, dict[str, tuple[float, float]]]:
    sweep = {}
    for clamp in candidates(name):
        for corner in BOUNCE_CORNERS:
            result = results.get(Run("bounce", name, CORNERS[corner], clamp))
            if result:
                sweep.setdefault(clamp, {})[corner] = (result["bounce"], CORNERS[corner].vdd)
    return sweep


def extracted_report(name: str, pick: Clamp, sweep: dict, extracted: dict, design: Clamp) -> tuple[list[str], list[str]]:
    """The extracted step of one cell: its table, its choice against the design."""
    text, failures = [], []
    above = upward(name, pick)
    undriven = {}
    rows = []
    for clamp in above:
        figures = extracted.get(Variant(name, clamp), {})
        row = [str(clamp), f"{clamp.width:.2f}"]
        row += [f"{sweep[clamp][corner][0] * 1e3:.1f}" if corner in sweep.get(clamp, {}) else "not run"
                for corner in BOUNCE_CORNERS]
        for corner in EXTRACTED_CORNERS:
            values = figures.get(corner)
            if values is None:
                row.append("not run")
                continue
            undriven.setdefault(clamp, {})[corner] = values.get("undriven_pct")
            try:
                row.append(f"{values['undriven_pct']:.2f} "
                           f"{'pass' if values['undriven_pct'] <= UNDRIVEN_MAX_PCT else 'FAIL'}")
            except (KeyError, TypeError, ValueError):
                row.append("garbled")
            driven = values.get("driven_pct")
            if not isinstance(driven, (int, float)) or not driven >= DRIVEN_MIN_PCT:
                failures.append(f"{Variant(name, clamp).name} {corner}: driven rail at {driven!r}% of VDD, "
                                f"below {DRIVEN_MIN_PCT:g}%")
        rows.append(row)
    text.append(table(f"Undriven rail of {name} with the clamp from the sweep's pick upwards, extracted, "
                      f"signoff bounce deck",
                      ["clamp", "width um"] + [f"schematic {c} mV" for c in BOUNCE_CORNERS]
                      + [f"extracted {c} % of VDD" for c in EXTRACTED_CORNERS], rows))
    try:
        chosen = choose_extracted(pick, candidates(name), undriven)
    except SizingError as error:
        failures.append(f"{name}: clamp not chosen, {error}")
        text.append(f"{name} clamp: not chosen, {error}\n")
        return text, failures
    if chosen is None:
        failures.append(f"{name}: no clamp from the sweep's pick {pick} upwards keeps the extracted undriven rail "
                        f"within {UNDRIVEN_MAX_PCT:g}% of VDD")
        text.append(f"{name} clamp: none from {pick} upwards passes extracted\n")
    elif chosen != design:
        failures.append(f"{name}: the extracted step chose {chosen} above the sweep's pick {pick}, "
                        f"the design has {design}")
        text.append(f"{name} clamp: {chosen} chosen, differs from the design's {design}\n")
    else:
        text.append(f"{name} clamp: {chosen} ({chosen.width:.2f} um), the sweep's pick {pick} and the extracted "
                    f"step, as in the design\n")
    return text, failures


def report(results: dict[Run, dict[str, float]], corners: list[str],
           extracted: dict | None = None) -> tuple[str, list[str]]:
    """extracted maps each Variant to {corner: {"undriven_pct", "driven_pct"}}, or is None without that step."""
    text, failures = [], []
    described = {name: description(name) for name in SIZED_CELLS}
    loads = {name: rated_load(cell) for name, cell in described.items()}
    designs = {name: design_clamp(cell) for name, cell in described.items()}

    def get(bench, cell, corner, clamp=None):
        return results.get(Run(bench, cell, CORNERS[corner], clamp))

    rows = []
    for name, cell in described.items():
        nfet, pfet = devices(cell, TGATE_DEVICES)
        rows.append([name, f"{nfet.fingers} x {nfet.width:g} um", f"{pfet.fingers} x {pfet.width:g} um",
                     f"{loads[name] * 1e12:g}", str(designs[name])])
    text.append(table("Cells from the circuit description in otadi/cells",
                      ["cell", "T-gate nFET", "T-gate pFET", "rated load pF", "design clamp"], rows))

    rows = []
    for name in SIZED_CELLS:
        for corner in corners:
            dc = get("tgate_dc", name, corner)
            if dc:
                rows.append([name, corner, f"{dc['r_avg']:.0f}", f"{dc['r_peak']:.0f}",
                             f"{dc['vc_peak']:.3f}", f"{dc['r_mid']:.0f}"])
    if rows:
        text.append(table("T-gate resistance (bench tgate_dc)",
                          ["cell", "corner", "R avg ohm", "R peak ohm", "at Vc V", "R at VDD/2 ohm"], rows))

    rows = []
    for name in SIZED_CELLS:
        for corner in corners:
            dc, step = get("tgate_dc", name, corner), get("tgate_step", name, corner)
            if not (dc and step):
                continue
            full_expected, small_expected = dc["r_avg"] * loads[name], dc["r_mid"] * loads[name]
            full_ok = within_factor(step["tau_full"], full_expected, FULL_STEP_FACTOR)
            small_ok = within_factor(step["tau_small"], small_expected, SMALL_STEP_FACTOR)
            rows.append([name, corner, f"{step['tau_full'] * 1e9:.3f}", f"{full_expected * 1e9:.3f}",
                         f"{step['tau_full'] / full_expected:.2f}", f"{step['tau_small'] * 1e9:.3f}",
                         f"{small_expected * 1e9:.3f}", f"{step['tau_small'] / small_expected:.2f}",
                         "pass" if full_ok and small_ok else "FAIL"])
            if not full_ok:
                failures.append(f"{name} {corner}: full-step tau is not within {FULL_STEP_FACTOR} of R avg C")
            if not small_ok:
                failures.append(f"{name} {corner}: small-step tau is not within {SMALL_STEP_FACTOR} of R mid C")
    if rows:
        text.append(table("Step response against the DC resistance (bench tgate_step)",
                          ["cell", "corner", "tau full ns", "R avg C ns", "ratio",
                           "tau small ns", "R mid C ns", "ratio", "check"], rows))

    for name in SIZED_CELLS:
        sweep = schematic_sweep(results, name)
        if not sweep:
            continue
        rows = []
        for clamp in sorted(sweep, key=order):
            row = [str(clamp), f"{clamp.width:.2f}"]
            for corner in BOUNCE_CORNERS:
                if corner in sweep[clamp]:
                    bounce, vdd = sweep[clamp][corner]
                    row.append(f"{bounce * 1e3:.1f} {'pass' if bounce_passes(bounce, vdd) else 'FAIL'}")
                else:
                    row.append("not run")
            rows.append(row)
        text.append(table(f"Undriven-rail bounce of {name}, {loads[name] * 1e12:g} pF, "
                          f"{BOUNCE_RAMP * 1e9:g} ns ramps (bench bounce)",
                          ["clamp", "width um"] + [f"{c} peak mV" for c in BOUNCE_CORNERS], rows))
        if not all(corner in corners for corner in BOUNCE_CORNERS):
            text.append(f"{name} clamp not chosen, the choice needs both slow and fast\n")
            continue
        pick = choose_clamp(sweep)
        if pick is None:
            failures.append(f"{name}: no clamp candidate keeps the bounce within {BOUNCE_LIMIT:.0%} of VDD")
            text.append(f"{name} clamp: none passes\n")
            continue
        if extracted is None:
            if designs[name] in upward(name, pick):
                text.append(f"{name} clamp: the sweep picks {pick} as the lower bound, the design's "
                            f"{designs[name]} lies at or above it, and --extracted makes the choice\n")
            else:
                failures.append(f"{name}: the design's {designs[name]} lies below the sweep's pick {pick}")
                text.append(f"{name} clamp: the design's {designs[name]} lies below the sweep's pick {pick}\n")
            continue
        text_lines, cell_failures = extracted_report(name, pick, sweep, extracted, designs[name])
        text += text_lines
        failures += cell_failures

    rows = []
    for name in SIZED_CELLS:
        for corner in BOUNCE_CORNERS:
            clamp_dc = get("clamp_dc", name, corner, designs[name])
            bounce = get("bounce", name, corner, designs[name])
            if not (clamp_dc and bounce):
                continue
            vdd = CORNERS[corner].vdd
            expected = bounce_by_hand(clamp_dc["r_clamp"], loads[name], vdd, BOUNCE_RAMP)
            ok = within_factor(bounce["bounce"], expected, BOUNCE_FACTOR)
            rows.append([name, corner, str(designs[name]), f"{clamp_dc['r_clamp']:.0f}",
                         f"{bounce['bounce'] * 1e3:.1f}", f"{expected * 1e3:.1f}",
                         f"{bounce['bounce'] / expected:.2f}",
                         "pass" if ok else "FAIL"])
            if not ok:
                failures.append(f"{name} {corner}: bounce {bounce['bounce']:.3g} V is not within "
                                f"{BOUNCE_FACTOR} of the hand figure {expected:.3g} V")
    if rows:
        text.append(table("Bounce of the design clamp against its resistance (bench clamp_dc)",
                          ["cell", "corner", "clamp", "R clamp ohm", "bounce mV", "hand mV", "ratio", "check"],
                          rows))

    energy = get("energy", ENERGY_CELL, ENERGY_CORNER, designs[ENERGY_CELL])
    if energy:
        load, corner = loads[ENERGY_CELL], CORNERS[ENERGY_CORNER]
        dc = get("tgate_dc", ENERGY_CELL, ENERGY_CORNER)
        row = [ENERGY_CELL, corner.name, f"{load * 1e12:g}", f"{ENERGY_RAMP * 1e9:g}",
               f"{energy['energy'] * 1e15:.1f}"]
        if dc:
            expected = energy_by_hand(dc["r_avg"], load, corner.vdd, ENERGY_RAMP)
            ok = within_factor(energy["energy"], expected, ENERGY_FACTOR)
            row += [f"{expected * 1e15:.1f}", f"{energy['energy'] / expected:.3f}", "pass" if ok else "FAIL"]
            if not ok:
                failures.append(f"energy {energy['energy']:.3g} J is not within {ENERGY_FACTOR} of {expected:.3g} J")
        else:
            row += ["no tgate_dc run", "", ""]
        text.append(table("Energy per cycle from the VA source (bench energy)",
                          ["cell", "corner", "load pF", "ramp ns", "energy fJ", "2 C^2 V^2 R avg / T fJ",
                           "ratio", "check"], [row]))
    return "\n".join(text), failures


def main(argv: list[str] | None = None) -> int:
    default_out = Path(tempfile.gettempdir()) / f"otadi-sizing-{getpass.getuser()}"
    parser = argparse.ArgumentParser(prog="python -m otadi.study.sizing", description=__doc__)
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help="corner to run, repeatable (default: all)")
    parser.add_argument("--out", type=Path, default=default_out, help=f"run folder (default {default_out})")
    parser.add_argument("--jobs", type=int, default=JOBS_MAX, choices=range(1, JOBS_MAX + 1),
                        help=f"ngspice and signoff processes at once (default {JOBS_MAX})")
    parser.add_argument("--extracted", action="store_true",
                        help="draw, check and extract each clamp from the sweep's pick upwards and run the "
                             "signoff bounce deck on it at slow and typ, which makes the choice")
    args = parser.parse_args(argv)
    corners = [name for name in CORNERS if name in (args.corner or CORNERS)]
    if args.extracted and not all(corner in corners for corner in BOUNCE_CORNERS):
        parser.error(f"--extracted needs the sweep at {' and '.join(BOUNCE_CORNERS)}")

    start = time.monotonic()
    try:
        ngspice.kit()
        runs = plan(corners)
    except (SizingError, ngspice.NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    results, failures = run_all(runs, args.out, args.jobs)
    print(f"{len(results)} of {len(runs)} schematic runs parsed in {time.monotonic() - start:.1f} s",
          file=sys.stderr, flush=True)

    extracted = None
    if args.extracted:
        variants = [Variant(name, clamp) for name, pick in picks(results).items() for clamp in upward(name, pick)]
        extracted, extracted_failures = run_extracted(variants, args.out, args.jobs)
        failures += extracted_failures
    text, check_failures = report(results, corners, extracted)
    print(text)
    print(f"{len(results)} of {len(runs)} runs parsed"
          + (f", {len(extracted)} extracted variants run" if extracted is not None else "")
          + f" in {time.monotonic() - start:.1f} s, folders under {args.out}")
    for failure in failures + check_failures:
        print(f"FAIL {failure}")
    return 1 if failures or check_failures else 0


if __name__ == "__main__":
    sys.exit(main())
