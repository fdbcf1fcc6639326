"""otadi block: phase check, place and route with OpenROAD-flow-scripts, and the final-database checks."""
import json
import os
import shutil
import sys
from pathlib import Path

from ..arguments import Parser, Refused, writable
from . import flow as flows
from .flow import ROOT, FlowError

FINAL = ("odb", "gds", "v", "sdc")


def parser() -> Parser:
    top = Parser(prog="otadi block", description=__doc__)
    top.add_argument("--verilog", required=True, help="structural Verilog of the block, one module")
    top.add_argument("--out", default="build/block", help="folder for the flow and the final views (build/block)")
    top.add_argument("--build", default="build", help="folder of the cells' gds/ and lef/ (build)")
    top.add_argument("--strip", default="build/strip/strip.json", help="figures of make strip")
    top.add_argument("--config", help="the flow's design configuration (flow/MODULE/config.mk)")
    top.add_argument("--sources", help="the power-clock generator of the block (flow/MODULE/sources.toml)")
    top.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                     help="cores for OpenROAD (default: the cores this process may use)")
    return top


def _stale(out: Path, design: str) -> None:
    """Final views of an earlier run go when the flow starts, so that a failed run leaves none."""
    for kind in (*FINAL, "report", "png", "json"):
        for name in (f"{design}.{kind}", f"{design}.{kind}.part"):
            (out / name).unlink(missing_ok=True)


def _publish(files: dict[str, Path], out: Path, design: str) -> None:
    for kind, path in files.items():
        target = out / f"{design}.{kind}"
        part = target.with_name(target.name + ".part")
        shutil.copyfile(path, part)
        part.replace(target)


def _sources(path: Path) -> list[str]:
    from . import sources
    return sources.check(sources.read(path))


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    from .final import FinalError, read_setting
    from .netlist import NetlistError, read
    from .phase import check as phase_check

    # Arguments, netlist and strip figures
    try:
        arguments = parser().parse_args(argv)
        out = writable(arguments.out, "--out").resolve()
        if arguments.jobs < 1:
            raise Refused(f"--jobs: {arguments.jobs} is not a count of cores")
        build = Path(arguments.build).resolve()
        for part in ("gds", "lef"):
            if not (build / part).is_dir():
                raise Refused(f"--build: no {part}/ in {arguments.build}; run make build")
        netlist = read(arguments.verilog)
        design = netlist.module
        config = Path(arguments.config) if arguments.config else ROOT / "flow" / design / "config.mk"
        if not config.is_file():
            raise Refused(f"--config: no design configuration {config}")
        generator = Path(arguments.sources) if arguments.sources else ROOT / "flow" / design / "sources.toml"
        try:
            read_setting(arguments.strip)
        except FinalError as error:
            raise Refused(f"--strip: {error}") from None
    except Refused as refusal:
        print(f"otadi block: {refusal}", file=sys.stderr)
        return 2
    except NetlistError as error:
        print(f"otadi block: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"otadi block: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2

    # Phase rules and power-clock sources, before anything is placed
    faults = [f"phase: {fault}" for fault in phase_check(netlist)]
    try:
        faults += [f"sources: {fault}" for fault in _sources(generator)]
    except ValueError as error:
        faults.append(f"sources: {error}")
    if faults:
        for fault in faults:
            print(f"otadi block: {fault}", file=sys.stderr)
        return 1

    # Flow scripts and make
    # A missing FLOW_HOME or make fails the first stage's command line here, before the earlier results go.
    flow = flows.Flow(design=design, config=config.resolve(), verilog=Path(arguments.verilog).resolve(),
                      build=build, work=out / "work", jobs=arguments.jobs)
    try:
        flows.command(flow, flows.STAGES[0])
    except FlowError as error:
        print(f"otadi block: {error}", file=sys.stderr)
        return 1

    # Earlier results
    try:
        out.mkdir(parents=True, exist_ok=True)
        _stale(out, design)
    except OSError as error:
        print(f"otadi block: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    shutil.rmtree(flow.work, ignore_errors=True)

    # Place and route
    try:
        seconds = flows.run(flow)
        files = flows.final(flow)
        violations = flows.route_violations(flow)
    except FlowError as error:
        print(f"otadi block: {error}", file=sys.stderr)
        return 1

    # Final-database checks
    from .final import report, run as final_run
    try:
        result = final_run(files["odb"], flow.verilog, arguments.strip, files["sdc"], out / "work" / "database.json")
    except FinalError as error:
        print(f"otadi block: final: {error}", file=sys.stderr)
        return 1
    if violations:
        result.faults.append(f"the detailed router left {violations} violations")
    if not result.passed or violations:
        for fault in result.faults:
            print(f"otadi block: final: {fault}", file=sys.stderr)
        return 1

    # Final views and figures
    from .figures import FiguresError, figures, lines
    try:
        found = figures(out / "work" / "database.json", flow, violations, result)
    except FiguresError as error:
        print(f"otadi block: figures: {error}", file=sys.stderr)
        return 1
    text = "\n".join([*lines(found), *report(result)]) + "\n"
    (out / f"{design}.json").write_text(json.dumps({"figures": found, "seconds": seconds}, indent=2) + "\n")
    # Picture for doc/block.rst
    from .picture import PictureError, draw
    try:
        draw(files["gds"], flow.work / f"{design}.png")
    except (PictureError, ImportError, RuntimeError) as error:
        print(f"otadi block: picture: {error}", file=sys.stderr)
        return 1

    (out / f"{design}.report").write_text(text)
    _publish({**files, "png": flow.work / f"{design}.png"}, out, design)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
