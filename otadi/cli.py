"""Command line of otadi."""
import os
import sys
from pathlib import Path

from .arguments import Parser, Refused
from .cells import SETS, UnknownCell, resolve
from .check import CHECKS
from .check import run as run_check


def parser() -> Parser:
    top = Parser(prog="otadi", description="otadi charge-recovery line drivers for IHP SG13G2")
    commands = top.add_subparsers(dest="command", parser_class=Parser)
    build = commands.add_parser("build", help="schematic, layout, LEF and Verilog of a cell set")
    build.add_argument("--set", dest="sets", action="append", default=[], help=f"cell set ({', '.join(SETS)})")
    build.add_argument("--cell", dest="cells", action="append", default=[], help="one cell")
    build.add_argument("--out", required=True, help="output folder, which must exist")
    check = commands.add_parser("check", help="the sign-off's drc or lvs on a build folder")
    check.add_argument("check", choices=CHECKS, help="the signoff check")
    check.add_argument("folder", help="build folder, which holds gds/")
    commands.add_parser("char", help="extract and characterise into Liberty (otadi char --help)")
    commands.add_parser("sweep", help="energy per cycle against ramp time (otadi sweep --help)")
    commands.add_parser("block", help="phase check, place and route of a block (otadi block --help)")
    return top


def _output_folder(text: str) -> Path:
    out = Path(text)
    if not out.is_dir():
        raise Refused(f"--out: no folder {text}")
    if not os.access(out, os.W_OK | os.X_OK):
        raise Refused(f"--out: folder {text} is not writable")
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["char"]:
        from .char.main import main as characterise
        return characterise(argv[1:])
    if argv[:1] == ["sweep"]:
        from .study.sweep import main as sweep
        return sweep(argv[1:])
    if argv[:1] == ["block"]:
        from .block.main import main as block
        return block(argv[1:])
    try:
        arguments = parser().parse_args(argv)
        if arguments.command == "check":
            return run_check(arguments.check, arguments.folder)
        if arguments.command != "build":
            raise Refused("a command is needed: build, check, char, sweep or block")
        names = arguments.sets + arguments.cells
        if not names:
            raise Refused("--set or --cell: nothing to build")
        try:
            chosen = resolve(names)
        except UnknownCell as error:
            raise Refused(f"--set/--cell: {error}") from None
        out = _output_folder(arguments.out)
    except Refused as refusal:
        print(f"otadi: {refusal}", file=sys.stderr)
        return 2

    from .build import build
    from .circuit import DescriptionError
    from .layout import LayoutError
    from .lef import LefError
    from .liberty import LibertyError

    try:
        build(chosen, out)
    except (DescriptionError, LayoutError, LefError, LibertyError, OSError) as error:
        print(f"otadi: build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
