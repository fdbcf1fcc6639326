"""The conventional row: the lowest energy over the drive family at each T, VA energy plus split_x1's VDD energy."""

from __future__ import annotations

import argparse
import csv
import io
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..char import CORNERS
from .. import files
from ..files import together
from . import fit
from .energy import FAMILY, FAMILY_LOADS, SLOPES
from .noise import CYCLE as NOISE_CYCLE
from .sweep import LOW_WINDOW

FITTED_LOAD = 0.5
REPORT_CORNERS = ("typ", "slow")
SPLIT_COLUMN = "split_vdd_energy_bit_fj_activity_0.5"
IDLE_COLUMN = "split_idle_nw"
PAPER_SLOPE = -0.5
TABLE = "conventional.csv"
FITS = "conventional.fit.csv"
SAME_RAMP = 1e-6
MODEL_COLUMNS = ("resistance_ohm", "capacitance_ff", "leakage_low_nw", "leakage_high_nw")

HEADER = ("corner", "wave", "load_pf", "ramp_ns", *(f"{drive}_fj" for drive in FAMILY), "lowest", "envelope_fj",
          "model_lowest", "model_fj", "tau_ns", "region")
FIT_HEADER = ("corner", "wave", "load_pf", "fitted", *(f"splitter_{drive}_fj" for drive in FAMILY),
              *(f"splitter_{drive}_idle_nw" for drive in FAMILY), "splitter_fixed_fj", "splitter_per_drive_fj",
              "lowest", "first_ns", "last_ns", "points", "measured",
              "expected", "continuous", "paper", "miss")

# Regions of a point outside the window
NOT_BRACKETED = "not bracketed"
BELOW = "below 10 R*C"
LEAKAGE = "leakage-bound"
PAST = "past the window"
WINDOW = "window"
NOT_FITTED = "not fitted"


class ConventionalError(Exception):
    """One line naming the file, cell, corner or point."""


# Inputs

def read_rows(path: Path, needed: tuple, writer: str) -> list[dict]:
    try:
        return files.table(path, needed, writer)
    except files.TableError as error:
        raise ConventionalError(str(error)) from None


def number(text, what: str, positive: bool = False) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ConventionalError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise ConventionalError(f"{what}: {text!r} is not a {'positive' if positive else 'finite'} number")
    return value


def one(table: list[dict], path: Path, what: str, **match) -> dict:
    found = [row for row in table if all(row.get(key) == value for key, value in match.items())]
    if len(found) != 1:
        raise ConventionalError(f"{path}: {len(found)} rows of {what}, expected one")
    return found[0]


@dataclass(frozen=True)
class Splitter:
    """split_x1's own VDD energy per bit at activity 0.5 over the noise bench's cycle in J, and its mean
    VDD power in W over the cycles in which the bit does not change."""

    bit: float
    idle: float

    @property
    def switching(self) -> float:
        return self.bit - self.idle * NOISE_CYCLE

    def energy(self, ramp: float) -> float:
        """Per bit over a cycle of the sweep, two ramps and the low window, with the idle power over it."""
        return self.switching + self.idle * (2 * ramp + LOW_WINDOW * 1e-9)


def splitter_energies(noise: Path, corner: str) -> dict[str, Splitter]:
    """split_x1 beside each driver in the noise bench."""
    table = read_rows(noise, ("driver", "corner", SPLIT_COLUMN, IDLE_COLUMN), "python -m otadi.study.noise")
    found = {}
    for drive in FAMILY:
        row = one(table, noise, f"{drive} at {corner}", driver=drive, corner=corner)
        bit = number(row[SPLIT_COLUMN], f"{noise}: {drive} at {corner} {SPLIT_COLUMN}", positive=True)
        idle = number(row[IDLE_COLUMN], f"{noise}: {drive} at {corner} {IDLE_COLUMN}")
        found[drive] = Splitter(bit * 1e-15, idle * 1e-9)
    return found


def models(slopes: Path, corner: str, wave: str, load: float) -> dict[str, fit.Model]:
    """Each drive's model from the R, C and leakage that its sweep took from the extracted cell."""
    table = read_rows(slopes, ("cell", "corner", "wave", "load_pf", "coupling", *MODEL_COLUMNS),
                      "python -m otadi.study.energy")
    found = {}
    for drive in FAMILY:
        what = f"{drive} at {corner}, {wave}, {load:g} pF"
        row = one(table, slopes, what, cell=drive, corner=corner, wave=wave, load_pf=f"{load:g}", coupling="0")
        resistance, capacitance, low, high = (number(row[column], f"{slopes}: {what} {column}")
                                              for column in MODEL_COLUMNS)
        try:
            found[drive] = fit.Model(wave=wave, resistance=resistance, capacitance=capacitance * 1e-15,
                                     vdd=CORNERS[corner].vdd, leakage_low=low * 1e-9, leakage_high=high * 1e-9,
                                     low_window=LOW_WINDOW * 1e-9)
        except fit.FitError as error:
            raise ConventionalError(f"{slopes}: {what}: {error}") from None
    return found


def sweeps(folder: Path, corner: str, wave: str, load: float) -> dict[str, list[tuple[float, float]]]:
    """Each drive's (T s, cycle energy J) points."""
    found = {}
    for drive in FAMILY:
        try:
            path = folder / f"{drive}_{corner}_{load:g}pF.csv"
            found[drive] = sorted(fit.read_points(path, drive, corner, wave, 0.0))
        except fit.FitError as error:
            raise ConventionalError(str(error)) from None
    return found


# Envelope

@dataclass(frozen=True)
class Point:
    ramp: float
    totals: dict
    lowest: str
    model_totals: dict
    model_lowest: str
    tau: float
    region: str

    @property
    def envelope(self) -> float:
        return self.totals[self.lowest]

    @property
    def modelled(self) -> float:
        return self.model_totals[self.model_lowest]


@dataclass(frozen=True)
class Envelope:
    label: str
    points: tuple
    splitter: dict
    window: tuple
    measured: float | None
    expected: float | None
    continuous: float | None
    miss: str

    @property
    def first(self) -> float | None:
        return self.window[0].ramp if self.window else None

    @property
    def last(self) -> float | None:
        return self.window[-1].ramp if self.window else None


def common_ramps(points: dict, label: str) -> list[float]:
    """The ramps that every drive's sweep holds, within a relative 1e-6."""
    first, *others = points.values()
    ramps = [ramp for ramp, _ in first
             if all(any(abs(other / ramp - 1) <= SAME_RAMP for other, _ in rest) for rest in others)]
    if len(ramps) < 2:
        raise ConventionalError(f"{label}: the drives' sweeps share {len(ramps)} ramps, fewer than two")
    return ramps


def at(points: list, ramp: float) -> float:
    return next(energy for other, energy in points if abs(other / ramp - 1) <= SAME_RAMP)


def splitter_line(energies: dict) -> tuple[float, float]:
    """Least-squares fixed part and part per unit of drive of the splitter's energy, in J."""
    drives = np.array([float(drive.rsplit("_x", 1)[1]) for drive in energies])
    per_drive, fixed = np.polyfit(drives, np.array(list(energies.values())), 1)
    return float(fixed), float(per_drive)


def continuous(ramps, smallest: fit.Model, splitter: dict):
    """Energy of the best size of a continuous family whose drive d has the smallest drive's R*C over d.

    With the adiabatic energy E1/d and the splitter's a + b d, the best d is sqrt(E1 / b), which gives
    a + 2 sqrt(b E1). The drives' own output capacitance and leakage are left out."""
    found = []
    for ramp in ramps:
        fixed, per_drive = splitter_line({drive: part.energy(ramp) for drive, part in splitter.items()})
        if not per_drive > 0:
            return None
        found.append(fixed + 2 * math.sqrt(per_drive * float(smallest.adiabatic(ramp))))
    return np.array(found)


def unleaked(model: fit.Model, splitter: Splitter, ramp: float) -> bool:
    """The row's energy less leakage is at least ten times the leakage of driver and splitter."""
    leakage = float(model.leakage(ramp)) + splitter.idle * (2 * ramp + LOW_WINDOW * 1e-9)
    return float(model.adiabatic(ramp)) + splitter.switching >= fit.LEAKAGE_SHARE * leakage


def envelope(points: dict, model: dict, splitter: dict, label: str, fitted: bool = True) -> Envelope:
    """The lowest total over the family at each shared ramp, and its fit where the family brackets the optimum."""
    ramps = common_ramps(points, label)
    ends = (FAMILY[0], FAMILY[-1])
    found = []
    started = ended = False
    for ramp in ramps:
        totals = {drive: at(points[drive], ramp) + splitter[drive].energy(ramp) for drive in FAMILY}
        for drive, total in totals.items():
            if not (math.isfinite(total) and total > 0):
                raise ConventionalError(f"{label}, {drive}, T = {ramp * 1e9:g} ns: energy {total * 1e15:g} fJ "
                                        "with the splitter is not positive")
        lowest = min(FAMILY, key=lambda drive: totals[drive])
        model_totals = {drive: float(model[drive].energy(ramp)) + splitter[drive].energy(ramp) for drive in FAMILY}
        model_lowest = min(FAMILY, key=lambda drive: model_totals[drive])
        tau = model[lowest].tau

        # region
        reasons = []
        if lowest in ends:
            reasons.append(NOT_BRACKETED)
        if ramp < fit.START * tau * (1 - fit.ROUNDING):
            reasons.append(BELOW)
        if not unleaked(model[lowest], splitter[lowest], ramp):
            reasons.append(LEAKAGE)
        if not fitted:
            region = ", ".join(reasons) or NOT_FITTED
        elif not reasons and not ended:
            started, region = True, WINDOW
        else:
            ended = ended or started
            region = ", ".join(reasons) or PAST
        found.append(Point(ramp, totals, lowest, model_totals, model_lowest, tau, region))

    window = tuple(point for point in found if point.region == WINDOW)
    if not fitted:
        return Envelope(label, tuple(found), splitter, (), None, None, None, "")
    measured = expected = slope = None
    if len(window) >= 2:
        window_ramps = [point.ramp for point in window]
        measured = fit.log_slope(window_ramps, [point.envelope for point in window])
        expected = fit.log_slope(window_ramps, [point.modelled for point in window])
        best = continuous(window_ramps, model[FAMILY[0]], splitter)
        slope = None if best is None else fit.log_slope(window_ramps, best)
    return Envelope(label, tuple(found), splitter, window, measured, expected, slope, miss(found, window, measured,
                                                                                         expected))


def miss(found: list, window: tuple, measured, expected) -> str:
    if not window:
        if not any(NOT_BRACKETED not in point.region for point in found):
            members = sorted({point.lowest for point in found}, key=FAMILY.index)
            return f"the family does not bracket the optimum at any T, the lowest is {' or '.join(members)}"
        return "where the family brackets the optimum, T is below 10 R*C or leakage-bound"
    reasons = []
    span = window[-1].ramp / window[0].ramp
    if span < fit.DECADE * (1 - fit.ROUNDING):
        reasons.append(f"the window from {window[0].ramp * 1e9:g} ns to {window[-1].ramp * 1e9:g} ns spans "
                       f"{span:.3g} times in T, less than a decade")
    if len(window) < fit.POINTS_MIN:
        reasons.append(f"the window holds {len(window)} points, fewer than {fit.POINTS_MIN}")
    if measured is not None and not reasons and abs(measured - expected) > fit.LIMIT:
        reasons.append(f"measured {measured:.3f} is {measured - expected:+.3f} from the expected {expected:.3f}, "
                       f"more than {fit.LIMIT:g}")
    return " and ".join(reasons)


def lowest_spans(result: Envelope) -> str:
    """Which drive is lowest over which ramps, as 'adamp_x8 0.5 to 13.9 ns; ...'."""
    spans = []
    for point in result.points:
        if spans and spans[-1][0] == point.lowest:
            spans[-1][2] = point.ramp
        else:
            spans.append([point.lowest, point.ramp, point.ramp])
    return "; ".join(f"{drive} {first * 1e9:.4g} to {last * 1e9:.4g} ns" for drive, first, last in spans)


# The row

def rows(folder: Path, corners=REPORT_CORNERS) -> list[tuple[str, str, float, Envelope]]:
    results = []
    for corner in corners:
        splitter = splitter_energies(folder / "noise.csv", corner)
        for load in FAMILY_LOADS:
            for wave in fit.WAVES:
                label = f"conventional at {corner}, {wave}, {load:g} pF"
                result = envelope(sweeps(folder, corner, wave, load), models(folder / SLOPES, corner, wave, load),
                                  splitter, label, fitted=load == FITTED_LOAD)
                results.append((corner, wave, load, result))
    return results


def optional(figure, scale: float, form: str) -> str:
    return "" if figure is None else format(figure * scale, form)


def table(results) -> str:
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(HEADER)
    for corner, wave, load, result in results:
        for point in result.points:
            writer.writerow([corner, wave, f"{load:g}", f"{point.ramp * 1e9:.6g}",
                             *(f"{point.totals[drive] * 1e15:.6g}" for drive in FAMILY), point.lowest,
                             f"{point.envelope * 1e15:.6g}", point.model_lowest, f"{point.modelled * 1e15:.6g}",
                             f"{point.tau * 1e9:.5g}", point.region])
    return out.getvalue()


def fit_table(results) -> str:
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(FIT_HEADER)
    for corner, wave, load, result in results:
        fixed, per_drive = splitter_line({drive: part.bit for drive, part in result.splitter.items()})
        fitted = load == FITTED_LOAD
        writer.writerow([corner, wave, f"{load:g}", "yes" if fitted else "no, reported",
                         *(f"{result.splitter[drive].bit * 1e15:.5g}" for drive in FAMILY),
                         *(f"{result.splitter[drive].idle * 1e9:.4g}" for drive in FAMILY), f"{fixed * 1e15:.4g}",
                         f"{per_drive * 1e15:.4g}", lowest_spans(result), optional(result.first, 1e9, ".5g"),
                         optional(result.last, 1e9, ".5g"), str(len(result.window)) if fitted else "",
                         optional(result.measured, 1, ".4f"), optional(result.expected, 1, ".4f"),
                         optional(result.continuous, 1, ".4f"), f"{PAPER_SLOPE:g}" if fitted else "", result.miss])
    return out.getvalue()


def summary(results) -> list[str]:
    lines = []
    for corner, wave, load, result in results:
        lines.append(f"{result.label}: lowest {lowest_spans(result)}")
        if load != FITTED_LOAD:
            lines.append(f"{result.label}: reported, not fitted")
            continue
        if result.measured is not None:
            lines.append(f"{result.label}: slope {result.measured:.3f} from {result.first * 1e9:.4g} ns to "
                         f"{result.last * 1e9:.4g} ns ({len(result.window)} points), expected "
                         f"{result.expected:.3f}, continuous sizes {optional(result.continuous, 1, '.3f') or 'none'}"
                         f", paper {PAPER_SLOPE:g}")
        if result.miss:
            lines.append(f"{result.label}: miss, {result.miss}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m otadi.study.conventional", description=__doc__)
    parser.add_argument("--out", default="build/study", help="folder of make study")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out)
    for name in (TABLE, FITS):
        (folder / name).unlink(missing_ok=True)
    try:
        results = rows(folder)
        together(folder, [(TABLE, lambda path: path.write_text(table(results))),
                          (FITS, lambda path: path.write_text(fit_table(results)))])
    except (ConventionalError, fit.FitError, OSError) as error:
        print(f"conventional: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(results)))
    print("conventional: split_x1's own VDD energy per bit at activity 0.5 from the noise bench, with its idle power "
          "over the sweep's cycle, is added to every point; the losses of the power-clock generator are excluded")
    print(f"wrote {folder / TABLE} and {folder / FITS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
