"""Supply noise of split_x1 with each adamp driver against its comparison buffer over a pseudo-random pattern."""

from __future__ import annotations

import concurrent.futures
import csv
import dataclasses
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy

from .. import cells, ngspice
from ..arguments import Parser, Refused, writable
from ..char import CORNERS
from ..char.batch import ACCEPTED
from ..char.decks import ENERGY
from ..comparison import ComparisonError, buffer_for
from ..liberty import LibertyError
from .quiet import METAL2_F_PER_UM, METAL2_OHM_PER_UM, RAMP_CURRENT, RAMP_TIME, RAMP_TOLERANCE, STDCELLS, WIRE_LENGTH

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "study" / "noise.cir"
WAVES = "waves.raw"
CSV = "noise.csv"
REPORT = "noise.txt"
DIRECT_REPORT = "noise_direct.txt"
SPLIT = "split_x1"
DRIVERS = ("adamp_x1", "adamp_x2", "adamp_x4", "adamp_x8")
REPORT_CORNERS = ("typ", "slow")

# One VA cycle: the low window where the data change, then two full ramps
RAMP = 100e-9
WINDOW = 8e-9
CYCLE = WINDOW + 2 * RAMP
GRID = 10e-12
SAMPLES = round(CYCLE / GRID)

# Edges inside a window, from its start
RESET_END = 0.2e-9
CLOCK_DELAY = 1e-9
CLOCK_HIGH = 4e-9
DATA_DELAY = 4e-9
EDGE = 50e-12
RAMP_DELAY = 6e-9

# numpy's PCG64 draws which 32 of the 64 bit boundaries toggle, so that the
# periodic pattern has an activity of exactly one half.
SEED = 0
BITS = 64
PAIRS = ((0, 0), (0, 1), (1, 0), (1, 1))
TOGGLES = ((0, 1), (1, 0))

RATIO_LIMIT = 0.1
RAIL_SHARE = 0.1
BANDS = ((10e6, 100e6), (100e6, 1e9), (1e9, 10e9))
PLOT_TOP = 10e9

DIRECT_DRIVER = "adamp_x4"
DIRECT_CORNER = "typ"
DIRECT_BITS = 8
DIRECT_TOLERANCE = 0.02

VECTORS = ("i(vsplit)", "i(vdriver)", "i(vbuffer)", "i(vva)", "v(va)", "i(vramp)", "v(q_otadi)", "v(q_buffer)",
           "v(out)", "v(out_n)", "v(z)")
EXCLUDED = "The losses of the power-clock generator are excluded."


class NoiseError(Exception):
    pass


# Pattern

def pattern(seed: int = SEED, bits: int = BITS) -> tuple[int, ...]:
    """Periodic bits in which exactly half of the boundaries toggle, bit 0 following the last bit."""
    if bits < 4 or bits % 4:
        raise NoiseError(f"a pattern of {bits} bits cannot toggle on exactly half of its boundaries")
    generator = numpy.random.default_rng(seed)
    toggles = generator.permutation(numpy.repeat([0, 1], bits // 2))
    first = int(generator.integers(0, 2))
    return tuple(int(bit) for bit in (first + numpy.cumsum(toggles)) % 2)


def pairs_of(bits, previous: int | None = None) -> list[tuple[int, int]]:
    """Previous and present bit of every cycle, bit 0 preceded by previous or else by the last bit."""
    if previous is None:
        return [(bits[index - 1], bits[index]) for index in range(len(bits))]
    return list(zip((previous, *bits[:-1]), bits))


def activity(bits) -> float:
    if not bits:
        raise NoiseError("an empty pattern has no activity")
    return sum(previous != present for previous, present in pairs_of(bits)) / len(bits)


def build(bits, cycles: dict, previous: int | None = None) -> numpy.ndarray:
    """The pattern's current: the cycle of each bit's pair, end to end."""
    order = pairs_of(bits, previous)
    needed = sorted(set(order))
    missing = [pair for pair in needed if pair not in cycles]
    if missing:
        raise NoiseError(f"no cycle for bit pair {''.join(map(str, missing[0]))}")
    arrays = [numpy.asarray(cycles[pair], dtype=float) for pair in needed]
    lengths = {array.shape for array in arrays}
    if len(lengths) != 1 or len(arrays[0].shape) != 1 or not arrays[0].size:
        raise NoiseError(f"the pair cycles have shapes {sorted(lengths)}, expected one length")
    if not all(numpy.isfinite(array).all() for array in arrays):
        raise NoiseError("a pair cycle holds a value that is not finite")
    return numpy.concatenate([numpy.asarray(cycles[pair], dtype=float) for pair in order])


# Grid, peaks and spectrum

def resample(times, values, start: float, count: int, grid: float = GRID) -> numpy.ndarray:
    """values at start + k grid for k below count, linear between the simulator's points."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2:
        raise NoiseError(f"{times.size} time points against {values.size} values")
    if not (numpy.isfinite(times).all() and numpy.isfinite(values).all()):
        raise NoiseError("a waveform holds a value that is not finite")
    if (numpy.diff(times) < 0).any():
        raise NoiseError("the time points go backwards")
    targets = start + grid * numpy.arange(count)
    slack = grid * 1e-6
    if targets[0] < times[0] - slack or targets[-1] > times[-1] + slack:
        raise NoiseError(f"the waveform covers {times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns, "
                         f"the cycle {targets[0] * 1e9:.3f} to {targets[-1] * 1e9:.3f} ns")
    return numpy.interp(targets, times, values)


def peak(samples) -> float:
    """Largest magnitude, either sign."""
    samples = numpy.asarray(samples, dtype=float)
    if not samples.size:
        raise NoiseError("no samples to take a peak of")
    return float(numpy.abs(samples).max())


def slope_peak(samples, grid: float = GRID) -> float:
    """Largest first difference over the grid step, either sign."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.size < 2:
        raise NoiseError("dI/dt needs at least two samples")
    return peak(numpy.diff(samples)) / grid


def spectrum(samples, grid: float = GRID) -> tuple[numpy.ndarray, numpy.ndarray]:
    """Harmonic frequencies and single-sided phasors of one period, rectangular window.

    A harmonic of amplitude A and phase p appears as A exp(j p), so a cosine of
    amplitude A reads A and the mean reads itself at 0 Hz."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.size < 2:
        raise NoiseError("a spectrum needs at least two samples")
    phasors = numpy.fft.rfft(samples) / samples.size
    phasors[1:] *= 2
    if samples.size % 2 == 0:
        phasors[-1] /= 2
    return numpy.fft.rfftfreq(samples.size, grid), phasors


def band_peaks(frequencies, amplitudes, bands=BANDS) -> list[float]:
    found = []
    for low, high in bands:
        inside = (frequencies >= low) & (frequencies < high)
        if not inside.any():
            raise NoiseError(f"no harmonic between {low:g} and {high:g} Hz")
        found.append(float(amplitudes[inside].max()))
    return found


def energy(times, power, start: float, stop: float) -> float:
    """Trapezoidal integral of power over the simulator's points from start to stop."""
    times = numpy.asarray(times, dtype=float)
    power = numpy.asarray(power, dtype=float)
    if not times[0] <= start < stop <= times[-1]:
        raise NoiseError(f"the waveform does not cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (times > start) & (times < stop)
    points = numpy.concatenate(([start], times[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, times, power)], power[inside], [numpy.interp(stop, times, power)]))
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(points)) / 2)


# ngspice raw file

def read_raw(path: Path) -> dict[str, numpy.ndarray]:
    """Vectors of an ngspice binary raw file of real values."""
    try:
        data = Path(path).read_bytes()
    except OSError:
        raise NoiseError(f"{path}: no waveform file") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace")
    fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(.*)$", header, re.MULTILINE))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable and point counts") from None
    if fields.get("Flags", "").strip() != "real":
        raise NoiseError(f"{path}: flags {fields.get('Flags', '')!r}, expected real")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[-1], re.MULTILINE)
    if len(names) != count:
        raise NoiseError(f"{path}: {len(names)} variable names for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise NoiseError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    table = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name.lower(): table[:, column].copy() for column, name in enumerate(names)}


# Runs

@dataclasses.dataclass(frozen=True)
class Run:
    """Cycles of one driver and corner: a lead-in cycle of bits[0], then the kept cycles of the rest.

    A pair run keeps one cycle with the fine step in its low window only; the
    direct run keeps every cycle at the fine step throughout."""

    driver: str
    corner: str
    bits: tuple[int, ...]
    direct: bool = False
    netlist: str = ""
    variant: str = ""

    @property
    def name(self) -> str:
        kind = "direct" if self.direct else "".join(map(str, self.bits))
        driver = f"{self.driver}-{self.variant}" if self.variant else self.driver
        return f"noise-{driver}-{self.corner}-{kind}"

    @property
    def kept(self) -> int:
        return len(self.bits) - 1

    @property
    def stop(self) -> float:
        return CYCLE * len(self.bits)

    def largest_step(self) -> float:
        return GRID if self.direct else ENERGY.largest_step(RAMP * 1e9) * 1e-9


def pwl(points) -> str:
    return "\n+ ".join(" ".join(f"{value:.9g}" for point in points[start:start + 4] for value in point)
                       for start in range(0, len(points), 4))


def power_clock(cycles: int, vdd: float) -> list[tuple[float, float]]:
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        start = cycle * CYCLE
        points += [(start + WINDOW, 0.0), (start + WINDOW + RAMP, vdd), (start + CYCLE, 0.0)]
    return points


def clock(cycles: int, vdd: float) -> list[tuple[float, float]]:
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = cycle * CYCLE + CLOCK_DELAY
        fall = rise + CLOCK_HIGH
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return points


def data(bits, vdd: float) -> list[tuple[float, float]]:
    """bits[k] is clocked in cycle k and changes to the next bit after the clock edge."""
    points = [(0.0, bits[0] * vdd)]
    for cycle in range(1, len(bits)):
        change = (cycle - 1) * CYCLE + DATA_DELAY
        points += [(change, bits[cycle - 1] * vdd), (change + EDGE, bits[cycle] * vdd)]
    return points


def grid_points(run: Run) -> list[tuple[float, float]]:
    """Breakpoints every grid step over the kept window of a pair run."""
    if run.direct:
        return [(0.0, 0.0), (run.stop, 0.0)]
    start = CYCLE * (len(run.bits) - 1)
    return [(start + index * GRID, 0.0) for index in range(round(WINDOW / GRID) + 1)]


def known_ramp(run: Run) -> list[tuple[float, float]]:
    start = CYCLE * (len(run.bits) - 1) + RAMP_DELAY
    return [(0.0, 0.0), (start, 0.0), (start + RAMP_TIME, RAMP_CURRENT)]


def values(run: Run, kit: Path) -> dict[str, str]:
    corner = CORNERS[run.corner]
    vdd = corner.vdd
    load = cells.cell(run.driver).rated_load_pf
    return {
        "driver": run.driver,
        "buffer": comparison(run.driver),
        "models": corner.models,
        "stdcells": str(kit / STDCELLS),
        "temperature": f"{corner.temperature:g}",
        "method": ENERGY.method,
        "reltol": f"{ENERGY.reltol:g}",
        "trtol": f"{ENERGY.trtol:g}",
        "vdd": f"{vdd:g}",
        "clock": pwl(clock(len(run.bits), vdd)),
        "reset": pwl([(0.0, 0.0), (RESET_END, 0.0), (RESET_END + EDGE, vdd)]),
        "data": pwl(data(run.bits, vdd)),
        "va": pwl(power_clock(len(run.bits), vdd)),
        "wire_half_r": f"{METAL2_OHM_PER_UM * WIRE_LENGTH / 2:.6g}",
        "wire_c": f"{METAL2_F_PER_UM * WIRE_LENGTH:.6g}",
        "load": f"{load * 1e-12:.6g}",
        "ramp": pwl(known_ramp(run)),
        "grid": pwl(grid_points(run)),
        "step": f"{GRID:g}",
        "stop": f"{run.stop:.9g}",
        "largest_step": f"{run.largest_step():.6g}",
    }


def comparison(driver: str) -> str:
    """The buffer that the driver's description names, which must be the one buffer_for picks for its rated load."""
    cell = cells.cell(driver)
    try:
        picked = buffer_for(cell.rated_load_pf)
    except (ComparisonError, LibertyError) as error:
        raise NoiseError(str(error)) from None
    if cell.comparison != picked:
        raise NoiseError(f"{driver}: the description's comparison buffer {cell.comparison} is not {picked}, "
                         f"the smallest kit buffer for {cell.rated_load_pf:g} pF")
    return picked


def extracted(name: str, folder: Path, path: Path | None = None) -> str:
    """Text of an extracted netlist whose ports are those of the description, from folder or else from path."""
    path = Path(path) if path else Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise NoiseError(f"{path}: no extracted netlist; run signoff extract signoff/otadi.toml {name}")
    text = path.read_text(errors="replace")
    header = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    expected = cells.cell(name).ports
    if header is None or tuple(header.group(1).split()) != tuple(expected):
        raise NoiseError(f"{path}: no .subckt {name} with ports {' '.join(expected)}")
    return text


@dataclasses.dataclass
class Cycles:
    """The kept cycles of one run on the grid, their energies in J, and the run's cost."""

    otadi: list
    buffer: list
    va: list
    otadi_energy: list
    va_energy: list
    buffer_energy: list
    ramp_peak: float
    ramp_slope: float
    points: int
    seconds: float
    split_energy: list = dataclasses.field(default_factory=list)

    @property
    def ramp_error(self) -> float:
        errors = (abs(self.ramp_peak / RAMP_CURRENT - 1), abs(self.ramp_slope / (RAMP_CURRENT / RAMP_TIME) - 1))
        return max(errors) if all(map(math.isfinite, errors)) else math.inf


def simulate(run: Run, out: Path, extracted_folder: Path, command: str = "ngspice") -> Cycles:
    kit = ngspice.kit()
    try:
        files = {f"{SPLIT}.spice": extracted(SPLIT, extracted_folder),
                 f"{run.driver}.spice": extracted(run.driver, extracted_folder, run.netlist or None)}
        filled = values(run, kit)
    except (NoiseError, cells.UnknownCell) as error:
        raise NoiseError(f"{run.name}: {error}") from None
    folder = Path(out) / run.name
    start = time.monotonic()
    ngspice.run(folder, BENCH, filled, ("points",), files, command)
    seconds = time.monotonic() - start
    try:
        log = (folder / ngspice.LOG).read_text(errors="replace")
        counts = [int(match.group(1)) for match in map(ACCEPTED.match, log.splitlines()) if match]
        if len(counts) != 1:
            raise NoiseError(f"{len(counts)} accepted-point counts, expected one")
        return cycles(run, read_raw(folder / WAVES), counts[0], seconds)
    except (NoiseError, OSError) as error:
        raise NoiseError(f"{run.name}: {error}") from None


def cycles(run: Run, waves: dict, points: int, seconds: float) -> Cycles:
    """Cut the kept cycles out of a run's waveforms and check the logic levels in them."""
    missing = [name for name in ("time", *VECTORS) if name not in waves]
    if missing:
        raise NoiseError(f"no vector {missing[0]} in the waveforms")
    times = waves["time"]
    vdd = CORNERS[run.corner].vdd
    split = -waves["i(vsplit)"]
    supply = {"otadi": split - waves["i(vdriver)"], "buffer": -waves["i(vbuffer)"], "va": -waves["i(vva)"]}
    kept = {name: [] for name in ("otadi", "buffer", "va", "otadi_energy", "va_energy", "buffer_energy",
                                  "split_energy")}
    ramp = None
    for cycle in range(1, len(run.bits)):
        start = cycle * CYCLE
        check_levels(run, waves, cycle, vdd)
        for name, current in supply.items():
            kept[name].append(resample(times, current, start, SAMPLES))
        kept["otadi_energy"].append(vdd * energy(times, supply["otadi"], start, start + CYCLE))
        kept["split_energy"].append(vdd * energy(times, split, start, start + CYCLE))
        kept["buffer_energy"].append(vdd * energy(times, supply["buffer"], start, start + CYCLE))
        kept["va_energy"].append(energy(times, waves["v(va)"] * supply["va"], start, start + CYCLE))
        if cycle == len(run.bits) - 1:
            ramp = resample(times, -waves["i(vramp)"], start, SAMPLES)
    return Cycles(**kept, ramp_peak=peak(ramp), ramp_slope=slope_peak(ramp), points=points, seconds=seconds)


def check_levels(run: Run, waves: dict, cycle: int, vdd: float):
    """Both flip-flops took the bit, the driver drove its rail and the buffer its output."""
    bit = run.bits[cycle]
    times = waves["time"]
    top = cycle * CYCLE + WINDOW + RAMP
    settled = cycle * CYCLE + WINDOW
    levels = {"q_otadi": (settled, bit), "q_buffer": (settled, bit), "out": (top, bit), "out_n": (top, 1 - bit),
              "z": (top, bit)}
    for node, (at, expected) in levels.items():
        level = float(numpy.interp(at, times, waves[f"v({node})"]))
        if abs(level - expected * vdd) > RAIL_SHARE * vdd:
            raise NoiseError(f"cycle {cycle}: {node} is at {level:.3f} V at {at * 1e9:.1f} ns, "
                             f"expected {expected * vdd:g} V for bit {bit}")


def run_all(runs: list[Run], out: Path, extracted_folder: Path, jobs: int, done=None,
            command: str = "ngspice") -> dict[Run, Cycles]:
    """Every run, jobs at once; the first failure cancels the runs not yet started."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, run, out, extracted_folder, command): run for run in runs}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
                if done:
                    done(futures[future], results)
        except (NoiseError, ngspice.NgspiceError):
            pool.shutdown(cancel_futures=True)
            raise
    return results


# Figures

@dataclasses.dataclass(frozen=True)
class Figures:
    """One driver and corner: peaks in A and A/s, energies per bit in J."""

    driver: str
    buffer: str
    corner: str
    load_pf: float
    activity: float
    otadi_peak: float
    buffer_peak: float
    otadi_slope: float
    buffer_slope: float
    otadi_random: float
    va_random: float
    buffer_random: float
    otadi_toggle: float
    va_toggle: float
    buffer_toggle: float
    otadi_bands: tuple
    buffer_bands: tuple
    ramp_error: float
    split_random: float
    split_idle: float

    @property
    def peak_ratio(self) -> float:
        return self.otadi_peak / self.buffer_peak

    @property
    def slope_ratio(self) -> float:
        return self.otadi_slope / self.buffer_slope


def pair_runs(driver: str, corner: str, netlist: str = "", variant: str = "") -> list[Run]:
    """The four bit pairs of a driver, from the extracted folder or from a candidate's netlist."""
    return [Run(driver, corner, pair, netlist=netlist, variant=variant) for pair in PAIRS]


def side(results: dict, driver: str, corner: str, name: str, netlist: str = "", variant: str = "") -> dict:
    """The kept cycle of each bit pair for one side."""
    found = {}
    for run in pair_runs(driver, corner, netlist, variant):
        if run not in results:
            raise NoiseError(f"{run.name}: no result")
        kept = getattr(results[run], name)
        if not kept:
            raise NoiseError(f"{run.name}: no kept cycle of {name}")
        found[run.bits] = kept[0]
    return found


def figures(driver: str, corner: str, results: dict, bits=None, netlist: str = "",
            variant: str = "") -> tuple[Figures, dict]:
    """Peaks, energies and spectrum bands of the pattern built from the four pair runs,
    and the pattern's currents on the grid."""
    bits = pattern() if bits is None else bits
    currents = {name: build(bits, side(results, driver, corner, name, netlist, variant))
                for name in ("otadi", "buffer")}
    for name, samples in currents.items():
        if not peak(samples) > 0:
            raise NoiseError(f"{driver} at {corner}: the {name} side draws no current")
    energies = {name: side(results, driver, corner, f"{name}_energy", netlist, variant)
                for name in ("otadi", "va", "buffer", "split")}
    random = {name: float(numpy.mean([energies[name][pair] for pair in pairs_of(bits)])) for name in energies}
    toggle = {name: float(numpy.mean([energies[name][pair] for pair in TOGGLES])) for name in energies}
    bands = {}
    for name, samples in currents.items():
        frequencies, phasors = spectrum(samples)
        bands[name] = tuple(band_peaks(frequencies, numpy.abs(phasors)))
    load = cells.cell(driver).rated_load_pf
    found = Figures(driver, comparison(driver), corner, load, activity(bits),
                    peak(currents["otadi"]), peak(currents["buffer"]),
                    slope_peak(currents["otadi"]), slope_peak(currents["buffer"]),
                    random["otadi"], random["va"], random["buffer"], toggle["otadi"], toggle["va"], toggle["buffer"],
                    bands["otadi"], bands["buffer"],
                    max(results[run].ramp_error for run in pair_runs(driver, corner, netlist, variant)),
                    random["split"], idle(energies["split"]))
    return found, currents


def idle(energies: dict) -> float:
    """Mean power over the cycles in which the bit does not change."""
    return float(numpy.mean([energies[pair] for pair in PAIRS if pair not in TOGGLES])) / CYCLE


def ramp_faults(results: dict) -> list[str]:
    return [f"{run.name}: the known ramp of {RAMP_CURRENT * 1e6:g} uA in {RAMP_TIME * 1e12:g} ps reads "
            f"{cycles.ramp_error:.2%} off, more than {RAMP_TOLERANCE:.0%}"
            for run, cycles in results.items() if not cycles.ramp_error <= RAMP_TOLERANCE]


def plot(path: Path, title: str, currents: dict):
    """Both sides' harmonics on one log plot."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8, 5))
    for name, label in (("buffer", "comparison buffer"), ("otadi", "split_x1 and driver")):
        frequencies, phasors = spectrum(currents[name])
        shown = (frequencies > 0) & (frequencies <= PLOT_TOP)
        axes.loglog(frequencies[shown], numpy.abs(phasors[shown]), linewidth=0.5, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VDD current harmonic amplitude (A)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


# Report

COLUMNS = ("driver", "buffer", "corner", "load_pf", "activity", "otadi_peak_ua", "buffer_peak_ua", "peak_ratio",
           "otadi_didt_a_per_s", "buffer_didt_a_per_s", "didt_ratio",
           "otadi_vdd_energy_bit_fj_activity_0.5", "otadi_va_energy_bit_fj_activity_0.5",
           "buffer_energy_bit_fj_activity_0.5", "otadi_vdd_energy_bit_fj_activity_1",
           "otadi_va_energy_bit_fj_activity_1", "buffer_energy_bit_fj_activity_1", "ramp_error_pct",
           "split_vdd_energy_bit_fj_activity_0.5", "split_idle_nw")


def csv_row(found: Figures) -> list[str]:
    """Full precision, so that a ratio just over the limit is not rounded onto it."""
    numbers = (found.load_pf, found.activity, found.otadi_peak * 1e6, found.buffer_peak * 1e6, found.peak_ratio,
               found.otadi_slope, found.buffer_slope, found.slope_ratio,
               *(value * 1e15 for value in (found.otadi_random, found.va_random, found.buffer_random,
                                            found.otadi_toggle, found.va_toggle, found.buffer_toggle)),
               found.ramp_error * 100, found.split_random * 1e15, found.split_idle * 1e9)
    return [found.driver, found.buffer, found.corner, *(repr(float(value)) for value in numbers)]


def write_csv(path: Path, rows: list[Figures]):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for found in rows:
            writer.writerow(csv_row(found))


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    return ["  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in [header, *rows]]


def method_lines(bits) -> list[str]:
    period = CYCLE * len(bits)
    ones = sum(bits)
    return [
        f"Pattern: {len(bits)} bits from numpy's PCG64 with seed {SEED}, periodic, "
        f"{round(activity(bits) * len(bits))} toggles (activity {activity(bits):g}) and {ones} ones, "
        f"bit 0 first: {''.join(map(str, bits))}.",
        f"VA: {RAMP * 1e9:g} ns full ramps back to back and a low window of {WINDOW * 1e9:g} ns, cycle "
        f"{CYCLE * 1e9:g} ns. The flip-flops are clocked {CLOCK_DELAY * 1e9:g} ns into the window.",
        f"Each bit pair is one run of a lead-in cycle and the kept cycle, {ENERGY.describe().replace('longer ', '')}"
        f" ({ENERGY.largest_step(RAMP * 1e9):.4g} ns), with breakpoints every {GRID * 1e12:g} ps over the kept "
        f"low window.",
        f"dI/dt is taken as first differences on a {GRID * 1e12:g} ps grid. The spectrum is the FFT of the "
        f"pattern's VDD current with a rectangular window over one period of {period * 1e6:.4g} us, a resolution "
        f"of {1 / period / 1e3:.4g} kHz.",
        EXCLUDED,
    ]


def report(rows: list[Figures], results: dict, bits, command: str, seconds: float, cpu: float) -> str:
    lines = ["Supply noise of split_x1 with an adamp driver against the comparison buffer", "",
             f"Command: {command}", *method_lines(bits), ""]
    lines += table(["driver", "buffer", "corner", "otadi peak uA", "buffer peak uA", "peak ratio",
                    "otadi dI/dt A/s", "buffer dI/dt A/s", "dI/dt ratio"],
                   [[found.driver, found.buffer, found.corner, f"{found.otadi_peak * 1e6:.2f}",
                     f"{found.buffer_peak * 1e6:.1f}", f"{found.peak_ratio:.4f}", f"{found.otadi_slope:.4g}",
                     f"{found.buffer_slope:.4g}", f"{found.slope_ratio:.4f}"] for found in rows])
    lines += ["", "Energy per bit in fJ, the otadi side's VDD with its VA energy beside it, and split_x1's own VDD"]
    lines += table(["driver", "corner", "VDD at 0.5", "VA at 0.5", "buffer at 0.5", "VDD at 1", "VA at 1",
                    "buffer at 1", "split_x1 at 0.5", "split_x1 idle nW"],
                   [[found.driver, found.corner,
                     *(f"{value * 1e15:.2f}" for value in (found.otadi_random, found.va_random, found.buffer_random,
                                                            found.otadi_toggle, found.va_toggle,
                                                            found.buffer_toggle, found.split_random)),
                     f"{found.split_idle * 1e9:.3g}"] for found in rows])
    lines += ["", "Largest VDD current harmonic in uA per band"]
    lines += table(["driver", "corner", "side", *(f"{low / 1e9:g} to {high / 1e9:g} GHz" for low, high in BANDS)],
                   [[found.driver, found.corner, name,
                     *(f"{value * 1e6:.4g}" for value in getattr(found, f"{name}_bands"))]
                    for found in rows for name in ("otadi", "buffer")])
    over = [f"{found.driver} at {found.corner}: {name} ratio {value:.6g} is over {RATIO_LIMIT:g}"
            for found in rows for name, value in (("peak", found.peak_ratio), ("dI/dt", found.slope_ratio))
            if value > RATIO_LIMIT]
    lines += ["", *(over or [f"Every ratio is within {RATIO_LIMIT:g}."])]
    lines += ["", f"Known ramp of {RAMP_CURRENT * 1e6:g} uA in {RAMP_TIME * 1e12:g} ps: worst reading "
              f"{max(found.ramp_error for found in rows):.3%} off (limit {RAMP_TOLERANCE:.0%}).", ""]
    lines += table(["run", "accepted points", "wall s"],
                   [[run.name, str(cycles.points), f"{cycles.seconds:.1f}"]
                    for run, cycles in sorted(results.items(), key=lambda item: item[0].name)])
    lines += ["", f"{len(results)} runs, {cpu:.1f} CPU-s in ngspice, {seconds:.1f} s wall."]
    return "\n".join(lines) + "\n"


# Direct check

@dataclasses.dataclass(frozen=True)
class Difference:
    figure: str
    unit: str
    largest: float
    reference: float

    @property
    def share(self) -> float:
        return self.largest / self.reference


UNITS = {"current": ("uA", 1e6), "dI/dt": ("A/s", 1.0), "energy": ("fJ", 1e15)}


def direct_run(bits) -> Run:
    return Run(DIRECT_DRIVER, DIRECT_CORNER, (bits[-1], *bits[:DIRECT_BITS]), direct=True)


def differences(direct: Cycles, results: dict, bits) -> list[Difference]:
    """Largest differences between the direct run and the same bits built from the pair runs.

    Currents are compared sample by sample against the direct run's peak, and
    energies cycle by cycle against the direct run's energy per bit, since a
    cycle without a toggle draws almost nothing from VDD."""
    first, previous = bits[:DIRECT_BITS], bits[-1]
    found = []
    for name in ("otadi", "buffer", "va"):
        built = build(first, side(results, DIRECT_DRIVER, DIRECT_CORNER, name), previous)
        measured = numpy.concatenate(getattr(direct, name))
        if measured.shape != built.shape:
            raise NoiseError(f"the direct run kept {measured.size} samples, the pairs {built.size}")
        found += [Difference(f"{name} current of a cycle", "current", peak(measured - built), peak(measured)),
                  Difference(f"{name} peak current", "current", abs(peak(measured) - peak(built)), peak(measured)),
                  Difference(f"{name} peak dI/dt", "dI/dt", abs(slope_peak(measured) - slope_peak(built)),
                             slope_peak(measured))]

        energies = side(results, DIRECT_DRIVER, DIRECT_CORNER, f"{name}_energy")
        expected = [energies[pair] for pair in pairs_of(first, previous)]
        measured = getattr(direct, f"{name}_energy")
        per_bit = abs(float(numpy.mean(measured)))
        found += [Difference(f"{name} energy of a cycle", "energy",
                             max(abs(value - estimate) for value, estimate in zip(measured, expected)), per_bit),
                  Difference(f"{name} energy per bit", "energy", abs(float(numpy.mean(measured) - numpy.mean(expected))),
                             per_bit)]
    return found


def direct_faults(found: list[Difference]) -> list[str]:
    return [f"the direct run differs from the pairs by {difference.share:.2%} in {difference.figure}, "
            f"more than {DIRECT_TOLERANCE:.0%}" for difference in found if not difference.share <= DIRECT_TOLERANCE]


def direct_report(found: list[Difference], direct: Cycles, results: dict, bits, command: str) -> str:
    run = direct_run(bits)
    rows = []
    for difference in found:
        unit, scale = UNITS[difference.unit]
        rows.append([difference.figure, f"{difference.largest * scale:.4g} {unit}",
                     f"{difference.reference * scale:.4g} {unit}", f"{difference.share:.3%}"])
    lines = [f"Direct check: {DIRECT_DRIVER} at {DIRECT_CORNER}, bits 0 to {DIRECT_BITS - 1} of the pattern after a "
             f"lead-in cycle of bit {len(bits) - 1}, largest step {GRID * 1e12:g} ps throughout, against the same "
             f"bits built from the pair runs", "", f"Command: {command}", *method_lines(bits), ""]
    lines += table(["figure", "largest difference", "direct run", "share"], rows)
    lines += ["", f"A share is of the direct run's peak for currents and of its energy per bit for energies, "
              f"limit {DIRECT_TOLERANCE:.0%}.", ""]
    lines += table(["run", "accepted points", "wall s"],
                   [[item.name, str(cycles.points), f"{cycles.seconds:.1f}"]
                    for item, cycles in [(run, direct), *sorted(results.items(), key=lambda item: item[0].name)]])
    return "\n".join(lines) + "\n"


# Command line

def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parse(argv):
    parser = Parser(prog="python -m otadi.study.noise", description=__doc__)
    parser.add_argument("--out", default="build/study", help="output folder (default build/study)")
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--corner", action="append", choices=REPORT_CORNERS,
                        help=f"corner, repeatable (default {' '.join(REPORT_CORNERS)})")
    parser.add_argument("--driver", action="append", choices=DRIVERS,
                        help=f"driver, repeatable (default {' '.join(DRIVERS)})")
    parser.add_argument("--direct", action="store_true",
                        help=f"the direct {DIRECT_BITS}-bit check of {DIRECT_DRIVER} at {DIRECT_CORNER} instead")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        raise Refused(f"--jobs {arguments.jobs} must be at least 1")
    if arguments.direct and (arguments.corner or arguments.driver):
        raise Refused(f"--direct runs {DIRECT_DRIVER} at {DIRECT_CORNER} only and takes no --driver or --corner")
    arguments.out = writable(arguments.out, "--out")
    return arguments


def prepare(drivers, extracted_folder: Path):
    """Stop before any run when the kit, a kit cell or a netlist is missing."""
    kit = ngspice.kit()
    if not (kit / STDCELLS).is_file():
        raise NoiseError(f"kit file {kit / STDCELLS} is missing")
    for name in (SPLIT, *drivers):
        extracted(name, extracted_folder)
    for name in drivers:
        comparison(name)


def main(argv: list[str] | None = None, command: str = "ngspice") -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    line = " ".join(["python -m otadi.study.noise", *argv])
    try:
        arguments = parse(argv)
    except Refused as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    out, extracted_folder = Path(arguments.out), Path(arguments.extracted)
    out.mkdir(parents=True, exist_ok=True)
    for name in (DIRECT_REPORT,) if arguments.direct else (CSV, REPORT):
        (out / name).unlink(missing_ok=True)
    bits = pattern()
    start, cpu = time.monotonic(), children_cpu()
    try:
        if arguments.direct:
            return direct(out, extracted_folder, arguments.jobs, bits, line, command)
        drivers = list(dict.fromkeys(arguments.driver or DRIVERS))
        corners = list(dict.fromkeys(arguments.corner or REPORT_CORNERS))
        prepare(drivers, extracted_folder)
        groups = {(driver, corner): pair_runs(driver, corner) for driver in drivers for corner in corners}
        # The slow corner and the larger drivers take longest, so they start first
        runs = [run for key in sorted(groups, key=lambda key: (key[1] != "slow", -cells.cell(key[0]).drive))
                for run in groups[key]]

        def progress(run, results):
            key = (run.driver, run.corner)
            if all(item in results for item in groups[key]):
                found, _ = figures(*key, results, bits)
                print(f"{key[0]} {key[1]}: peak ratio {found.peak_ratio:.4f}, dI/dt ratio {found.slope_ratio:.4f}, "
                      f"{sum(results[item].seconds for item in groups[key]):.1f} s in 4 runs", flush=True)

        results = run_all(runs, out / "runs", extracted_folder, arguments.jobs, progress, command)
        faults = ramp_faults(results)
        if faults:
            raise NoiseError(faults[0])
        rows = []
        for driver, corner in groups:
            found, currents = figures(driver, corner, results, bits)
            rows.append(found)
            plot(out / f"noise_{driver}_{corner}.png",
                 f"{driver} with split_x1 against {found.buffer}, {corner}, {len(bits)}-bit pattern, "
                 f"resolution {1 / (CYCLE * len(bits)) / 1e3:.4g} kHz", currents)
        text = report(rows, results, bits, line, time.monotonic() - start, children_cpu() - cpu)
    except (NoiseError, ngspice.NgspiceError, cells.UnknownCell) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    write_csv(out / CSV, rows)
    (out / REPORT).write_text(text)
    print(text, end="")
    return 0


def direct(out: Path, extracted_folder: Path, jobs: int, bits, line: str, command: str) -> int:
    prepare([DIRECT_DRIVER], extracted_folder)
    run = direct_run(bits)
    results = run_all([run, *pair_runs(DIRECT_DRIVER, DIRECT_CORNER)], out / "runs", extracted_folder, jobs,
                      command=command)
    faults = ramp_faults(results)
    if faults:
        raise NoiseError(faults[0])
    measured = results.pop(run)
    found = differences(measured, results, bits)
    text = direct_report(found, measured, results, bits, line)
    (out / DIRECT_REPORT).write_text(text)
    print(text, end="")
    faults = direct_faults(found)
    if faults:
        print(f"noise: {faults[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
