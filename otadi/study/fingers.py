"""Finger heights of the amplifier family: drawn candidates, signoff's drawn checks, extraction and energy per bit."""

from __future__ import annotations

import concurrent.futures
import csv
import io
import json
import os
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import ngspice
from ..arguments import Parser, Refused, writable
from ..build import build
from ..cells import adamp as amplifier
from ..cells import cell as describe
from ..char import CORNERS, CharError
from ..char.arcs import Setting
from ..char.decks import CAPACITANCE
from ..char.library import pin_charges
from ..char.runner import Group, Workers
from ..circuit import DescriptionError
from ..layout import LayoutError
from ..lef import LefError
from . import noise
from .sweep import Plan, SweepError, sweep

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "otadi.limits.toml"
DRAWN = "drc,lvs,lef,abutment,original"
RAMP = 100.0
WAVE = "trapezoid"
REPORT_CORNERS = ("typ", "slow")
CHOSEN_CORNER = "typ"
SPLIT = "split_x1"
CSV = "fingers.csv"
REPORT = "fingers.txt"

# nFET and pFET finger in um and fingers per T-gate. The first of each drive is
# the family's first drawing, whose width bounds the choice.
CANDIDATES = {
    4: ((0.50, 1.00, 8), (0.65, 1.00, 8), (0.74, 1.12, 8), (0.65, 1.24, 8), (0.96, 1.24, 8),
        (0.65, 1.24, 6), (0.74, 1.12, 6), (0.96, 1.24, 6)),
    1: ((0.50, 1.00, 2), (0.65, 1.00, 2), (0.74, 1.12, 2), (0.65, 1.24, 2), (0.96, 1.24, 2)),
}
HEADER = ("cell", "nfet_um", "pfet_um", "fingers", "sites", "width_um", "area_um2", "eligible", "corner", "load_pf",
          "resistance_ohm", "capacitance_ff", "tau_ns", "va_cycle_fj", "c_a_ff", "c_an_ff", "split_vdd_bit_fj",
          "va_bit_fj", "total_bit_fj", "split_peak_ua", "split_didt")


class FingerError(Exception):
    """One line naming the candidate and the step."""


@dataclass(frozen=True)
class Candidate:
    drive: int
    nfet: float
    pfet: float
    fingers: int

    @property
    def cell(self) -> str:
        return f"adamp_x{self.drive}"

    @property
    def name(self) -> str:
        return f"{self.cell}-n{self.nfet:g}-p{self.pfet:g}-f{self.fingers}"

    def describe(self):
        return amplifier.adamp(self.drive, self.nfet, self.pfet, self.fingers)


@dataclass
class Figures:
    """One candidate at one corner."""

    resistance: float = 0.0
    capacitance: float = 0.0
    va_cycle: float = 0.0
    c_a: float = 0.0
    c_an: float = 0.0
    split_vdd: float = 0.0
    va_bit: float = 0.0
    split_peak: float = 0.0
    split_slope: float = 0.0

    @property
    def total(self) -> float:
        return self.split_vdd + self.va_bit


# Drawing, checks and extraction

def config(folder: Path, cells: list[str]) -> Path:
    """A configuration that takes the limits of the library and the views in folder."""
    text = (f'# Written by otadi.study.fingers for the views in this folder\n'
            f'include = "{LIMITS}"\n\n[library]\ncells = {json.dumps(cells)}\n'
            f'layout = "{folder}/gds/{{cell}}.gds"\nschematic = "{folder}/spice/{{cell}}.spice"\n'
            f'lef = ["{folder}/lef/otadi.lef"]\nverilog = "{folder}/verilog/otadi.v"\n'
            f'legal = "A ^ A_N"\njoined = ["VDD", "VSS"]\nparasitics = "rc"\n')
    path = folder / "signoff.toml"
    path.write_text(text)
    return path


def draw(name: str, folder: Path, make, cells: list[str]) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    try:
        build(tuple(cells), folder, progress=lambda line: None, make=make)
    except (DescriptionError, LayoutError, LefError, OSError) as error:
        raise FingerError(f"{name}: drawing: {error}") from None
    return config(folder, cells)


def signoff(arguments: list[str], name: str, step: str) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}")
    try:
        return subprocess.run(["signoff", *arguments], cwd=ROOT, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise FingerError(f"{name}: {step}: cannot start signoff: {error.strerror}") from None


def checked(candidate: Candidate, folder: Path) -> float:
    """signoff's drawn checks on the candidate; its area by the lvs figure."""
    out = folder / "signoff"
    result = signoff(["run", str(folder / "signoff.toml"), "--only", DRAWN, "-j", "1", "--out", str(out)],
                     candidate.name, "drawn checks")
    try:
        report = json.loads((out / "report.json").read_text())
        checks = report["checks"]
        area = float(report["figures"][f"{candidate.cell}.area_um2"])
    except (OSError, ValueError, KeyError, TypeError):
        last = (result.stdout + result.stderr).strip().splitlines()
        raise FingerError(f"{candidate.name}: drawn checks: no report ({last[-1] if last else 'no output'})") from None
    failed = sorted(name for name in DRAWN.split(",") if checks.get(name, {}).get("status") != "pass")
    if failed or result.returncode != 0:
        raise FingerError(f"{candidate.name}: drawn checks: {', '.join(failed) or 'signoff'} failed, see {out}")
    return area


def extract(name: str, folder: Path, cell: str, target: Path) -> Path:
    result = signoff(["extract", str(folder / "signoff.toml"), cell, "--to", str(target), "--out",
                      str(folder / "extract")], name, "extraction")
    path = target / f"{cell}.spice"
    if result.returncode != 0 or not path.is_file():
        last = (result.stdout + result.stderr).strip().splitlines()
        raise FingerError(f"{name}: extraction: {last[-1] if last else 'no netlist'}")
    return path


def width(folder: Path, cell: str) -> float:
    """The cell's width from its LEF SIZE."""
    for line in (folder / "lef" / "otadi.lef").read_text().splitlines():
        parts = line.split()
        if parts[:1] == ["SIZE"] and len(parts) >= 4:
            return float(parts[1])
    raise FingerError(f"{cell}: no SIZE in {folder / 'lef' / 'otadi.lef'}")


# Measurements on the extracted netlists

def measure(candidates: list[Candidate], netlists: dict, split_folder: Path, work: Path, jobs: int,
            log=print) -> dict:
    """Figures of every candidate at every corner."""
    found = {(candidate, corner): Figures() for candidate in candidates for corner in REPORT_CORNERS}
    texts = {candidate: netlists[candidate].read_text() for candidate in candidates}

    # VA energy of one cycle, R and C, through the sweep's runs
    plans = [Plan(candidate.describe(), CORNERS[corner], candidate.describe().rated_load_pf, 0.0, (WAVE,), (RAMP,),
                  texts[candidate]) for candidate in candidates for corner in REPORT_CORNERS]
    keys = [(candidate, corner) for candidate in candidates for corner in REPORT_CORNERS]
    started = time.monotonic()
    results = sweep(plans, Workers(work / "sweep", jobs), lambda line: None)
    for key, result in zip(keys, results):
        figures = found[key]
        figures.resistance, figures.capacitance = result.resistance, result.capacitance
        figures.va_cycle = result.points[WAVE, RAMP][0]
    log(f"fingers: sweeps {time.monotonic() - started:.0f} s")

    # Input capacitance with VA low, A rising and A_N falling together
    started = time.monotonic()
    groups = []
    for candidate, corner in keys:
        setting = Setting(candidate.describe(), CORNERS[corner], texts[candidate], (1.0,))
        groups.append(Group(setting, CAPACITANCE, [pin_charges(setting, ("A", "A_N"), {"A": False, "A_N": True},
                                                                False)], [(candidate, corner)]))
    for group, (charges,) in zip(groups, Workers(work / "capacitance", jobs).map(groups)):
        figures = found[group.keys[0]]
        figures.c_a, figures.c_an = (max(charges[pin]) * 1e3 for pin in ("A", "A_N"))
    log(f"fingers: input capacitance {time.monotonic() - started:.0f} s")

    # Energy per bit with split_x1 from kit flip-flops, the noise comparison's bench
    started = time.monotonic()
    runs = {key: noise.pair_runs(key[0].cell, key[1], str(netlists[key[0]]), key[0].name) for key in keys}
    results = noise.run_all([run for group in runs.values() for run in group], work / "noise", split_folder, jobs)
    faults = noise.ramp_faults(results)
    if faults:
        raise FingerError(faults[0])
    bits = noise.pattern()
    for (candidate, corner), group in runs.items():
        figures, _ = noise.figures(candidate.cell, corner, results, bits, str(netlists[candidate]), candidate.name)
        found[candidate, corner].split_vdd = figures.otadi_random * 1e15
        found[candidate, corner].va_bit = figures.va_random * 1e15
        found[candidate, corner].split_peak = figures.otadi_peak * 1e6
        found[candidate, corner].split_slope = figures.otadi_slope
    log(f"fingers: noise comparison {time.monotonic() - started:.0f} s")
    return found


# Choice and tables

def choose(candidates: list[Candidate], widths: dict, found: dict) -> dict[int, Candidate]:
    """Per drive, the lowest energy per bit at typ among candidates no wider than the first."""
    chosen = {}
    for drive in dict.fromkeys(candidate.drive for candidate in candidates):
        members = [candidate for candidate in candidates if candidate.drive == drive]
        bound = widths[members[0]]
        eligible = [candidate for candidate in members if widths[candidate] <= bound + 1e-9]
        chosen[drive] = min(eligible, key=lambda candidate: (found[candidate, CHOSEN_CORNER].total, widths[candidate]))
    return chosen


def eligible(candidate: Candidate, candidates: list[Candidate], widths: dict) -> bool:
    first = next(member for member in candidates if member.drive == candidate.drive)
    return widths[candidate] <= widths[first] + 1e-9


def rows(candidates, widths, areas, found) -> list[list[str]]:
    out = []
    for candidate in candidates:
        for corner in REPORT_CORNERS:
            figures = found[candidate, corner]
            load = candidate.describe().rated_load_pf
            out.append([candidate.cell, f"{candidate.nfet:g}", f"{candidate.pfet:g}", str(candidate.fingers),
                        str(round(widths[candidate] / 0.48)), f"{widths[candidate]:g}", f"{areas[candidate]:.1f}",
                        "yes" if eligible(candidate, candidates, widths) else "no", corner, f"{load:g}",
                        f"{figures.resistance:.4g}", f"{figures.capacitance * 1e15:.4g}",
                        f"{figures.resistance * figures.capacitance * 1e9:.4g}", f"{figures.va_cycle:.4g}",
                        f"{figures.c_a:.4g}", f"{figures.c_an:.4g}", f"{figures.split_vdd:.4g}",
                        f"{figures.va_bit:.4g}", f"{figures.total:.4g}", f"{figures.split_peak:.4g}",
                        f"{figures.split_slope:.4g}"])
    return out


def table(header, body) -> str:
    widths = [max(len(str(row[index])) for row in (header, *body)) for index in range(len(header))]
    lines = ["  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip() for row in (header, *body)]
    return "\n".join(lines) + "\n"


def report(candidates, widths, areas, found, chosen, line: str, seconds: float, cpu: float, jobs: int) -> str:
    body = rows(candidates, widths, areas, found)
    short = ("cell", "n um", "p um", "fingers", "width", "corner", "R*C ns", "VA/cycle fJ", "C(A) fF", "C(A_N) fF",
             "VDD/bit fJ", "VA/bit fJ", "total/bit fJ")
    picked = [(row[0], row[1], row[2], row[3], row[5], row[8], row[12], row[13], row[14], row[15], row[16], row[17],
               row[18]) for row in body]
    text = [f"# {line}",
            f"# VA energy of one cycle at a {RAMP:g} ns full {WAVE} ramp at the rated load (otadi.study.sweep), input",
            "# capacitance with VA low, and energy per bit at activity 0.5 of the driver with split_x1 from kit",
            "# flip-flop edges (otadi.study.noise), on the netlists of signoff extract. Candidates wider than the",
            "# first of their drive are not chosen. The losses of the power-clock generator are excluded.",
            table(short, picked).rstrip()]
    for drive, candidate in chosen.items():
        typ, slow = found[candidate, "typ"], found[candidate, "slow"]
        text.append(f"choice adamp_x{drive}: {candidate.nfet:g} um / {candidate.pfet:g} um x {candidate.fingers}, "
                    f"{widths[candidate]:g} um wide, {typ.total:.4g} fJ a bit at typ and {slow.total:.4g} fJ at slow")
    text.append(f"time: {seconds:.0f} s wall, {cpu:.0f} CPU-s in child processes, {jobs} at a time")
    return "\n".join(text) + "\n"


def write(out: Path, candidates, widths, areas, found, text: str):
    body = io.StringIO()
    writer = csv.writer(body, lineterminator="\n")
    writer.writerow(HEADER)
    writer.writerows(rows(candidates, widths, areas, found))
    (out / CSV).write_text(body.getvalue())
    (out / REPORT).write_text(text)


# Command line

def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parse(argv):
    parser = Parser(prog="python -m otadi.study.fingers", description=__doc__)
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--jobs", default=str(len(os.sched_getaffinity(0))),
                        help="signoff and ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--drive", action="append", choices=[str(drive) for drive in CANDIDATES],
                        help="drive, repeatable (default every drive with candidates)")
    arguments = parser.parse_args(argv)
    if not arguments.jobs.isdigit() or int(arguments.jobs) < 1:
        raise Refused(f"--jobs {arguments.jobs}: at least 1")
    arguments.jobs = int(arguments.jobs)
    arguments.out = writable(arguments.out, "--out")
    return arguments


def parallel(jobs: int, function, items) -> list:
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(function, items))


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    line = " ".join(["python -m otadi.study.fingers", *argv])
    try:
        arguments = parse(argv)
    except Refused as refusal:
        print(f"fingers: {refusal}", file=sys.stderr)
        return 2
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for name in (CSV, REPORT):
        (out / name).unlink(missing_ok=True)
    drives = [int(drive) for drive in dict.fromkeys(arguments.drive or [str(drive) for drive in CANDIDATES])]
    candidates = [Candidate(drive, *entry) for drive in drives for entry in CANDIDATES[drive]]
    start, cpu = time.monotonic(), children_cpu()
    try:
        ngspice.kit()

        # Views of every candidate and of split_x1, all drawn before any check
        split = out / "split"
        draw(SPLIT, split, describe, [SPLIT])
        folders = {candidate: out / "candidates" / candidate.name for candidate in candidates}
        for candidate in candidates:
            draw(candidate.name, folders[candidate], lambda name, candidate=candidate: candidate.describe(),
                 [candidate.cell])
        widths = {candidate: width(folders[candidate], candidate.cell) for candidate in candidates}

        # Drawn checks and extraction
        areas = dict(zip(candidates, parallel(arguments.jobs, lambda item: checked(item, folders[item]), candidates)))
        print(f"fingers: drawn checks passed on {len(candidates)} candidates, {time.monotonic() - start:.0f} s",
              flush=True)
        extract(SPLIT, split, SPLIT, out / "extracted")
        netlists = dict(zip(candidates, parallel(arguments.jobs, lambda item: extract(
            item.name, folders[item], item.cell, folders[item] / "extracted"), candidates)))

        found = measure(candidates, netlists, out / "extracted", out / "runs", arguments.jobs,
                        lambda text: print(text, flush=True))
        chosen = choose(candidates, widths, found)
    except (FingerError, CharError, SweepError, noise.NoiseError, ngspice.NgspiceError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    text = report(candidates, widths, areas, found, chosen, line, time.monotonic() - start, children_cpu() - cpu,
                  arguments.jobs)
    write(out, candidates, widths, areas, found, text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
