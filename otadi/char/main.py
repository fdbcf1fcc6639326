"""otadi char: extract with signoff, characterise at each corner, write Liberty."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .. import liberty
from ..arguments import Parser, Refused, writable
from ..circuit import DescriptionError
from ..files import together
from ..layout import LayoutError
from ..liberty import LibertyError
from ..cells import cell as described
from . import CELLS, CORNERS, CharError
from .arcs import Setting
from .constraints import pair_task, run_kind
from .decks import KINDS, MODEL_CHECKS, SEARCHES
from .library import areas, plan_for, report_lines, setting_loads
from .runner import Workers, grouped

# Runs of a group over all its rounds, by kind: enough that loading the kit's models,
# about 0.35 s a process, is small, and few enough that the groups fill every worker.
GROUP_RUNS = {SEARCHES: 96, MODEL_CHECKS: 96}
GROUP_RUNS_DEFAULT = 48

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = "signoff/otadi.toml"
HEADER = "Written by otadi char from ngspice runs on the netlists of signoff extract. Do not edit."


def extract(cells, build: Path, log):
    """The netlists of the layouts in build/gds, written to build/extracted."""
    folder = build.resolve()
    # signoff extract writes to build/extracted whatever the entry build says, so --to names the folder.
    command = ["signoff", "extract", CONFIG, "-D", f"build={folder}", "--to", str(folder / "extracted"),
               "--out", str(folder / "signoff" / "otadi.extract"), *cells]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise CharError(f"signoff extract: cannot start: {error.strerror}") from None
    if result.returncode != 0:
        last = (result.stdout + result.stderr).strip().splitlines()
        raise CharError(f"signoff extract failed: {last[-1] if last else 'no output'}")
    log(f"extracted {' '.join(cells)}")


def netlist(folder: Path, name: str, corner: str) -> str:
    path = folder / f"{name}.spice"
    try:
        text = path.read_text()
    except OSError:
        raise CharError(f"{name} at {corner}, every figure: no extracted netlist {path}") from None
    if f".subckt {name} " not in text:
        raise CharError(f"{name} at {corner}, every figure: {path} holds no subcircuit {name}")
    return text


def characterise(corner_names, cell_names, build: Path, work: Path, jobs: int, log=print,
                 command: str = "ngspice"):
    """Liberty text and report lines for each corner."""
    unknown = [name for name in corner_names if name not in CORNERS]
    if unknown:
        raise CharError(f"every cell at {unknown[0]}, every figure: unknown corner "
                        f"(known: {', '.join(CORNERS)})")
    try:
        lef = (build / "lef" / "otadi.lef").read_text()
    except OSError:
        raise CharError(f"every cell, area: no built LEF {build / 'lef' / 'otadi.lef'}") from None
    sizes = areas(lef)

    owners, plans = [], []
    for corner_name in corner_names:
        corner = CORNERS[corner_name]
        for name in cell_names:
            cell = described(name)
            if name not in sizes:
                raise CharError(f"{name} at {corner_name}, area: not in the built LEF")
            setting = Setting(cell, corner, netlist(build / "extracted", name, corner_name),
                              setting_loads(cell))
            owners.append(setting)
            plans.append(plan_for(setting, sizes[name]))

    # Groups of one cell, corner and kind, in plan order, so that a batch holds the
    # same runs on every machine. The searches go first, being the longest.
    groups = []
    for number, (setting, plan) in enumerate(zip(owners, plans)):
        by_kind = {}
        for kind, key, task in plan.tasks:
            by_kind.setdefault(kind, []).append((task, ("grid", key)))
        for search in plan.searches:
            by_kind.setdefault(run_kind(search), []).append((pair_task(setting, search), ("search", search)))
        for kind in KINDS:
            if kind in by_kind:
                tasks, keys = zip(*by_kind[kind])
                for group in grouped(setting, kind, list(tasks), [(number, *key) for key in keys],
                                     GROUP_RUNS.get(kind, GROUP_RUNS_DEFAULT)):
                    groups.append(group)
    groups.sort(key=lambda group: (group.kind not in (SEARCHES, MODEL_CHECKS), -group.weight))

    workers = Workers(work, jobs, command)
    left = {number: 0 for number in range(len(owners))}
    for group in groups:
        left[group.keys[0][0]] += 1

    def finished(position):
        number = groups[position].keys[0][0]
        left[number] -= 1
        if left[number] == 0:
            setting = owners[number]
            done = sum(count.runs for count in workers.counts.values())
            log(f"char {setting.corner.name} {setting.cell.name}: done, {done} runs so far")

    results = workers.map(groups, finished)
    spent = {}
    for (_, kind), count in workers.counts.items():
        spent[kind] = spent.get(kind, 0.0) + count.seconds
    log("char ngspice time: " + ", ".join(f"{kind} {seconds:.0f} s"
                                          for kind, seconds in sorted(spent.items(), key=lambda item: -item[1])))

    grids = {number: {} for number in range(len(plans))}
    searched = {number: {} for number in range(len(plans))}
    for group, answers in zip(groups, results):
        for (number, kind, key), result in zip(group.keys, answers):
            if kind == "grid":
                grids[number][key] = result
            else:
                for item in result:
                    searched[number][item.search] = item

    outputs = {}
    for corner_name in corner_names:
        corner = CORNERS[corner_name]
        cells, found = [], {}
        for number, (setting, plan) in enumerate(zip(owners, plans)):
            if setting.corner.name != corner_name:
                continue
            cells.append(plan.assemble(grids[number], searched[number]))
            for search, result in searched[number].items():
                found[setting.cell.name, search] = result
        counts = {kind: count for (name, kind), count in workers.counts.items() if name == corner_name}
        library = liberty.Library(corner.library, corner.vdd, corner.temperature, cells, HEADER)
        try:
            text = liberty.text(library)
        except liberty.LibertyError as error:
            raise CharError(f"every cell at {corner_name}, Liberty: {error}") from None
        outputs[corner_name] = (corner.library, text, report_lines(corner, found, counts))
    return outputs


def write(outputs, out: Path):
    """Every Liberty file and report, all or none."""
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise CharError(f"every cell, Liberty: cannot make {out}: {error.strerror}") from None
    files = []
    for library, text, report in outputs.values():
        for suffix, body in ((".lib", text), (".report", "\n".join([HEADER, *report]) + "\n")):
            files.append((f"{library}{suffix}", lambda path, body=body: path.write_text(body)))
    try:
        return together(out, files)
    except OSError as error:
        raise CharError(f"every cell, Liberty: cannot write {error.filename}: {error.strerror}") from None


def main(argv=None):
    parser = Parser(prog="otadi char", description=__doc__)
    parser.add_argument("--corner", action="append", required=True, help="typ or slow, repeatable")
    parser.add_argument("--cell", action="append", help="a cell of the core set (default: all of them)")
    parser.add_argument("--build", default="build", help="folder with gds/, lef/ and extracted/")
    parser.add_argument("--out", default="lib", help="folder for the Liberty files")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once (default: the cores this process may use)")
    parser.add_argument("--no-extract", action="store_true", help="use the netlists already in BUILD/extracted")

    # Every argument before any extraction
    try:
        arguments = parser.parse_args(argv)
        for name in arguments.corner:
            if name not in CORNERS:
                raise Refused(f"--corner {name}: not a corner (known: {', '.join(CORNERS)})")
        cells = arguments.cell or list(CELLS)
        for name in cells:
            if name not in CELLS:
                raise Refused(f"--cell {name}: not a cell of the core set")
        if arguments.jobs < 1:
            raise Refused(f"--jobs {arguments.jobs}: below 1")
        build = Path(arguments.build)
        for part in ("lef", "extracted" if arguments.no_extract else "gds"):
            if not (build / part).is_dir():
                raise Refused(f"--build: no {part}/ in {arguments.build}")
        out = writable(arguments.out, "--out")
    except Refused as refusal:
        print(f"otadi char: {refusal}", file=sys.stderr)
        return 2

    started = time.monotonic()
    try:
        if not arguments.no_extract:
            if shutil.which("signoff") is None:
                raise CharError("signoff is not on PATH, so nothing can be extracted")
            extract(cells, build, lambda line: print(line, flush=True))
        outputs = characterise(arguments.corner, cells, build, build / "char", arguments.jobs,
                               lambda line: print(line, flush=True))
        written = write(outputs, out)
    except (CharError, DescriptionError, LayoutError, LibertyError) as error:
        print(f"otadi char: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    print(f"char: {time.monotonic() - started:.0f} s with {arguments.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
