"""Energy per cycle of a T-gate driver against ramp time, and the slope fit of the energy sweep."""

from __future__ import annotations

import csv
import io
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np

WAVES = ("trapezoid", "sine")
# E = (RC/T) C V^2, equation 4 of Athas, Svensson et al., section II.
PAPER_SLOPE = -1.0
LIMIT = 0.05
START = 10.0
LEAKAGE_SHARE = 10.0
DECADE = 10.0
POINTS_MIN = 3

# A ramp read in ns and a tau made from R*C in SI units can fall one rounding
# step either side of an edge that the sweep puts exactly at 10 tau or a decade.
ROUNDING = 1e-9

HEADER = ("cell", "corner", "wave", "load_pf", "coupling", "ramp_ns", "va_fj", "vdd_fj", "inputs_fj", "energy_fj")
NUMBERS = HEADER[3:]
SUM_RELATIVE = 1e-6
SUM_ABSOLUTE_FJ = 1e-9


class FitError(Exception):
    pass


def _ns(ramp: float) -> str:
    return f"{ramp * 1e9:g} ns"


def _ratio(wave: str, ramp, tau: float):
    if wave not in WAVES:
        raise FitError(f"wave {wave!r} is neither {' nor '.join(WAVES)}")
    if not (math.isfinite(tau) and tau > 0):
        raise FitError(f"tau {tau!r} is not a positive time")
    ratio = np.asarray(ramp, dtype=float) / tau
    if not np.all(np.isfinite(ratio) & (ratio > 0)):
        raise FitError(f"ramp {ramp!r} is not a positive time")
    return ratio


def _sine_terms(ratio):
    """k = pi tau / T, exp(-T / tau) and the two terms of the sine ramp's energy over C V^2."""
    k = np.pi / ratio
    settled = np.exp(-ratio)
    driven = np.pi / 8 * k / (1 + k ** 2)
    transient = k ** 4 * (1 + settled) / (4 * (1 + k ** 2) ** 2)
    return k, settled, driven, transient


def ramp_energy(wave: str, ramp, resistance: float, capacitance: float, vdd: float):
    """Energy in R while one ramp of length `ramp` charges C from 0 to VDD, settling after it included."""
    ratio = _ratio(wave, ramp, resistance * capacitance)
    if wave == "trapezoid":
        shape = (ratio + np.expm1(-ratio)) / ratio ** 2
    else:
        _, _, driven, transient = _sine_terms(ratio)
        shape = driven + transient
    return capacitance * vdd ** 2 * shape


def local_slope(wave: str, ramp, tau: float):
    """d ln E / d ln T of the ramp energy."""
    ratio = _ratio(wave, ramp, tau)
    if wave == "trapezoid":
        return -ratio * np.expm1(-ratio) / (ratio + np.expm1(-ratio)) - 2
    k, settled, driven, transient = _sine_terms(ratio)
    driven_slope = -(1 - k ** 2) / (1 + k ** 2)
    transient_slope = -4 / (1 + k ** 2) - ratio * settled / (1 + settled)
    return (driven * driven_slope + transient * transient_slope) / (driven + transient)


def log_slope(ramps, energies) -> float:
    """Least-squares slope of ln E against ln T."""
    ramps = np.asarray(ramps, dtype=float)
    energies = np.asarray(energies, dtype=float)
    if ramps.shape != energies.shape or ramps.size < 2:
        raise FitError(f"a slope needs at least two pairs of T and E, got {ramps.size} and {energies.size} values")
    if not np.all(np.isfinite(ramps) & (ramps > 0) & np.isfinite(energies) & (energies > 0)):
        raise FitError("a slope needs positive T and E")
    x = np.log(ramps) - np.log(ramps).mean()
    y = np.log(energies) - np.log(energies).mean()
    if not np.any(x):
        raise FitError("a slope needs at least two different T")
    return float((x * y).sum() / (x * x).sum())


@dataclass(frozen=True)
class Model:
    """One driver at one corner, with R in ohm, C in F, leakage in W and the low window in s.

    The cycle is a rise of T and a fall of T back to back, then the low window. The leakage powers are
    those with VA held low and held high, each summed over VA, VDD and the inputs.
    """
    wave: str
    resistance: float
    capacitance: float
    vdd: float
    leakage_low: float
    leakage_high: float
    low_window: float

    def __post_init__(self):
        if self.wave not in WAVES:
            raise FitError(f"wave {self.wave!r} is neither {' nor '.join(WAVES)}")
        for name in ("resistance", "capacitance", "vdd"):
            value = getattr(self, name)
            if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
                raise FitError(f"model {name} {value!r} is not a positive number")
        for name in ("leakage_low", "leakage_high", "low_window"):
            value = getattr(self, name)
            if not (isinstance(value, numbers.Real) and math.isfinite(value)):
                raise FitError(f"model {name} {value!r} is not a finite number")
        if self.low_window < 0:
            raise FitError(f"model low_window {self.low_window!r} is negative")

    @property
    def tau(self) -> float:
        return self.resistance * self.capacitance

    def adiabatic(self, ramp):
        return 2 * ramp_energy(self.wave, ramp, self.resistance, self.capacitance, self.vdd)

    def leakage(self, ramp):
        mean = (self.leakage_low + self.leakage_high) / 2
        return self.leakage_low * self.low_window + mean * (2 * np.asarray(ramp, dtype=float))

    def energy(self, ramp):
        return self.adiabatic(ramp) + self.leakage(ramp)


@dataclass(frozen=True)
class Fit:
    label: str
    first: float | None
    last: float | None
    count: int
    measured: float | None
    expected: float | None
    paper: float
    below: tuple[float, ...]
    past: tuple[float, ...]
    miss: str

    def within(self, limit: float = LIMIT) -> bool:
        """True for a row without a miss whose measured slope is within `limit` of the expected one."""
        if self.miss:
            return False
        return abs(self.measured - self.expected) <= limit


def _checked(points, label: str) -> list[tuple[float, float]]:
    try:
        ordered = sorted((float(ramp), float(energy)) for ramp, energy in points)
    except (TypeError, ValueError):
        raise FitError(f"{label}: points are not pairs of T and E") from None
    if not ordered:
        raise FitError(f"{label}: no points")
    for ramp, energy in ordered:
        if not (math.isfinite(ramp) and ramp > 0):
            raise FitError(f"{label}: T = {ramp!r} s is not a positive time")
        where = f"{label}, T = {_ns(ramp)}"
        if not math.isfinite(energy):
            raise FitError(f"{where}: energy {energy * 1e15:g} fJ is not finite")
        if energy <= 0:
            raise FitError(f"{where}: energy {energy * 1e15:g} fJ is not positive")
    for (ramp, _), (following, _) in zip(ordered, ordered[1:]):
        if following == ramp:
            raise FitError(f"{label}, T = {_ns(ramp)}: two points at the same T")
    return ordered


def _miss(model: Model, window: list[float], past: list[float]) -> str:
    if not window:
        if not past:
            return f"no point at or above 10 tau = {_ns(START * model.tau)}"
        return f"at T = {_ns(past[0])}, the first point at or above 10 tau, the adiabatic energy is " \
               f"under ten times the leakage"
    reasons = []
    span = window[-1] / window[0]
    if span < DECADE * (1 - ROUNDING):
        ending = f"leakage ends it at {_ns(past[0])}" if past else "the sweep ends there"
        reasons.append(f"the window from {_ns(window[0])} to {_ns(window[-1])} spans {span:.3g} times in T, "
                       f"less than a decade, and {ending}")
    if len(window) < POINTS_MIN:
        reasons.append(f"the window holds {len(window)} points, fewer than {POINTS_MIN}")
    return " and ".join(reasons)


def fit(points, model: Model, label: str, paper: float = PAPER_SLOPE) -> Fit:
    """Fit one sweep of (T s, E J) points where the model's adiabatic term holds."""
    ordered = _checked(points, label)
    ramps = [ramp for ramp, _ in ordered]

    # window start and end
    edge = START * model.tau * (1 - ROUNDING)
    start = next((index for index, ramp in enumerate(ramps) if ramp >= edge), len(ramps))
    end = start
    while end < len(ramps) and model.adiabatic(ramps[end]) >= LEAKAGE_SHARE * model.leakage(ramps[end]):
        end += 1
    window = ordered[start:end]
    window_ramps = ramps[start:end]

    # slopes
    measured = expected = None
    if len(window) >= 2:
        measured = log_slope(window_ramps, [energy for _, energy in window])
        modelled = model.energy(np.asarray(window_ramps))
        if not np.all(modelled > 0):
            worst = window_ramps[int(np.argmin(modelled))]
            raise FitError(f"{label}, T = {_ns(worst)}: model energy {float(np.min(modelled)) * 1e15:g} fJ "
                           f"is not positive")
        expected = log_slope(window_ramps, modelled)

    return Fit(label=label,
               first=window_ramps[0] if window else None,
               last=window_ramps[-1] if window else None,
               count=len(window),
               measured=measured,
               expected=expected,
               paper=paper,
               below=tuple(ramps[:start]),
               past=tuple(ramps[end:]),
               miss=_miss(model, window_ramps, ramps[end:]))


def _table(source: Path | str) -> tuple[str, str]:
    """A str with a line break is the table's text, anything else names its file."""
    if isinstance(source, str) and "\n" in source:
        return "sweep table", source
    path = Path(source)
    try:
        return str(path), path.read_text()
    except OSError as error:
        raise FitError(f"{path}: cannot read the sweep table ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise FitError(f"{path}: the sweep table is not text") from None


def read_points(source: Path | str, cell: str, corner: str, wave: str, coupling: float) -> list[tuple[float, float]]:
    """The (T s, E J) points of one sweep from the sweep table."""
    name, text = _table(source)
    reader = csv.reader(io.StringIO(text))
    sweep = f"{cell} at {corner}, {wave}, coupling {coupling:g}"

    # header
    header = next(reader, None)
    if header is None:
        raise FitError(f"{name}: empty, no header")
    if tuple(header) != HEADER:
        raise FitError(f"{name}: header {','.join(header)} is not {','.join(HEADER)}")

    # rows
    points = []
    loads = set()
    rows = 0
    for row in reader:
        rows += 1
        where = f"{name} line {reader.line_num}"
        if len(row) != len(HEADER):
            raise FitError(f"{where}: {len(row)} fields, the header has {len(HEADER)}")
        values = {}
        for field, value in zip(NUMBERS, row[len(HEADER) - len(NUMBERS):]):
            try:
                values[field] = float(value)
            except ValueError:
                raise FitError(f"{where}: {field} {value!r} is not a number") from None
            if not math.isfinite(values[field]):
                raise FitError(f"{where}: {field} {value!r} is not a finite number")
        total = values["va_fj"] + values["vdd_fj"] + values["inputs_fj"]
        if abs(values["energy_fj"] - total) > max(SUM_RELATIVE * abs(values["energy_fj"]), SUM_ABSOLUTE_FJ):
            raise FitError(f"{where}: energy_fj {values['energy_fj']:g} is not va_fj + vdd_fj + inputs_fj "
                           f"= {total:g}")
        if tuple(row[:3]) == (cell, corner, wave) and values["coupling"] == coupling:
            points.append((values["ramp_ns"] * 1e-9, values["energy_fj"] * 1e-15))
            loads.add(values["load_pf"])

    # the asked sweep
    if not rows:
        raise FitError(f"{name}: no rows under the header")
    if not points:
        raise FitError(f"{name}: no row for {sweep}")
    if len(loads) > 1:
        raise FitError(f"{name}: {sweep} has rows at {' and '.join(f'{load:g} pF' for load in sorted(loads))}")
    return points
